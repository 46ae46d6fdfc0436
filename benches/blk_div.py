"""Designer bench of the feedback divider: cml_div2, cml2cmos, tspc_div2 and the div32 level.

Drive: an ideal differential sine about vdd/2 (the ring's common mode) at F_IN, amplitude 0.5 V a
side, into a tap_buf whose outputs carry 100 fF of distribution load each, as on the 0 degree tap.
vbn comes from an ideal unit-device diode fed 100 uA. Each DUT has its own supply source, so its
current is read alone.

    python3 benches/blk_div.py div2   [CORNER] [F_GHZ ...]   divide-by-2 (loaded by cml2cmos)
    python3 benches/blk_div.py c2c    [CORNER]               cml2cmos at 3.2 GHz from cml_div2
    python3 benches/blk_div.py tspc   [CORNER] [F_GHZ ...]   one tspc_div2 from an ideal rail clock
    python3 benches/blk_div.py div32  [CORNER] [F_GHZ ...]   the whole divider: div_clk
Output under build/cml/div/.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from blk_tap import VBN  # noqa: E402

OUT = spice.ROOT / "build" / "cml" / "div"
JOBS = int(os.environ.get("BENCH_JOBS", "2"))

FRONT = """* force: 0 degree tap, ideal sine into a tap_buf with its distribution load
vsp rp 0 sin({{vdd/2}} 0.5 {f} 0 0 0)
vsn rn 0 sin({{vdd/2}} 0.5 {f} 0 0 180)
vsup vdd 0 {{vdd}}
vdut vddd 0 {{vdd}}
{vbn}xbuf rp rn tp tn vbn vdd 0 tap_buf
ctp tp 0 100f
ctn tn 0 100f
"""


def _count_meas(sig: str, t0: float, m: int, name: str, lvl: str = "0") -> str:
    """Mean period of SIG over M rising crossings after t0 (SIG a vector name)."""
    return f"""  meas tran {name}_a when {sig}={lvl} rise=1 from={t0}
  meas tran {name}_b when {sig}={lvl} rise={m + 1} from={t0}
  let {name}_ps = 1e12*({name}_b-{name}_a)/{m}
  echo "RESULT {name}_ps $&{name}_ps"
"""


def deck_div2(c: spice.Corner, f: float) -> str:
    per = 1 / f
    ncyc = 48
    t0 = 16 * per
    step = per / 60
    load = "xc2c outp outn ck vbn vddd 0 cml2cmos\n" if (spice.IP / "cml2cmos.sp").exists() \
        else "cop outp 0 10f\ncon outn 0 10f\n"
    return f"""* blk_div div2 at {c.name}, {f/1e9:.2f} GHz
{spice.header(c)}{spice.blocks()}
.option method=trap
{FRONT.format(f=f, vbn=VBN)}
* DUT
xdiv tp tn outp outn vbn vddd 0 cml_div2
{load}
.control
  tran {step} {ncyc * per} 0 {step}
  let vdo = v(outp)-v(outn)
{_count_meas('vdo', t0, 12, 'tout')}
  let ratio = tout_ps/{per * 1e12}
  echo "RESULT ratio $&ratio"
  meas tran vmax max v(outp) from={t0} to={ncyc * per}
  meas tran vmin min v(outp) from={t0} to={ncyc * per}
  let swing_mv = 1000*(vmax-vmin)
  echo "RESULT swing_mv $&swing_mv"
  let idut = -i(vdut)
  meas tran iavg avg idut from={t0} to={ncyc * per}
  let idd_ma = 1000*iavg
  echo "RESULT idd_ma $&idd_ma"
.endc
.end
"""


def main(argv: list[str]) -> int:
    what = argv[0] if argv else "div2"
    corner = argv[1] if len(argv) > 1 else "tt"
    freqs = [float(x) * 1e9 for x in argv[2:]] or [5.5e9, 6.4e9, 7.5e9]
    c = spice.limits_corner(corner)
    jobs = {}
    if what == "div2":
        for f in freqs:
            jobs[f"div2_{corner}_{f/1e9:.2f}"] = (deck_div2(c, f), ["ratio", "swing_mv", "idd_ma"])
    else:
        raise SystemExit(f"unknown bench {what}")
    res = spice.run_many(jobs, OUT, workers=JOBS)
    for run in sorted(res):
        print(run, " ".join(f"{k}={v:.4g}" for k, v in sorted(res[run].items())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
