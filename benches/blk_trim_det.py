"""Trim-ready detector bench"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

VCTRL = [0.35, 0.6, 0.85]

DECK = """* trim_det bench, vctrl {vc}
{hdr}
{blk}
vdd vdd 0 {{vdd}}
xb vbn vmid vvar vlo vhi vdd 0 bias
vc vctrl 0 {vc}
vr vrep 0 pwl(0 {lo} 1u {lo} 21u {hi} 22u {hi} 42u {lo})
vdt vddt 0 {{vdd}}
xdut vrep vctrl tlo thi vbn vddt 0 trim_det
.tran 10n 42u
.options method=trap
.control
run
meas tran t_hi_up when v(thi)={vh} rise=1
meas tran t_hi_dn when v(thi)={vh} fall=1
meas tran t_lo_dn when v(tlo)={vh} fall=1
meas tran t_lo_up when v(tlo)={vh} rise=1
meas tran vhu find v(vrep) at=t_hi_up
meas tran vhd find v(vrep) at=t_hi_dn
meas tran vld find v(vrep) at=t_lo_dn
meas tran vlu find v(vrep) at=t_lo_up
meas tran it avg i(vdt) from=1u to=3u
let hi_rise = 1000*(vhu-{vc})
let hi_fall = 1000*(vhd-{vc})
let lo_rise = 1000*(vld-{vc})
let lo_fall = 1000*(vlu-{vc})
let iu = -1e6*it
echo "RESULT hi_rising_mv $&hi_rise"
echo "RESULT hi_falling_mv $&hi_fall"
echo "RESULT lo_rising_mv $&lo_rise"
echo "RESULT lo_falling_mv $&lo_fall"
echo "RESULT i_trim_det_ua $&iu"
.endc
.end
"""
NEED = ["hi_rising_mv", "hi_falling_mv", "lo_rising_mv", "lo_falling_mv", "i_trim_det_ua"]


def main(corners):
    out = {}
    for c in corners:
        cn = spice.limits_corner(c)
        for vc in VCTRL:
            # sweep vrep 30 mV either side of vctrl, up then down
            deck = DECK.format(hdr=spice.header(cn), blk=spice.blocks(), vh=cn.vdd / 2, vc=vc,
                               lo=vc - 0.03, hi=vc + 0.03)
            r = spice.run(deck, spice.ROOT / "build" / "pump" / "trim_det" / f"{c}_{vc:.2f}", need=NEED)
            r["hyst_hi_mv"] = r["hi_rising_mv"] - r["hi_falling_mv"]
            r["hyst_lo_mv"] = r["lo_rising_mv"] - r["lo_falling_mv"]
            out[(c, vc)] = r
            print(c, f"vctrl {vc:.2f}", " ".join(f"{k}={v:.4g}" for k, v in r.items()), flush=True)
    return out


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss", "ff", "ff_hot"])
