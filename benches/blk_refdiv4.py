"""Reference divider bench"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

FREF = 205e6
DECK = """* refdiv4 bench
{hdr}
{blk}
vdd vdd 0 {{vdd}}
vref ref 0 pulse(0 {{vdd}} 1n 50p 50p {th:.6g} {tref:.6g})
vrst rst_n 0 pwl(0 0 12n 0 12.05n {{vdd}})
xdut ref rst_n clk_q vdd 0 refdiv4
cl clk_q 0 5f
.tran 10p 110n
.options method=trap
.control
run
meas tran q_rst max v(clk_q) from=2n to=12n
meas tran per trig v(clk_q) val={vh} rise=2 targ v(clk_q) val={vh} rise=3
meas tran hi trig v(clk_q) val={vh} rise=2 targ v(clk_q) val={vh} fall=2
meas tran tq when v(clk_q)={vh} rise=2
meas tran iv avg i(vdd) from=30n to=108n
let pern = per*1e9
let duty = 100*hi/per
let pw = -1e6*iv*{vdd_num}
echo "RESULT clk_q_in_reset $&q_rst"
echo "RESULT period_ns $&pern"
echo "RESULT duty_pct $&duty"
echo "RESULT power_uw $&pw"
.endc
.end
"""


def main(corners):
    out = {}
    for c in corners:
        cn = spice.limits_corner(c)
        tref = 1 / FREF
        r = spice.run(DECK.format(hdr=spice.header(cn), blk=spice.blocks(stdcells=True), th=tref / 2 - 50e-12,
                                  tref=tref, vh=cn.vdd / 2, vdd_num=cn.vdd),
                      spice.ROOT / "build" / "pump" / "refdiv4" / c,
                      need=["clk_q_in_reset", "period_ns", "duty_pct", "power_uw"])
        r["period_expected_ns"] = 4e9 / FREF
        out[c] = r
        print(c, " ".join(f"{k}={v:.4g}" for k, v in r.items()), flush=True)
    return out


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss", "ff"])
