"""Monitor bench"""
import json
import math
import re
from pathlib import Path

import pytest

from benches import monitor

CASES = Path(__file__).parent / "cases"


def load(name):
    return json.loads((CASES / name).read_text())


def test_known_codes_give_known_readings():
    figures = monitor.evaluate(load("monitor_sar_known.json"), 1.2)
    step = monitor.PS_PER_CODE
    assert figures["reading_lag90_ps"] == pytest.approx(12 * step)
    assert figures["reading_lag0_ps"] == pytest.approx(-13 * step)
    assert figures["offset_chopped_lag90_ps"] == pytest.approx(2 * step)
    assert figures["offset_chopped_lag0_ps"] == pytest.approx(1 * step)
    assert figures["gain_mv_per_ps"] == pytest.approx(2.8)
    assert figures["step_mv"] == pytest.approx(1.2)
    assert figures["ps_per_code"] == pytest.approx(2 * 1.2 / 2.8)
    assert figures["power_mw"] == pytest.approx(1.08)


def test_worst_error_is_taken_in_either_order(monkeypatch):
    # Set the scale so that the lag0 reading is the worse one first, then the lag90 reading.
    monkeypatch.setattr(monitor, "PS_PER_CODE", 0.44)
    results = load("monitor_sar_known.json")
    worse_lag0 = monitor.evaluate(results, 1.2)["read_err_ps"]
    assert worse_lag0 == pytest.approx(abs(-13 * monitor.PS_PER_CODE + 5))
    results["lag90"].update(code0=90, code1=86)
    worse_lag90 = monitor.evaluate(results, 1.2)["read_err_ps"]
    assert worse_lag90 == pytest.approx(abs(24 * monitor.PS_PER_CODE - 5))


def test_a_reading_of_the_wrong_sign_fails_the_limit():
    results = load("monitor_sar_known.json")
    for case in ("lag90", "lag0"):
        results[case]["code0"], results[case]["code1"] = (128 - results[case]["code0"],
                                                          128 - results[case]["code1"])
        results[case]["ref_last_v"] = -results[case]["ref_last_v"]
    assert monitor.evaluate(results, 1.2)["read_err_ps"] > 1.5


def test_swapped_averages_are_refused():
    results = load("monitor_sar_known.json")
    results["lag90"]["avg_v"], results["lag0"]["avg_v"] = results["lag0"]["avg_v"], results["lag90"]["avg_v"]
    with pytest.raises(monitor.spice.SimError):
        monitor.evaluate(results, 1.2)


def test_truncated_results_fail():
    with pytest.raises(monitor.spice.SimError):
        monitor.evaluate(load("monitor_sar_truncated.json"), 1.2)


def test_garbled_code_fails():
    results = load("monitor_sar_known.json")
    results["lag0"]["code1"] = 200
    with pytest.raises(monitor.spice.SimError):
        monitor.evaluate(results, 1.2)


def test_edge_sharpness_gives_the_asked_edge():
    for edge_ps in (15.0, 30.0):
        k = monitor.edge_sharpness(edge_ps)
        level = math.atanh(0.8 * math.tanh(k)) / k
        rise_ps = 2 * math.asin(level) / (2 * math.pi * monitor.F_HZ) * 1e12
        assert rise_ps == pytest.approx(edge_ps, rel=1e-3)
    assert monitor.edge_sharpness(15.0) > monitor.edge_sharpness(30.0) > 0


def test_ladder_bits_come_only_from_the_sar_flip_flops():
    corner = monitor.spice.limits_corner("tt")
    text = monitor.deck(corner, "lag90", "30")
    for bit in range(monitor.BITS):
        drivers = [line for line in text.splitlines() if re.search(rf"\bs?lc{bit}\b", line)
                   and not line.startswith(("xmon", "meas", "let", "echo", "+"))]
        kinds = sorted(line.split()[0][0] for line in drivers)
        assert kinds == ["a", "c", "r"], drivers
        assert any(f"[b{bit}] [slc{bit}] dac" in line for line in drivers)


def test_imposed_delay_lands_on_the_named_path():
    lag90 = monitor.ring_sources(0.0, 5.0, "30")
    lag0 = monitor.ring_sources(5.0, 0.0, "30")
    assert "time-4.406250e-11" in lag90 and "time-0.000000e+00" in lag90
    assert "time-3.906250e-11" in lag0 and "time-5.000000e-12" in lag0


def test_mean_of_the_codes_rounds_half_up_as_the_logic_does():
    assert monitor.logic_mean(74, 74) == 74
    assert monitor.logic_mean(75, 76) == 76
    assert monitor.logic_mean(76, 75) == 76
    assert monitor.logic_mean(0, 127) == 64


def test_decisions_give_both_phases_codes():
    assert monitor.phase_codes(load("monitor_sar_decisions.json"), 1.2) == (98, 97)


def test_decisions_that_the_ladder_did_not_follow_fail():
    results = load("monitor_sar_decisions.json")
    results["t0_1"] = 0.0
    with pytest.raises(monitor.spice.SimError):
        monitor.phase_codes(results, 1.2)


def test_phases_swapped_fail():
    results = load("monitor_sar_decisions.json")
    swapped = {key.replace("0_", "x_").replace("1_", "0_").replace("x_", "1_"): value
               for key, value in results.items()}
    with pytest.raises(monitor.spice.SimError):
        monitor.phase_codes(swapped, 1.2)


def test_missing_decision_fails():
    results = load("monitor_sar_decisions.json")
    del results["q1_3"]
    with pytest.raises(monitor.spice.SimError):
        monitor.phase_codes(results, 1.2)


def test_sar_keeps_the_logic_order():
    for trial in range(2 * monitor.BITS - 1):
        strobe = monitor.strobe_time(trial)
        decide = monitor.decide_time(trial)
        assert strobe + monitor.STROBE_S < decide < monitor.strobe_time(trial + 1)
        assert monitor.strobe_time(trial + 1) - decide == pytest.approx(monitor.code_settle(trial + 1))
    text = monitor.deck(monitor.spice.limits_corner("tt"), "lag90", "30")
    swap = monitor.decide_time(monitor.BITS - 1)
    chop = next(line for line in text.splitlines() if line.startswith("vchp "))
    times = [float(value) for value in re.findall(r"[-\d.]+e[-+]\d+", chop)]
    assert min(abs(value - swap) for value in times) < 0.05e-9


def test_a_reading_pinned_at_the_rail_is_reported_before_the_gain_fails():
    results = load("monitor_sar_known.json")
    for case in ("lag90", "lag0"):
        results[case].update(code0=0, code1=0)
    assert monitor.readings(results)["read_err_ps"] == pytest.approx(64 * monitor.PS_PER_CODE + 5)
    with pytest.raises(monitor.spice.SimError):
        monitor.gains(results, 1.2)


def test_gain_is_read_in_the_first_chop_phase():
    # The average changes sign with the chop, so a window over both phases would read no gain.
    text = monitor.deck(monitor.spice.limits_corner("tt"), "lag90", "30")
    line = next(line for line in text.splitlines() if line.startswith("meas tran avg_v "))
    start, stop = (float(value) for value in re.findall(r"=([-\d.]+e[-+]\d+)", line))
    swap = monitor.decide_time(monitor.BITS - 1)
    assert start < monitor.strobe_time(0) < stop < swap


def test_each_trial_keeps_the_settle_its_step_needs():
    settles = [monitor.code_settle(trial) for trial in range(2 * monitor.BITS)]
    assert settles[:monitor.BITS] == settles[monitor.BITS:]
    assert monitor.code_settle(monitor.BITS) >= 4.5e-9
    assert all(settles[trial] >= settles[trial + 1] >= 3.5e-9 for trial in range(1, monitor.BITS - 1))
    assert monitor.SETTLE_S >= 5e-9


def test_strobe_and_clock_edges_fall_on_each_trial():
    text = monitor.deck(monitor.spice.limits_corner("tt"), "lag90", "30")
    for name, times in (("vstb", monitor.strobe_time), ("vclk", monitor.decide_time)):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        points = [float(value) for value in re.findall(r"[-\d.]+e[-+]\d+", line)]
        rises = points[0::4]
        assert len(rises) == 2 * monitor.BITS
        for trial, rise in enumerate(rises):
            assert rise + 50e-12 == pytest.approx(times(trial), abs=1e-15)
