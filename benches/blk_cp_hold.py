"""Hold bench: hold high parks vctrl at vmid and keeps the pump's pulses off the filter.

Bias, pump and filter; vctrl (and the filter's C1) start at 0.90 V; hold is high throughout while
up pulses 1 ns in every 5 ns (a PFD still running during band search).  Prints vctrl and vmid at
1, 2 and 4 us, the supply current, and the final error from vmid.
Run: python3 benches/blk_cp_hold.py [corner ...]; output in build/pump/cp_hold/CORNER/.
"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

DECK = """* cp hold bench
{hdr}
{blk}
vdd vdd 0 {{vdd}}
xb vbn vmid vvar vlo vhi vdd 0 bias
vup up 0 pulse(0 {{vdd}} 2n 30p 30p 1n 5n)
vupb upb 0 pulse({{vdd}} 0 2n 30p 30p 1n 5n)
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vhold hold 0 {{vdd}}
xcp up upb dn dnb hold vctrl vmid vbn vdd 0 cp
xlpf vctrl 0 lpf
.ic v(vctrl)=0.9 v(xlpf.nz)=0.9
.tran 0.5n 4u
.options method=trap
.control
run
meas tran v1 find v(vctrl) at=1u
meas tran v2 find v(vctrl) at=2u
meas tran v4 avg v(vctrl) from=3.9u to=4u
meas tran vm avg v(vmid) from=3.9u to=4u
let err = 1000*(v4-vm)
echo "RESULT vctrl_1us $&v1"
echo "RESULT vctrl_2us $&v2"
echo "RESULT vctrl_4us $&v4"
echo "RESULT vmid_4us $&vm"
echo "RESULT err_mv $&err"
.endc
.end
"""


def main(corners):
    out = {}
    for c in corners:
        cn = spice.limits_corner(c)
        r = spice.run(DECK.format(hdr=spice.header(cn), blk=spice.blocks()),
                      spice.ROOT / "build" / "pump" / "cp_hold" / c,
                      need=["vctrl_1us", "vctrl_2us", "vctrl_4us", "vmid_4us", "err_mv"])
        out[c] = r
        print(c, " ".join(f"{k}={v:.4g}" for k, v in r.items()), flush=True)
    return out


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt"])
