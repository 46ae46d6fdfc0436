"""Bias generator bench"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

DECK = """* bias bench
{hdr}
{blocks}
vdd vdd 0 {{vdd}}
xdut vbn vmid vvar vlo vhi vdd 0 bias
* 60 unit gates on vbn
xload nl vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=60
vnl nl 0 {{vdd}}
* unit devices at vds 0.3 and 0.6 V
xu1 d1 vbn 0 0 sg13_lv_nmos w=2u l=0.5u
vu1 d1 0 0.3
* Every load has its own drain source, so i(vdd) is the bias block's alone.
xu2 d2 vbn 0 0 sg13_lv_nmos w=2u l=0.5u
vu2 d2 0 0.6
* filter's R, for Icp R at 3.6 units
xrf rf 0 0 rppd w=1u l=46.15u
vrf vdd rf 0
.control
op
let iu03 = -i(vu1)
let iu06 = -i(vu2)
let ibias = -i(vdd)
echo "RESULT ibias_dc $&ibias"
let rfilt = v(vdd)/i(vrf)
let icpr = 3.6*iu03*rfilt
let vbnv = v(vbn)
let vmidv = v(vmid)
let vvarv = v(vvar)
let vlov = v(vlo)
let vhiv = v(vhi)
echo "RESULT vbn $&vbnv"
echo "RESULT vmid $&vmidv"
echo "RESULT vvar $&vvarv"
echo "RESULT vref_lo $&vlov"
echo "RESULT vref_hi $&vhiv"
echo "RESULT iunit_vds03 $&iu03"
echo "RESULT iunit_vds06 $&iu06"
echo "RESULT rfilt $&rfilt"
echo "RESULT icp_r $&icpr"
.endc
.end
"""

START = """* bias start-up bench
{hdr}
{blocks}
vdd vdd 0 pwl(0 0 2u {{vdd}})
xdut vbn vmid vvar vlo vhi vdd 0 bias
xload nl vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=60
vnl nl 0 {{vdd}}
.tran 5n 6u
.control
run
meas tran vbn_end find v(vbn) at=5.9u
meas tran ivdd avg i(vdd) from=5u to=5.9u
let ibias = -ivdd
echo "RESULT vbn_start $&vbn_end"
echo "RESULT ibias $&ibias"
.endc
.end
"""

NEED = ["vbn", "vmid", "vvar", "vref_lo", "vref_hi", "iunit_vds03", "iunit_vds06", "icp_r"]


def main(corners):
    out = {}
    for c in corners:
        cn = spice.limits_corner(c)
        hdr, blk = spice.header(cn), spice.blocks()
        base = spice.ROOT / "build" / "pump" / "bias" / c
        r = spice.run(DECK.format(hdr=hdr, blocks=blk), base / "dc", need=NEED)
        r.update(spice.run(START.format(hdr=hdr, blocks=blk), base / "start", need=["vbn_start", "ibias"]))
        out[c] = r
        print(c, " ".join(f"{k}={v:.4g}" for k, v in r.items()), flush=True)
    return out


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss", "ff"])
