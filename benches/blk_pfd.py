"""PFD bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from pump import R_SOURCE, T_EDGE  # noqa: E402

TREF_NS = 5.0
CASES = [(0, 0.6), (100, 0.6), (0, 0.35), (0, 0.85)]   # (div late ps, vctrl V)
NEED = ["w_up_ps", "w_dn_ps", "t_ref_up_ps", "t_div_dn_ps", "w_upb_ps", "q_cycle_fc"]

DECK = """* pfd bench, div late by {late} ps, vctrl {vc} V
{hdr}
{blk}
.options method=trap
* force
vdd vdd 0 {{vdd}}
vrefs refs 0 pulse(0 {{vdd}} 1n {edge} {edge} {high} {period})
rref refs ref {rsrc}
vdivs divs 0 pulse(0 {{vdd}} {{1n+{late}p}} {edge} {edge} {high} {period})
rdiv divs div {rsrc}
vhold hold 0 0
vc vctrl 0 {vc}
* DUT, loaded by the pump
xb vbn vmid vvar vlo vhi vdd 0 bias
xdut ref div up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold vctrl vmid vrep vbn vdd 0 cp
* clear both flip-flops at the operating point
.ic v(xdut.rstb)=0
.control
tran 5p 32n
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


def deck(corner: spice.Corner, late_ps: float, vctrl: float) -> str:
    edge = T_EDGE * 1e9
    return DECK.format(hdr=spice.header(corner), blk=spice.blocks(stdcells=True), late=late_ps, vc=vctrl,
                       edge=f"{edge:.3g}n", high=f"{TREF_NS / 2 - edge:.4g}n", period=f"{TREF_NS}n",
                       rsrc=R_SOURCE, vh=corner.vdd / 2)


def main(corners, cases=CASES):
    results = {}
    for name in corners:
        corner = spice.limits_corner(name)
        print(f"pfd: corner {name}, {len(cases)} cases", flush=True)
        jobs = {f"d{late}_v{int(vc * 100)}": (deck(corner, late, vc), NEED) for late, vc in cases}
        res = spice.run_many(jobs, spice.ROOT / "build" / "bench" / "pump" / "pfd" / name, workers=1)
        results[name] = res
        for late, vc in cases:
            figures = res[f"d{late}_v{int(vc * 100)}"]
            print(f"pfd: {name}, div late {late} ps, vctrl {vc} V: "
                  + " ".join(f"{k} = {v:.1f}" for k, v in figures.items()), flush=True)
    return results


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss"])
