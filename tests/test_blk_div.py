"""Feedback divider bench readings"""
import numpy as np
import pytest

from benches import blk_div, spice

CASES = blk_div.spice.ROOT / "tests" / "cases"
F_IN = 6.4e9
VDD = 1.2


def square(t, period, delay, low=0.0, high=VDD, edge=10e-12):
    """A clock of PERIOD whose rising edges cross mid-level at DELAY + k PERIOD."""
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def divider_waves(delays_ps, skip_output_edge=False):
    """Synthetic div32 nodes: each stage's edges a known time after its trigger."""
    t = np.arange(0, 6 * 32 / F_IN, 0.5e-12)
    per = 1 / F_IN
    d_h2, d_c2, d_t = (x * 1e-12 for x in delays_ps)
    w = {"time": t}
    # input: tp - tn falls at k per, so its rising crossings sit half a period later
    w["v(tp)"] = square(t, per, per / 2, 0.8, 1.0)
    w["v(tn)"] = square(t, per, 0.0, 0.8, 1.0)
    w["v(xdiv.h2p)"] = square(t, 2 * per, d_h2, 0.8, 1.0)
    w["v(xdiv.h2n)"] = square(t, 2 * per, d_h2 + per, 0.8, 1.0)
    start = d_h2 + d_c2
    w["v(xdiv.c2)"] = square(t, 2 * per, start)
    for k, name in enumerate(("c4", "c8", "c16", "div_clk"), 1):
        start += d_t
        w[f"v(xdiv.{name})" if name != "div_clk" else "v(div_clk)"] = square(t, 2 ** (k + 1) * per, start)
    if skip_output_edge:
        late = (t > 3.2 * 32 * per) & (t < 4.2 * 32 * per)
        w["v(div_clk)"][late] = 0.0
    return w


def test_crossings_find_rising_and_falling_edges_of_a_sine():
    t = np.linspace(0, 1e-9, 20001)
    y = np.sin(2 * np.pi * 5e9 * t)
    up = blk_div.crossings(t, y, 0.0)
    down = blk_div.crossings(t, y, 0.0, rising=False)
    assert up == pytest.approx(np.arange(1, 5) * 200e-12, abs=0.05e-12)
    assert down == pytest.approx(np.arange(5) * 200e-12 + 100e-12, abs=0.05e-12)


def test_periods_catch_a_factor_of_two_and_a_missing_edge():
    edges = np.arange(30) * 2 / F_IN
    assert blk_div.periods_ok(edges, 2 / F_IN, 24)
    assert not blk_div.periods_ok(edges, 1 / F_IN, 24)
    assert not blk_div.periods_ok(np.delete(edges, 20), 2 / F_IN, 24)
    assert not blk_div.periods_ok(edges[:10], 2 / F_IN, 24)


def test_div32_delay_is_the_sum_of_the_stage_delays():
    print("div32 judge on a synthetic chain of 30, 90 and 45 ps a TSPC stage")
    r = blk_div.judge_div32(divider_waves((30, 90, 45)), F_IN, VDD)
    assert r["divides"] == 1
    assert r["delay_ps"] == pytest.approx(30 + 90 + 4 * 45, abs=0.5)


def test_div32_delay_follows_unequal_stages_in_both_orders():
    slow_first = blk_div.judge_div32(divider_waves((60, 20, 45)), F_IN, VDD)
    slow_last = blk_div.judge_div32(divider_waves((20, 60, 45)), F_IN, VDD)
    assert slow_first["delay_ps"] == pytest.approx(260, abs=0.5)
    assert slow_last["delay_ps"] == pytest.approx(260, abs=0.5)
    longer = blk_div.judge_div32(divider_waves((20, 100, 45)), F_IN, VDD)
    assert longer["delay_ps"] == pytest.approx(300, abs=0.5)


def test_div32_with_a_missed_output_edge_does_not_divide():
    r = blk_div.judge_div32(divider_waves((30, 90, 45), skip_output_edge=True), F_IN, VDD)
    assert r["divides"] == 0


def test_no_edge_before_the_output_fails():
    with pytest.raises(spice.SimError):
        blk_div.chain_delay(1e-9, [np.array([2e-9])])


def test_truncated_and_garbled_waveform_files_fail(tmp_path):
    with pytest.raises(spice.SimError):
        blk_div.read_waves(CASES / "div_wave_truncated.dat")
    with pytest.raises(spice.SimError):
        blk_div.read_waves(CASES / "div_wave_garbled.dat")
    with pytest.raises(spice.SimError):
        blk_div.read_waves(tmp_path / "missing.dat")
