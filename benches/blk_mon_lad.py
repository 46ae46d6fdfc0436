"""Designer bench of the monitor's ladder (ip/ladder.sp) alone, at one corner: DC operating points.

Sets the code to 0, 1, 63, 64, 65, 126, 127 (alter, one ngspice run) and prints rp - rn at each,
the mean step in mV a code, the offset at code 64 (the zero) in codes, the largest step error
at the major transition 63/64, the references' common mode and the ladder's supply current.
Run: python3 benches/blk_mon_lad.py [corner]   (output in build/mon/lad/CORNER)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

CODES = [0, 1, 63, 64, 65, 126, 127]


def deck(corner):
    srcs = "".join(f"vlc{k} lc{k} 0 0\n" for k in range(7))
    body = ""
    for c in CODES:
        body += "".join(f"alter vlc{k} dc={corner.vdd if (c >> k) & 1 else 0}\n" for k in range(7))
        body += f"op\nlet d{c} = v(rp)-v(rn)\necho \"RESULT d{c} $&d{c}\"\n"
    return f"""* blk_mon_lad
{spice.header(corner)}{spice.blocks()}
* force
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
ib vdd vbn 100u
xmu vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u
{srcs}
* DUT (rshunt: the op's first Newton step can meet a singular matrix before gmin stepping)
.options rshunt=1e12
xl lc0 lc1 lc2 lc3 lc4 lc5 lc6 rp rn en vbn vdd 0 ladder
.control
{body}echo "RESULT cm $&v(rp)"
let il = -i(vdd) - 100u
echo "RESULT i_ladder $&il"
.endc
.end
"""


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    corner = spice.limits_corner(name)
    r = spice.run(deck(corner), spice.ROOT / "build" / "mon" / "lad" / name,
                  need=[f"d{c}" for c in CODES] + ["cm", "i_ladder"])
    step = (r["d127"] - r["d0"]) / 127
    print(f"corner = {name}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"zero_offset_codes = {r['d64'] / step:.3f}")
    print(f"step_63_64_codes = {(r['d64'] - r['d63']) / step:.3f}")
    print(f"step_64_65_codes = {(r['d65'] - r['d64']) / step:.3f}")
    print(f"ref_cm_v = {r['cm']:.4f}")
    print(f"i_ladder_ua = {r['i_ladder'] * 1e6:.2f}")


if __name__ == "__main__":
    main()
