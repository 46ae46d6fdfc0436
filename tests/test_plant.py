"""Sampled plant"""
import re
from pathlib import Path

import pytest

from model.params import LoopParams
from model.plant import Monitor, Plant, shifted_tuning

ROOT = Path(__file__).resolve().parent.parent


def started(fref_hz=200e6, band=7, seed=1, **args) -> Plant:
    plant = Plant(fref_hz=fref_hz, seed=seed, **args)
    plant.band, plant.ring_en, plant.cp_hold = band, True, True
    for _ in range(20):
        plant.step()
    return plant


def rising(edges):
    return sum(level for _, level in edges)


def test_ring_waits_for_its_start_and_runs_at_the_band_frequency():
    plant = Plant(fref_hz=200e6)
    plant.band, plant.ring_en = 7, True
    assert plant.step() == [] and plant.dir == 0
    for _ in range(20):
        plant.step()
    edges = sum(rising(plant.step()) for _ in range(1000))
    expect = plant.params.f_osc(7, plant.params.vmid) / plant.params.n / 200e6 * 1000
    assert edges == pytest.approx(expect, abs=1)
    assert plant.dir == 1


def test_hold_parks_vctrl_at_vmid():
    plant = started()
    plant.v1 = plant.v2 = 0.9
    for _ in range(3):
        plant.step()
    assert plant.vctrl == plant.params.vmid
    for _ in range(2000):
        plant.step()
    assert plant.v1 == pytest.approx(plant.params.vmid, abs=1e-3)


@pytest.mark.parametrize("fref_hz, band", [(195e6, 4), (200e6, 7), (205e6, 9)])
def test_closed_loop_locks_with_small_phase_error(fref_hz, band):
    plant = started(fref_hz, band)
    plant.cp_hold = False
    for _ in range(3000):
        plant.step()
    assert abs(plant.phase_err_s) < 1e-12
    assert plant.params.f_osc(band, plant.v_avg) == pytest.approx(plant.params.n * fref_hz, rel=1e-6)


def test_pump_sign_pulls_a_slow_ring_up():
    plant = started(200e6, 6)
    plant.cp_hold = False
    for _ in range(3000):
        plant.step()
    assert plant.vctrl > plant.params.vmid + 0.1


def test_stopped_reference_pumps_vctrl_to_the_bottom_rail():
    plant = started()
    plant.cp_hold = False
    for _ in range(2000):
        plant.step()
    plant.ref_running = False
    edges = [rising(plant.step()) for _ in range(200)]
    assert plant.vctrl == plant.params.vctrl_range[0]
    assert sum(edges) > 100


def test_launches_set_the_direction_of_each_start():
    plant = Plant(launches=[False, True])
    plant.ring_en = True
    for _ in range(20):
        plant.step()
    assert plant.dir == 0
    plant.ring_en = False
    plant.step()
    plant.ring_en, plant.ring_alt = True, 1
    for _ in range(20):
        plant.step()
    assert plant.dir == 1 and plant.launch_alts == [0, 1]


def test_window_outputs_follow_vctrl():
    plant = started(vctrl_force=0.95)
    plant.cp_hold = False
    plant.step()
    assert (plant.vwin_lo, plant.vwin_hi) == (0, 1)
    plant.vctrl_force = 0.2
    plant.step()
    assert (plant.vwin_lo, plant.vwin_hi) == (1, 0)


def test_slip_adds_divided_edges_or_holds_them_back():
    plant = started()
    base = rising(plant.step())
    plant.slip(2)
    assert rising(plant.step()) == base + 2
    plant.slip(-2)
    assert [rising(plant.step()) for _ in range(3)] == [0, 0, base]


@pytest.mark.parametrize("spacing_ps", [5.0, -5.0])
def test_monitor_decides_on_the_right_side_of_the_spacing(spacing_ps):
    monitor = Monitor(spacing_err_ps=spacing_ps, offset_v=0.0)
    code = 64 + round(spacing_ps / monitor.ps_per_code)
    assert monitor.decide(code - 2, 0) == 1 and monitor.decide(code + 2, 0) == 0
    assert monitor.decide(code - 2, 1) == 0 and monitor.decide(code + 2, 1) == 1


def test_monitor_offset_changes_sign_with_chop():
    monitor = Monitor(spacing_err_ps=0.0, offset_v=3e-3)
    assert monitor.decide(65, 0) == 1 and monitor.decide(63, 1) == 1


def test_shifted_tuning_moves_every_band():
    params = LoopParams()
    shifted = LoopParams(tuning=shifted_tuning(params, -70e6))
    for band in (0, 7, 15):
        assert shifted.f_osc(band, 0.6) == pytest.approx(params.f_osc(band, 0.6) - 70e6)


def settle_cycles() -> int:
    text = (ROOT / "rtl" / "pll_logic.sv").read_text()
    return int(re.search(r"parameter int SETTLE\s*=\s*(\d+)", text).group(1))


@pytest.mark.parametrize("fraction", [-0.6, 0.0, 0.6])
def test_settling_time_covers_pull_in_from_any_phase(fraction):
    """vctrl is back inside its window within the logic's settling time after a closing from an
    arbitrary phase, with the target up to 0.6 of a band step from vmid, at 205 MHz."""
    params = LoopParams()
    fref_hz, band = 205e6, 9
    step_hz = params.f_osc(band + 1, params.vmid) - params.f_osc(band, params.vmid)
    params.tuning = shifted_tuning(params, params.n * fref_hz - params.f_osc(band, params.vmid)
                                   - fraction * step_hz)
    limit = 4 * settle_cycles()
    worst = 0
    for step in range(32):
        plant = started(fref_hz, band, params=params)
        plant.phase = int(plant.phase) + step / 32
        plant.cp_hold = False
        for cycle in range(2 * limit):
            plant.step()
            if plant.vwin_lo or plant.vwin_hi:
                worst = max(worst, cycle + 1)
    assert worst < limit
