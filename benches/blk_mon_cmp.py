"""Monitor comparator bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

LEVELS_MV = [20, -20, 3, -3, 2, -2, 1, -1, 0.5, -0.5, 0.3, -0.3, 0.2, -0.2, 0.1, -0.1]
PERIOD = 2e-9
CM = 1.09


def deck(corner):
    n = len(LEVELS_MV)
    pwl = []
    for i, mv in enumerate(LEVELS_MV):
        t0 = i * PERIOD
        pwl += [f"{t0 + 1e-12:.4e} {mv * 1e-3 / 2:.6e}", f"{t0 + PERIOD:.4e} {mv * 1e-3 / 2:.6e}"]
    pwl = " ".join(["0 0"] + pwl)
    meas = "".join(f"meas tran o{i} find v(out) at={(i + 1) * PERIOD - 0.05e-9:.4e}\n"
                   f"echo \"RESULT o{i} $&o{i}\"\n" for i in range(n))
    return f"""* blk_mon_cmp
{spice.header(corner)}{spice.blocks()}
vdd vdd 0 {{vdd}}
vhalf h 0 PWL({pwl})
bap ap 0 V={CM}+v(h)
ban an 0 V={CM}-v(h)
vrp rp 0 {CM}
vrn rn 0 {CM}
vclk clk 0 PULSE(0 {{vdd}} 0.5n 20p 20p 1n {PERIOD})
ven en 0 {{vdd}}
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
xc ap an rp rn clk out en vbn vdd 0 strongarm
.options method=trap
.control
tran 5p {n * PERIOD} 0 5p
{meas}.endc
.end
"""


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    corner = spice.limits_corner(name)
    base = spice.ROOT / "build" / "mon" / "cmp" / name
    n = len(LEVELS_MV)
    wrong = 0
    r = spice.run(deck(corner), base, need=[f"o{i}" for i in range(n)])
    for i, mv in enumerate(LEVELS_MV):
        high = r[f"o{i}"] > 0.6
        should = mv > 0
        wrong += high != should
        print(f"diff={mv:+6.2f} mV out={int(high)} {'right' if high == should else 'WRONG'}", flush=True)
    print(f"wrong_decisions = {wrong}")


if __name__ == "__main__":
    main()
