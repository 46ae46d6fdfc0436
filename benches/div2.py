"""Drawn divide-by-2 bench"""
from __future__ import annotations

import os
import sys
from pathlib import Path
from typing import Callable

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import blk_div, spice  # noqa: E402
from benches.waves import crossings, read_waves  # noqa: E402

LOW_GHZ = [5.5, 6.0]       # the band's low end, where a failing divider scores 0
SWING_GHZ = 6.4
LADDER_GHZ = [7.0, 7.5]    # then steps of STEP_GHZ up to TOP_GHZ
STEP_GHZ = 0.5
TOP_GHZ = 10.0             # last step, reported as a floor when the divider still divides there
RESOLUTION_GHZ = 0.25

# A divider that has lost the input can run free within blk_div's 5 % period window, so a point
# also needs its last output periods to span exactly twice as many input periods.
LOCK_PERIODS = 24
LOCK_TOL = 0.25            # input periods of drift allowed over that span


def locked(waves: dict, f: float) -> bool:
    """The last LOCK_PERIODS output periods span 2 LOCK_PERIODS input periods of F, within LOCK_TOL."""
    vd = waves["v(outp)"] - waves["v(outn)"]
    edges = crossings(waves["time"], vd, 0.0)
    if len(edges) < LOCK_PERIODS + 1:
        return False
    span = (edges[-1] - edges[-(LOCK_PERIODS + 1)]) * f
    return bool(abs(span - 2 * LOCK_PERIODS) <= LOCK_TOL)


def ladder() -> list[float]:
    """Frequencies stepped through above the low end, in GHz."""
    out = [SWING_GHZ] + LADDER_GHZ
    while out[-1] + STEP_GHZ <= TOP_GHZ + 1e-9:
        out.append(round(out[-1] + STEP_GHZ, 3))
    return out


def search(divides: Callable[[list[float]], dict[float, bool]], jobs: int = 1) -> float:
    """Highest input frequency (GHz) that divides with every point tried below it passing.

    DIVIDES runs a batch of frequencies and tells which divided. The low end is tried first, and a
    fail there gives 0. The ladder is then climbed JOBS points at a time. The first fail ends it,
    and no pass above that fail counts. The gap below the first fail is halved until it is at most
    RESOLUTION_GHZ.
    """
    # check the band's low end
    low = divides(list(LOW_GHZ))
    if not all(low[f] for f in LOW_GHZ):
        return 0.0

    # climb the ladder until the first fail
    passed, failed = LOW_GHZ[-1], None
    steps = ladder()
    for k in range(0, len(steps), max(1, jobs)):
        batch = steps[k:k + max(1, jobs)]
        result = divides(batch)
        for f in batch:
            if not result[f]:
                failed = f
                break
            passed = f
        if failed is not None:
            break
    if failed is None:
        return passed

    # halve the gap below the first fail
    while failed - passed > RESOLUTION_GHZ + 1e-9:
        mid = round((passed + failed) / 2, 3)
        if divides([mid])[mid]:
            passed = mid
        else:
            failed = mid
    return passed


def supply_power_mw(idd_ma: float, vdd: float) -> float:
    """The divider's supply power from its mean supply current, which must flow out of the supply."""
    if not idd_ma > 0:
        raise spice.SimError(f"the divider's supply current is {idd_ma} mA, not a current drawn from vdd")
    return idd_ma * vdd


def run_points(corner: spice.Corner, ghz: list[float], base: Path, jobs: int) -> dict[float, dict[str, float]]:
    """Simulate and judge each frequency in GHZ, JOBS decks at a time."""
    decks = {f"{f:.3f}ghz": (blk_div.deck_div2(corner, f * 1e9, drawn=True), ["idd_ma", "cin_ff"])
             for f in ghz}
    figures = spice.run_many(decks, base, workers=jobs, timeout_s=1800)
    out = {}
    for f in ghz:
        name = f"{f:.3f}ghz"
        waves = read_waves(base / name / "wave.dat")
        judged = blk_div.judge_div2(waves, f * 1e9, corner.vdd)
        judged["locked"] = float(locked(waves, f * 1e9))
        judged["divides"] = float(judged["divides"] and judged["locked"])
        out[f] = {**figures[name], **judged}
    return out


def main() -> int:
    corner = spice.corner_from_env()
    base = spice.work_dir("div2")
    jobs = max(1, int(os.environ.get("BENCH_JOBS", "1")))
    netlist = os.environ.get("SIGNOFF_NETLIST") or "ip/ (schematic)"
    print(f"div2 at {corner.name}: divider from {netlist}, {jobs} deck(s) at a time, runs in {base}",
          flush=True)
    before = os.times()
    seen: dict[float, dict[str, float]] = {}

    # run and report a batch
    def divides(ghz: list[float]) -> dict[float, bool]:
        seen.update(run_points(corner, ghz, base, jobs))
        for f in ghz:
            r = seen[f]
            state = "divides" if r["divides"] else "FAILS" if r["locked"] else "FAILS, off the input"
            print(f"div2 {corner.name} {f:.3f} GHz: {state}, "
                  f"swing {r['swing_mv']:.0f} mV, CMOS output {'divides' if r['divides_cmos'] else 'fails'}, "
                  f"{r['idd_ma']:.2f} mA, input {r['cin_ff']:.1f} fF", flush=True)
        return {f: bool(seen[f]["divides"]) for f in ghz}

    f_max = search(divides, jobs)

    # measure the swing at the centre
    if SWING_GHZ not in seen:
        divides([SWING_GHZ])
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    print(f"div2 {corner.name}: {len(seen)} points, {cpu:.1f} s of CPU", flush=True)
    spice.emit("div2.f_max_ghz", f_max)
    spice.emit("div2.swing_mv", seen[SWING_GHZ]["swing_mv"])
    spice.emit("div2.power_mw", supply_power_mw(seen[SWING_GHZ]["idd_ma"], corner.vdd))
    spice.emit("div2.cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as exc:
        print("FAIL", exc, flush=True)
        sys.exit(2)
