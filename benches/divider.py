"""Divide-by-32 range bench"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import blk_div, spice  # noqa: E402
from benches.waves import crossings, read_waves  # noqa: E402

# From under the ring's lowest band at any corner (5.65 GHz, ff) to the top of div2_max_input, in
# steps about as fine as four bands at the bottom, where the band search visits at vmid.
POINTS_GHZ = [5.5, 5.75, 6.0, 6.25, 6.5, 7.0, 7.5]
N = 32
PERIODS = 3          # div_clk periods judged, the last of the run
TOLERANCE = 0.25     # input periods that a div_clk period may differ from N

# The ring's tap swing, amplitude a side and common mode in V, in band 0 at the window's bottom,
# where it is least. Read from the osc bench's deck of that one point at each corner, by hand on
# commit c82453a (schematic), and at the crossings ss_bcs and ff_wcs on d49f629. The divider's
# clock swing, and with it its range, follows it. ss_cold takes ss's swing, since the ring's held
# decks find no operating point there.
TAP_SWING = {"tt": (0.48, 0.45), "ss": (0.26, 0.41), "ff": (0.62, 0.51), "ff_hot": (0.38, 0.41),
             "ss_cold": (0.26, 0.41), "ss_bcs": (0.30, 0.40), "ff_wcs": (0.62, 0.51)}


def ratios(w: dict[str, np.ndarray], f: float, vdd: float, periods: int = PERIODS) -> np.ndarray:
    """Input periods of F in each of the last PERIODS div_clk periods of the waves W; empty when
    div_clk does not swing rail to rail over the run's last two thirds or rises too few times
    there, as a stalled divider does."""
    t, out = w["time"], w["v(div_clk)"]
    late = t > t[-1] / 3
    if not (np.max(out[late]) > 0.9 * vdd and np.min(out[late]) < 0.1 * vdd):
        return np.array([])
    rises = crossings(t[late], out[late], vdd / 2)
    if len(rises) < periods + 1:
        return np.array([])
    return np.diff(rises[-(periods + 1):]) * f


def divides(r: np.ndarray, n: int = N, tolerance: float = TOLERANCE) -> bool:
    """Every ratio of R is N within TOLERANCE."""
    return bool(len(r) and np.all(np.abs(r - n) <= tolerance))


def swing_at(corner: str) -> tuple[float, float]:
    if corner not in TAP_SWING:
        raise spice.SimError(f"no tap swing is stated for corner {corner!r}")
    return TAP_SWING[corner]


def main() -> int:
    corner = spice.corner_from_env()
    base = spice.work_dir("divider")
    jobs = max(1, int(os.environ.get("BENCH_JOBS", "1")))
    amp, vcm = swing_at(corner.name)
    print(f"divider at {corner.name}: div32 from the 0 degree tap buffer, the ring's tap "
          f"{amp:.2f} V a side about {vcm:.2f} V, {len(POINTS_GHZ)} points, {jobs} at a time, "
          f"runs in {base}", flush=True)
    before = os.times()

    # run every point
    decks = {f"{g:.3f}ghz": (blk_div.deck_div32(corner, g * 1e9, amp=amp, vcm=vcm), ["idd_ma"])
             for g in POINTS_GHZ}
    spice.run_many(decks, base, workers=jobs, timeout_s=3600)

    # judge each point's division
    judged = {g: ratios(read_waves(base / f"{g:.3f}ghz" / "wave.dat"), g * 1e9, corner.vdd)
              for g in POINTS_GHZ}
    for g, r in judged.items():
        state = "divides by 32" if divides(r) else "MISCOUNTS"
        print(f"divider {corner.name} {g:.3f} GHz: {state}, input periods a div_clk period: "
              + (" ".join(f"{x:.2f}" for x in r) or "no full-swing div_clk periods"), flush=True)

    # report the run
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    failed = [g for g, r in judged.items() if not divides(r)]
    # a stalled point counts as a ratio of 0
    seen = np.concatenate([r if len(r) else np.array([0.0]) for r in judged.values()])
    print(f"divider {corner.name}: {len(POINTS_GHZ) - len(failed)} of {len(POINTS_GHZ)} points divide "
          f"by 32{', miscounts at ' + ', '.join(f'{g:.3f}' for g in failed) + ' GHz' if failed else ''}; "
          f"{cpu:.0f} s of CPU", flush=True)
    spice.emit("divides_32", 0.0 if failed else 1.0)
    spice.emit("ratio_min", min(seen))
    spice.emit("ratio_max", max(seen))
    spice.emit("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as exc:
        print("FAIL", exc, flush=True)
        sys.exit(2)
