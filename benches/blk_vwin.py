"""Window comparator bench"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

DECK = """* vwin bench
{hdr}
{blk}
vdd vdd 0 {{vdd}}
xb vbn vmid vvar vlo vhi vdd 0 bias
vc vctrl 0 pwl(0 0.2 1u 0.2 21u 1.0 22u 1.0 42u 0.2)
vdw vddw 0 {{vdd}}
xdut vctrl vlo vhi wlo whi vbn vddw 0 vwin
.tran 10n 42u
.options method=trap
.control
run
meas tran t_hi_up when v(whi)={vh} rise=1
meas tran t_hi_dn when v(whi)={vh} fall=1
meas tran t_lo_up when v(wlo)={vh} fall=1
meas tran t_lo_dn when v(wlo)={vh} rise=1
meas tran vhi_up find v(vctrl) at=t_hi_up
meas tran vhi_dn find v(vctrl) at=t_hi_dn
meas tran vlo_up find v(vctrl) at=t_lo_up
meas tran vlo_dn find v(vctrl) at=t_lo_dn
meas tran rlo find v(vlo) at=10u
meas tran rhi find v(vhi) at=10u
meas tran iw avg i(vdw) from=1u to=3u
let hh = 1000*(vhi_up-vhi_dn)
let hl = 1000*(vlo_up-vlo_dn)
let ohi = 1000*(0.5*(vhi_up+vhi_dn)-rhi)
let olo = 1000*(0.5*(vlo_up+vlo_dn)-rlo)
let iwu = -1e6*iw
echo "RESULT vhi_rising $&vhi_up"
echo "RESULT vhi_falling $&vhi_dn"
echo "RESULT vlo_rising $&vlo_up"
echo "RESULT vlo_falling $&vlo_dn"
echo "RESULT hyst_hi_mv $&hh"
echo "RESULT hyst_lo_mv $&hl"
echo "RESULT off_hi_mv $&ohi"
echo "RESULT off_lo_mv $&olo"
echo "RESULT vref_lo $&rlo"
echo "RESULT vref_hi $&rhi"
echo "RESULT i_vwin_ua $&iwu"
.endc
.end
"""
NEED = ["vhi_rising", "vhi_falling", "vlo_rising", "vlo_falling", "hyst_hi_mv", "hyst_lo_mv", "i_vwin_ua"]


def main(corners):
    out = {}
    for c in corners:
        cn = spice.limits_corner(c)
        r = spice.run(DECK.format(hdr=spice.header(cn), blk=spice.blocks(), vh=cn.vdd / 2),
                      spice.ROOT / "build" / "pump" / "vwin" / c, need=NEED)
        out[c] = r
        print(c, " ".join(f"{k}={v:.4g}" for k, v in r.items()), flush=True)
    return out


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss", "ff"])
