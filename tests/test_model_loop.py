"""Loop model"""
import math

import numpy as np
import pytest

from model import loop
from model.params import LoopParams

FREF = 200e6
KVCO = 250e6


def linear_params(**changes) -> LoopParams:
    """One straight band of KVCO through 6.4 GHz at 0.6 V, no feed doublet, c2 negligible."""
    values = dict(c2=1e-18, feed_pole_hz=2e6, feed_zero_hz=2e6, divider_delay_s=1e-15,
                  tuning={0: [(0.0, 6.4e9 - 0.6 * KVCO), (1.2, 6.4e9 + 0.6 * KVCO)]})
    values.update(changes)
    return LoopParams(**values)


def hand_crossing(params: LoopParams, kvco: float, fref: float) -> tuple[float, float]:
    """G = icp kvco (1 + s tau) / (n c1 s^2): |G| = 1 solved as a quadratic in w^2."""
    gain = params.icp * kvco / (params.n * params.c1)
    tau = params.r1 * params.c1
    w2 = gain * (gain * tau ** 2 + math.sqrt(gain ** 2 * tau ** 4 + 4)) / 2
    w = math.sqrt(w2)
    margin = math.degrees(math.atan(w * tau) - w * (0.5 / fref + params.divider_delay_s))
    return w / (2 * math.pi), margin


def test_crossing_matches_the_hand_calculation():
    params = linear_params()
    fc, pm = loop.crossing(params, 0, 0.6, FREF)
    fc_hand, pm_hand = hand_crossing(params, KVCO, FREF)
    print(f"crossing {fc / 1e6:.4f} MHz (hand {fc_hand / 1e6:.4f}), margin {pm:.3f} deg (hand {pm_hand:.3f})")
    assert fc == pytest.approx(fc_hand, rel=0.005)
    assert pm == pytest.approx(pm_hand, rel=0.005)


def test_crossing_counts_the_divider_delay():
    params = linear_params(divider_delay_s=1e-9)
    fc, pm = loop.crossing(params, 0, 0.6, FREF)
    fc_hand, pm_hand = hand_crossing(params, KVCO, FREF)
    assert fc == pytest.approx(fc_hand, rel=0.005)
    assert pm == pytest.approx(pm_hand, rel=0.005)
    assert pm < loop.crossing(linear_params(), 0, 0.6, FREF)[1] - 1


def test_feed_doublet_below_the_crossing_halves_the_gain():
    # pole at half the zero: above both the oscillator's gain is half its static value
    params = linear_params(feed_pole_hz=5e3, feed_zero_hz=10e3)
    fc, _ = loop.crossing(params, 0, 0.6, FREF)
    fc_hand, _ = hand_crossing(params, KVCO / 2, FREF)
    assert fc == pytest.approx(fc_hand, rel=0.01)


def staircase(step_hz: float = 64e6, kvco=lambda band: KVCO) -> dict:
    """Sixteen straight bands, band 7 through 6.4 GHz at 0.6 V, STEP_HZ apart."""
    return {band: [(0.0, 6.4e9 + (band - 7) * step_hz - 0.6 * kvco(band)),
                   (1.2, 6.4e9 + (band - 7) * step_hz + 0.6 * kvco(band))] for band in range(16)}


def test_used_points_take_the_searched_band_at_its_crossing_voltage():
    params = linear_params(tuning=staircase())
    points = loop.used_points(params, frefs=[199.5e6, 200.5e6])
    assert [(b, round(v, 4)) for b, v, _ in points] == [(7, round(0.6 - 16e6 / KVCO, 4)),
                                                       (7, round(0.6 + 16e6 / KVCO, 4))]


def test_a_target_no_band_reaches_fails():
    params = linear_params(tuning={band: [(0.0, 6.0e9), (1.2, 6.1e9)] for band in range(16)})
    with pytest.raises(ValueError, match="band reaches"):
        loop.used_points(params)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_points_are_found_in_either_order(reverse):
    slow = {0: [(0.0, 6.4e9 - 0.6 * 150e6), (1.2, 6.4e9 + 0.6 * 150e6)]}
    fast = {1: [(0.0, 6.4e9 - 0.6 * 350e6), (1.2, 6.4e9 + 0.6 * 350e6)]}
    params = linear_params(tuning={**slow, **fast})
    points = [(0, 0.6, FREF), (1, 0.6, FREF)]
    figures = loop.dynamics(params, points[::-1] if reverse else points)
    assert figures["bw_min_mhz"] == pytest.approx(hand_crossing(params, 150e6, FREF)[0] / 1e6, rel=0.005)
    assert figures["bw_max_mhz"] == pytest.approx(hand_crossing(params, 350e6, FREF)[0] / 1e6, rel=0.005)
    margins = [hand_crossing(params, kvco, FREF)[1] for kvco in (150e6, 350e6)]
    assert figures["pm_min_deg"] == pytest.approx(min(margins), rel=0.005)
    assert figures["pm_min_at"][0] == int(np.argmin(margins))
    assert figures["bw_min_at"][0] == 0 and figures["bw_max_at"][0] == 1


def test_step_response_starts_at_the_step_and_settles_to_zero():
    params = LoopParams()
    error = loop.step_response(params, 7, 0.6, 50.0, 600, FREF)
    print(f"step response: {error[:6].round(2)} ... {error[-3:].round(4)} ps")
    assert error[0] == pytest.approx(50.0, abs=0.1)
    assert error[1] < error[0]
    assert error.min() < 0                      # a type-II loop overshoots
    assert np.all(np.abs(error[300:]) < 1.0)
    assert abs(error[-1]) < 0.01


def test_step_response_is_odd_in_the_step():
    params = LoopParams()
    up = loop.step_response(params, 7, 0.6, 40.0, 100, FREF)
    down = loop.step_response(params, 7, 0.6, -40.0, 100, FREF)
    assert np.max(np.abs(up + down)) < 0.05 * 40


def test_step_response_settles_at_the_pump_mismatch_offset():
    params = LoopParams(icp_mismatch=0.02, pfd_overlap_s=0.5e-9)
    error = loop.step_response(params, 7, 0.6, 50.0, 800, FREF)
    expected_ps = -0.02 * 0.5e-9 / (1 - 0.01) * 1e12       # up strong: div leads by about 10 ps
    assert error[-1] == pytest.approx(expected_ps, abs=0.05)


def test_step_response_matches_an_impulse_charge_recurrence():
    # independent: each cycle's charge icp e_k lands at once, then Euler steps through the cycle
    params = LoopParams()
    band, vctrl, cycles, substeps = 7, 0.6, 60, 400
    model = loop.step_response(params, band, vctrl, 50.0, cycles, FREF)
    kvco, period = params.kvco(band, vctrl), 1 / FREF
    wp = 2 * math.pi * params.feed_pole_hz
    a = params.feed_pole_hz / params.feed_zero_hz
    v1 = v2 = w = 0.0
    error, recurrence = 50e-12, []
    h = period / substeps
    for _ in range(cycles):
        recurrence.append(error * 1e12)
        v2 += params.icp * error / params.c2
        cycles_gained = 0.0
        for _ in range(substeps):
            branch = (v2 - v1) / params.r1
            v1 += h * branch / params.c1
            v2 -= h * branch / params.c2
            w += h * wp * (v2 - w)
            cycles_gained += h * kvco * (a * v2 + (1 - a) * w)
        error -= cycles_gained / params.n * period
    difference = np.max(np.abs(model - np.array(recurrence)))
    print(f"largest difference from the recurrence: {difference:.3f} ps of 50")
    assert difference < 0.02 * 50


def test_band_groups_get_currents_that_centre_their_crossings():
    from dataclasses import replace

    from model.design import pump_current_by_band
    # codes 0-7 at 700 MHz/V and 8-15 at 1400 MHz/V, 20 MHz apart so the search uses them all
    params = linear_params(tuning=staircase(20e6, lambda band: 700e6 if band < 8 else 1400e6))
    table = pump_current_by_band([params], groups=2)
    low, high = table[0], table[15]
    print(f"icp {low * 1e6:.0f} uA for codes 0-7, {high * 1e6:.0f} uA for codes 8-15")
    assert low / high == pytest.approx(2.0, rel=0.05)
    tuned = replace(params, icp_by_band=table)
    for band in (0, 15):
        fc, _ = loop.crossing(tuned, band, 0.6, FREF)
        assert fc == pytest.approx(math.sqrt(3e6 * 6e6), rel=0.02)


def test_detector_skew_lowers_the_settled_error_by_the_skew():
    params = LoopParams(icp_mismatch=0.02, pfd_overlap_s=0.5e-9)
    plain = loop.step_response(params, 7, 0.6, 50.0, 800, FREF)
    skewed = loop.step_response(params, 7, 0.6, 50.0 + 12.0, 800, FREF, pfd_skew_s=12e-12)
    print(f"settled at {plain[-1]:.3f} ps, with a 12 ps skew at {skewed[-1]:.3f} ps")
    assert skewed[0] == pytest.approx(plain[0], abs=0.05)
    assert skewed[-1] == pytest.approx(plain[-1] - 12.0, abs=0.05)


def test_zero_skew_is_the_plain_step():
    params = LoopParams()
    assert np.array_equal(loop.step_response(params, 7, 0.6, 50.0, 60, FREF),
                          loop.step_response(params, 7, 0.6, 50.0, 60, FREF, pfd_skew_s=0.0))
