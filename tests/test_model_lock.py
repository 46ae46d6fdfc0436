"""Lock from reset"""
import math

import pytest

from model import lock, loop
from model.params import LoopParams

STEP_HZ, KVCO = 64e6, 200e6


def banded(step_hz: float = STEP_HZ, kvco: float = KVCO) -> LoopParams:
    """Straight bands of KVCO, STEP_HZ apart, band 7 at 6.4 GHz on vmid."""
    tuning = {band: [(0.3, 6.4e9 + (band - 7) * step_hz - 0.3 * kvco),
                     (0.9, 6.4e9 + (band - 7) * step_hz + 0.3 * kvco)] for band in range(16)}
    return LoopParams(tuning=tuning)


def test_target_on_a_band_locks_after_the_sequence():
    timing = lock.LogicTiming()
    run = lock.lock_from_reset(banded(), 200e6, 0.3, timing)
    # bias and ring waits, 4 x (8 + 128), 8 + 512, one cycle to close, the trim's 1 us and its
    # synchroniser's 8, then one 512-cycle window after its gap
    cycles = (timing.bias_wait + timing.ring_wait) * 4 + 4 * 136 + 520 + 1 + 200 + 8 + 8 + 512
    print(f"locked {run.locked} in band {run.band} at {run.time_s * 1e6:.3f} us")
    assert run.locked and run.band == 7 and run.windows == 1 and run.trips == 0
    assert run.time_s == pytest.approx(cycles / 200e6, abs=1e-12)


@pytest.mark.parametrize("offset_hz, band", [(40e6, 8), (-40e6, 6), (20e6, 7)])
def test_fine_count_moves_one_band_past_half_a_step(offset_hz, band):
    fref = (6.4e9 + offset_hz) / 32
    run = lock.lock_from_reset(banded(), fref, 0.0)
    assert run.locked and run.band == band


def test_window_trip_steps_the_band_with_the_loop_closed():
    # 24 MHz above band 7 is under the fine move, but needs vctrl 0.87 V there
    params = banded(step_hz=40e6, kvco=90e6)
    run = lock.lock_from_reset(params, (6.4e9 + 24e6) / 32, 0.0)
    print(f"locked {run.locked} in band {run.band} after {run.trips} trip(s), {run.windows} window(s)")
    assert run.locked and run.band == 8 and run.trips == 1


def test_vctrl_is_ignored_for_the_settling_time_after_a_trip():
    params = banded(step_hz=40e6, kvco=90e6)
    timing = lock.LogicTiming()
    run = lock.lock_from_reset(params, (6.4e9 + 24e6) / 32, 0.0, timing)
    # the trip comes once the settling time is over, and the window after it locks
    closing = (timing.bias_wait + timing.ring_wait + 4 * 34 + 130) * 4 + 1
    trip = closing + timing.settle * 4
    print(f"locked at {run.time_s * 1e6:.3f} us, the trip at {trip / run.fref * 1e6:.3f} us at the earliest")
    assert run.trips == 1 and run.windows == 1
    assert run.time_s * run.fref >= trip + 130 * 4 - 0.5


def test_timing_is_the_rtl_top_and_counter_parameters():
    timing = lock.LogicTiming()
    top, counter = lock.rtl_parameters("pll_logic"), lock.rtl_parameters("freq_count")
    print(f"model timing {timing}")
    assert (timing.bias_wait, timing.ring_wait, timing.settle, timing.max_trips) == \
        (top["BIAS_WAIT"], top["RING_WAIT"], top["SETTLE"], top["MAX_TRIPS"])
    assert (timing.fine_move, timing.lock_tolerance, timing.max_windows) == \
        (top["FINE_MOVE"], top["LOCK_TOL"], top["MAX_WINDOWS"])
    assert (timing.gap, timing.search_window, timing.fine_window, timing.lock_window) == \
        (counter["GAP_CYCLES"], counter["SHORT_CYCLES"], counter["LONG_CYCLES"], counter["LONG_CYCLES"])


@pytest.mark.parametrize("module, names", [
    ("seq", ["BIAS_WAIT", "RING_WAIT", "RING_OFF", "START_TRIES", "SETTLE", "MAX_TRIPS"]),
    ("lock_det", ["LOCK_TOL", "UNLOCK_TOL", "MAX_WINDOWS"]),
    ("band_search", ["FINE_MOVE"]),
])
def test_block_defaults_match_the_top(module, names):
    top, block = lock.rtl_parameters("pll_logic"), lock.rtl_parameters(module)
    print(f"{module}: {block}")
    assert {name: block[name] for name in names} == {name: top[name] for name in names}


def test_a_parameter_that_is_not_a_plain_integer_is_refused(tmp_path, monkeypatch):
    (tmp_path / "seq.sv").write_text("module seq #(\n    parameter int SETTLE = 3 * 32\n) ();\nendmodule\n")
    monkeypatch.setattr(lock, "RTL", tmp_path)
    with pytest.raises(ValueError, match="not a plain integer"):
        lock.rtl_parameters("seq")


def test_open_loop_slips_one_cycle_per_cycle_of_offset():
    params = LoopParams(icp=1e-12)
    fref = 200e6
    plant = loop.Plant(params, 0.6)
    pll = loop.Pll(params, 7, plant, lambda k: k / fref, 1, lambda v: (1.01 * 32 * fref, 0.0),
                   0.0, 0.5, plant.settled(0.6))
    pll.run_until(300.5 / fref)
    print(f"{len(pll.div_times)} divided edges against {len(pll.ref_times)} reference edges, {pll.slips} slips")
    # the divider starts half a cycle ahead and gains 1 % of 300.5 cycles
    assert len(pll.div_times) == math.floor(0.5 + 1.01 * 300.5) and len(pll.ref_times) == 300
    assert pll.slips == 3


def test_unreachable_target_reports_a_failure_not_a_time():
    params = banded(step_hz=2e6)            # tops out at 6.476 GHz
    figures = lock.lock_time(params, frefs=[205e6], phases=(0.0,))
    run = figures["lock_worst"]
    assert figures["lock_failures"] == 1 and not run.locked
    assert figures["lock_time_us"] == math.inf
    assert run.band == 15 and run.windows == 0


@pytest.mark.parametrize("frefs", [[195e6, 205e6], [205e6, 195e6]])
def test_worst_lock_time_is_found_in_either_order(frefs):
    figures = lock.lock_time(banded(), frefs=frefs, phases=(0.0,))
    each = [lock.lock_from_reset(banded(), fref).time_s for fref in frefs]
    assert each[0] != each[1]
    assert figures["lock_time_us"] == pytest.approx(max(each) * 1e6)
    assert math.isclose(figures["lock_worst"].fref, 195e6)


def test_a_missing_band_code_fails():
    params = banded()
    del params.tuning[12]
    with pytest.raises(ValueError, match="band codes 0-15"):
        lock.lock_from_reset(params, 200e6)


def test_no_lock_window_before_the_trim_is_ready():
    params = banded()
    params.trim_power_on_s = 20e-6
    run = lock.lock_from_reset(params, 200e6, 0.3)
    # the window starts on the first clk_q edge after the closing's grid reaches the synchronised
    # trim, 8 reference cycles after it is ready
    timing = lock.LogicTiming()
    closing = (timing.bias_wait + timing.ring_wait) * 4 + 4 * 136 + 520 + 1
    start = closing + math.ceil((4000 + 8 - closing) / 4) * 4
    print(f"trim ready at 20 us: locked {run.locked} at {run.time_s * 1e6:.3f} us")
    assert run.locked and run.windows == 1
    assert run.time_s == pytest.approx((start + 8 + 512) / 200e6, abs=1e-12)


def test_trim_times_are_stated_and_checked():
    params = banded()
    print(f"trim ready {params.trim_power_on_s} s after power-on, {params.trim_closing_s} s after a closing")
    assert (params.trim_power_on_s, params.trim_closing_s) == (2e-6, 1e-6)
    params.trim_closing_s = -1e-6
    with pytest.raises(ValueError, match="trim_closing_s"):
        params.validate(noise=False)
