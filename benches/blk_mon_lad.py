"""Monitor ladder bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

CODES = [0, 1, 29, 63, 64, 65, 99, 126, 127]

# replica levels, monitor bench at tt
REF_HI_V = float(os.environ.get("REF_HI_V", "1.0880"))
REF_LO_V = float(os.environ.get("REF_LO_V", "1.0274"))


def deck(corner: spice.Corner) -> str:
    sources = "".join(f"vlc{bit} lc{bit} 0 0\n" for bit in range(7))
    body = ""
    for code in CODES:
        body += "".join(f"alter vlc{bit} dc={corner.vdd if (code >> bit) & 1 else 0}\n" for bit in range(7))
        body += f"op\nlet d{code} = v(rp) - v(rn)\necho \"RESULT d{code} $&d{code}\"\n"
    return f"""* monitor ladder at dc
{spice.header(corner)}{spice.blocks()}
.options rshunt=1e12

* supplies, references and code
vdd vdd 0 {{vdd}}
vrh ref_hi 0 {REF_HI_V}
vrl ref_lo 0 {REF_LO_V}
{sources}
xl lc0 lc1 lc2 lc3 lc4 lc5 lc6 rp rn ref_hi ref_lo vdd 0 ladder

.control
{body}echo "RESULT cm $&v(rp)"
let il = -i(vrh)
echo "RESULT i_ladder $&il"
.endc
.end
"""


def main() -> int:
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    corner = spice.limits_corner(name)
    print(f"running the ladder at {name}, references {REF_HI_V} and {REF_LO_V} V", flush=True)
    result = spice.run(deck(corner), spice.ROOT / "build" / "mon" / "lad" / name,
                       need=[f"d{code}" for code in CODES] + ["cm", "i_ladder"])

    # steps and errors in codes
    step = (result["d127"] - result["d0"]) / 127
    spice.emit("step_mv", step * 1e3)
    spice.emit("step_5ps_span_mv", (result["d99"] - result["d29"]) / 70 * 1e3)
    spice.emit("zero_offset_codes", result["d64"] / step)
    spice.emit("step_63_64_codes", (result["d64"] - result["d63"]) / step)
    spice.emit("step_64_65_codes", (result["d65"] - result["d64"]) / step)
    spice.emit("ref_cm_v", result["cm"])
    spice.emit("i_ladder_ua", result["i_ladder"] * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
