"""PFD bench: reset overlap (up and dn pulse width at zero phase error), delays, and dead zone check.

ref and div are 200 MHz clocks with 30 ps edges; the pfd drives the cp's switch gates (the load it
sees in the loop).  Runs at zero phase error (vctrl 0.35, 0.6, 0.85 V) and at div 100 ps late (0.6 V).  Widths at
vdd/2.  q_cycle_fc is the pump's net charge in one cycle: at zero error, over Icp, it is the
static phase error this PFD and pump would lock at.
Run: python3 benches/blk_pfd.py [corner ...]; output in build/pump/pfd/CORNER/.
"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

DECK = """* pfd bench, div late by {dly} ps
{hdr}
{blk}
vdd vdd 0 {{vdd}}
xb vbn vmid vvar vlo vhi vdd 0 bias
vref ref 0 pulse(0 {{vdd}} 1n 30p 30p 2.47n 5n)
vdiv div 0 pulse(0 {{vdd}} {{1n+{dly}p}} 30p 30p 2.47n 5n)
xdut ref div up upb dn dnb vdd 0 pfd
vhold hold 0 0
vc vctrl 0 {vc}
xcp up upb dn dnb hold vctrl vmid vbn vdd 0 cp
* clear both flip-flops at the operating point
.ic v(xdut.rstb)=0
.tran 5p 32n
.options method=trap
.control
run
meas tran wup trig v(up) val={vh} rise=5 targ v(up) val={vh} fall=5
meas tran wdn trig v(dn) val={vh} rise=5 targ v(dn) val={vh} fall=5
meas tran tup trig v(ref) val={vh} rise=5 targ v(up) val={vh} rise=5
meas tran tdn trig v(div) val={vh} rise=5 targ v(dn) val={vh} rise=5
meas tran wupb trig v(upb) val={vh} fall=5 targ v(upb) val={vh} rise=5
meas tran sk trig v(up) val={vh} rise=5 targ v(upb) val={vh} fall=5
meas tran q5 integ i(vc) from=21n to=26n
let wupp = wup*1e12
let wdnp = wdn*1e12
let tupp = tup*1e12
let tdnp = tdn*1e12
let wupbp = wupb*1e12
let qf = q5*1e15
let skp = sk*1e12
echo "RESULT skew_up_upb_ps $&skp"
echo "RESULT w_up_ps $&wupp"
echo "RESULT w_dn_ps $&wdnp"
echo "RESULT t_ref_up_ps $&tupp"
echo "RESULT t_div_dn_ps $&tdnp"
echo "RESULT w_upb_ps $&wupbp"
echo "RESULT q_cycle_fc $&qf"
.endc
.end
"""
NEED = ["w_up_ps", "w_dn_ps", "t_ref_up_ps", "t_div_dn_ps", "w_upb_ps", "q_cycle_fc"]


CASES = [(0, 0.6), (100, 0.6), (0, 0.35), (0, 0.85)]   # (div late ps, vctrl V)


def main(corners, cases=CASES):
    res = {}
    for c in corners:
        cn = spice.limits_corner(c)
        hdr, blk = spice.header(cn), spice.blocks(stdcells=True)
        jobs = {f"d{d}_v{int(vc * 100)}": (DECK.format(hdr=hdr, blk=blk, dly=d, vc=vc, vh=cn.vdd / 2), NEED)
                for d, vc in cases}
        r = spice.run_many(jobs, spice.ROOT / "build" / "pump" / "pfd" / c, workers=1)
        res[c] = r
        for d, vc in cases:
            x = r[f"d{d}_v{int(vc * 100)}"]
            print(f"{c} div late {d} ps, vctrl {vc} V: " + " ".join(f"{k}={v:.1f}" for k, v in x.items()), flush=True)
    return res


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss"])
