"""Lock from reset"""
from __future__ import annotations

import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .loop import Pll, Plant, fref_grid
from .params import LoopParams


RTL = Path(__file__).resolve().parent.parent / "rtl"


def rtl_parameters(module: str) -> dict[str, int]:
    """Defaults of MODULE's integer parameters, as rtl/MODULE.sv declares them."""
    text = (RTL / f"{module}.sv").read_text()
    header = re.search(rf"module\s+{module}\s*#\((.*?)\)\s*\(", text, re.S)
    if header is None:
        raise ValueError(f"lock: no parameter list for module {module} in {RTL / f'{module}.sv'}")
    found = re.findall(r"parameter\s+int\s+(\w+)\s*=\s*([^,/\n]+)", header.group(1))
    try:
        return {name: int(value.strip()) for name, value in found}
    except ValueError as exc:
        raise ValueError(f"lock: a parameter of {module} is not a plain integer: {exc}") from exc


# The top sets the sequencer's, lock detector's and search's parameters, and the counter keeps
# its own defaults.
TOP = rtl_parameters("pll_logic")
COUNTER = rtl_parameters("freq_count")


@dataclass
class LogicTiming:
    """The logic's constants in clk_q cycles unless named otherwise, read from the RTL's parameters."""
    clk_q_ratio: int = 4                 # reference cycles a clk_q cycle
    bias_wait: int = TOP["BIAS_WAIT"]
    ring_wait: int = TOP["RING_WAIT"]    # ring start and the direction check
    gap: int = COUNTER["GAP_CYCLES"]     # before every counting window
    search_steps: int = 4
    search_window: int = COUNTER["SHORT_CYCLES"]
    fine_window: int = COUNTER["LONG_CYCLES"]
    fine_move: int = TOP["FINE_MOVE"]    # counts
    settle: int = TOP["SETTLE"]          # vctrl window ignored after each closing
    lock_window: int = COUNTER["LONG_CYCLES"]
    lock_tolerance: int = TOP["LOCK_TOL"]
    max_windows: int = TOP["MAX_WINDOWS"]
    max_trips: int = TOP["MAX_TRIPS"]
    sync_stages: int = 2                 # the trim-ready bit's synchroniser


@dataclass
class LockRun:
    fref: float
    start_phase: float
    locked: bool
    time_s: float
    band: int
    trips: int
    windows: int
    slips: int


class Sequence:
    """One start from reset: the held search, then the closed loop, cycle by cycle."""

    def __init__(self, params: LoopParams, fref: float, timing: LogicTiming, start_phase: float):
        self.params, self.fref, self.timing = params, float(fref), timing
        self.ratio = timing.clk_q_ratio
        if params.bands() != list(range(1 << timing.search_steps)):
            raise ValueError(f"lock: the search needs the tuning of band codes 0-{(1 << timing.search_steps) - 1}, "
                             f"got {params.bands()}")
        self.lowest, self.highest = params.bands()[0], params.bands()[-1]
        self.band = self.lowest
        self.theta = start_phase
        self.t = timing.bias_wait * self.ratio / self.fref + params.ring_start_s
        self.k = (timing.bias_wait + timing.ring_wait) * self.ratio
        self.trips = self.windows = self.slips = 0
        self.unlocked = self.settled_at = 0
        self.trim_ready_t = params.trim_power_on_s
        self.pll: Pll | None = None

    def _ref(self, k: int) -> float:
        return k / self.fref

    # held search with vctrl at vmid

    def _hold_to(self, k: int) -> None:
        f_div = self.params.f_osc(self.band, self.params.vmid) / self.params.n
        t = self._ref(k)
        self.theta += f_div * (t - self.t)
        self.t, self.k = t, k

    def _held_count(self, window: int) -> int:
        self._hold_to(self.k + self.timing.gap * self.ratio)
        start = math.ceil(self.theta)
        self._hold_to(self.k + window * self.ratio)
        return math.ceil(self.theta) - start

    def search(self) -> bool:
        """Binary search on 128-cycle counts, then a 512-cycle count that may move one band."""
        timing = self.timing
        expected = timing.search_window * self.ratio
        code = 1 << (timing.search_steps - 1)
        for bit in reversed(range(timing.search_steps)):
            self.band = code
            if self._held_count(timing.search_window) >= expected:
                code &= ~(1 << bit)
            if bit:
                code |= 1 << (bit - 1)
        self.band = code
        error = self._held_count(timing.fine_window) - timing.fine_window * self.ratio
        move = 1 if error <= -timing.fine_move else -1 if error >= timing.fine_move else 0
        if not self.lowest <= self.band + move <= self.highest:
            return False
        self.band += move
        return True

    # closed loop

    def _oscillator(self, v: float) -> tuple[float, float]:
        return self.params.f_osc(self.band, v), self.params.kvco(self.band, v)

    def _close(self) -> Pll:
        params = self.params
        plant = Plant(params, params.vmid)
        return Pll(params, self.band, plant, self._ref, self.k + 1, self._oscillator, self.t, self.theta,
                   plant.settled(params.vmid), max_pulse_s=0.25e-9)

    def _run_cycles(self, cycles: int) -> None:
        """Run the loop through reference edge self.k + cycles."""
        pll, end = self.pll, self.k + cycles
        slips = pll.slips
        while pll.next_ref <= end:
            pll.step(self._ref(end) + 1e-15)
        self.slips += pll.slips - slips
        self.k, self.t, self.theta = end, pll.t, pll.theta

    def _outside(self) -> int:
        """+1 above the vctrl window, -1 below it, 0 inside."""
        low, high = self.params.vwin
        vctrl = self.pll.vctrl()
        return 1 if vctrl > high else -1 if vctrl < low else 0

    def _restart_windows(self) -> None:
        """Ignore vctrl for the settling time, count windows without lock from zero, and wait for
        the trim to follow the new vctrl."""
        self.settled_at = self.k + self.timing.settle * self.ratio
        self.unlocked = 0
        self.trim_ready_t = max(self.trim_ready_t, self.t + self.params.trim_closing_s)

    def _trip(self, side: int) -> bool:
        """Step the band toward the side vctrl left by, keeping the loop closed."""
        self.trips += 1
        band = self.band + side
        if self.trips > self.timing.max_trips or not self.lowest <= band <= self.highest:
            return False
        self.band = band
        self.pll.retune(band, self._oscillator)
        self._restart_windows()
        return True

    def close_and_lock(self) -> LockRun:
        """Count lock windows from the closing, stepping the band on a window trip."""
        self._hold_to(self.k + 1)
        self.pll = self._close()
        self._restart_windows()
        while True:
            side = self._tracked_window()
            if side is None:
                return self.result(True)
            if side:
                if not self._trip(side):
                    return self.result(False)
            elif self.unlocked == self.timing.max_windows:
                return self.result(False)

    def _tracked_window(self) -> int | None:
        """One window and its gap, with vwin watched every clk_q cycle once settled: None when it
        locks, the trip side when vctrl leaves its window, else 0."""
        timing = self.timing

        # start no window before the trim reads ready through its synchroniser
        ready = self.trim_ready_t + timing.sync_stages * self.ratio / self.fref
        while self.t < ready:
            self._run_cycles(self.ratio)
            side = self._outside()
            if side and self.k >= self.settled_at:
                return side

        start, side = self.t, 0
        for cycle in range(timing.gap + timing.lock_window):
            if cycle == timing.gap:
                start = self.t
            self._run_cycles(self.ratio)
            side = self._outside()
            if side and self.k >= self.settled_at:
                return side
        self.windows += 1
        self.unlocked += 1
        times = sorted(self.pll.div_times.values())
        count = bisect.bisect_left(times, self.t) - bisect.bisect_left(times, start)
        if not side and abs(count - timing.lock_window * self.ratio) <= timing.lock_tolerance:
            return None
        return 0

    def result(self, locked: bool) -> LockRun:
        return LockRun(self.fref, 0.0, locked, float(self.t), self.band, self.trips, self.windows, self.slips)


def lock_from_reset(params: LoopParams, fref: float, start_phase: float = 0.0,
                    timing: LogicTiming | None = None) -> LockRun:
    sequence = Sequence(params, fref, timing or LogicTiming(), start_phase)
    if sequence.search():
        run = sequence.close_and_lock()
    else:
        run = sequence.result(False)
    run.start_phase = start_phase
    return run


def lock_time(params: LoopParams, frefs=None, phases=(0.0, 0.25, 0.5, 0.75),
              timing: LogicTiming | None = None) -> dict:
    """Worst lock time from reset over the reference range and the divider's starting phase.

    A run that never locks makes the lock time infinite, and lock_failures counts such runs.
    """
    params.validate(noise=False)
    frefs = fref_grid(11) if frefs is None else frefs
    runs = [lock_from_reset(params, float(fref), phase, timing) for fref in frefs for phase in phases]
    worst = max(runs, key=lambda run: (not run.locked, run.time_s))
    return {
        "lock_time_us": worst.time_s * 1e6 if worst.locked else math.inf,
        "lock_failures": sum(not run.locked for run in runs),
        "lock_worst": worst,
        "lock_runs": runs,
    }


if __name__ == "__main__":
    from .report import typical

    stretch_us = 10.0
    params, timing = typical(), LogicTiming()
    print(f"lock: typical loop at tt, the sequencer's constants from rtl/pll_logic.sv (BIAS_WAIT "
          f"{timing.bias_wait}, RING_WAIT {timing.ring_wait}, SETTLE {timing.settle} clk_q cycles)", flush=True)
    print(f"lock: trim ready {params.trim_power_on_s * 1e6:g} us after power-on and "
          f"{params.trim_closing_s * 1e6:g} us after each closing, stated values, not measured", flush=True)
    figures = lock_time(params, timing=timing)
    worst = figures["lock_worst"]
    verdict = "met" if figures["lock_time_us"] <= stretch_us else "not met"
    print(f"lock: worst {figures['lock_time_us']:.2f} us at {worst.fref / 1e6:.2f} MHz, phase "
          f"{worst.start_phase}, band {worst.band}, {worst.trips} trip(s), {figures['lock_failures']} "
          f"failure(s); stretch row {stretch_us:g} us {verdict}", flush=True)
