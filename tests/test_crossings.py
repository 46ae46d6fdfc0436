"""Crossings: their table, the ring's figures and the judging."""
import tomllib

import pytest

from benches import spice
from benches import crossings


def test_every_crossing_is_a_named_corner():
    expected = {"ss_cold": ("ss", 1.14, -40, "wcs", 0.80, 1.05), "ff_hot": ("ff", 1.14, 125, "bcs", 1.30, 0.95),
                "ss_bcs": ("ss", 1.14, 125, "bcs", 1.30, 0.95), "ff_wcs": ("ff", 1.26, -40, "wcs", 0.80, 1.05)}
    assert set(crossings.CROSSINGS) == set(expected)
    for name, (process, vdd, temp, passives, line_r, line_c) in expected.items():
        corner = spice.limits_corner(name)
        print(f"{name}: {corner}")
        assert (corner.process, corner.vdd, corner.temp, corner.res, corner.line_r, corner.line_c) == \
            (process, vdd, temp, passives, line_r, line_c)
        assert f"res_{passives}" in spice.header(corner)


def test_locked_corners_are_not_shadowed():
    corner = spice.limits_corner("ss")
    assert (corner.temp, corner.res) == (125, "wcs")
    with open(spice.LIMITS, "rb") as fh:
        locked = {c["name"] for c in tomllib.load(fh)["corner"]}
    with open(spice.CROSSINGS, "rb") as fh:
        own = {c["name"] for c in tomllib.load(fh)["corner"]}
    print(f"locked corners {sorted(locked)}, the project's crossings {sorted(own)}")
    assert "ff_hot" in locked and not locked & own


def test_crossings_line_follows_the_locked_rule():
    with open(spice.LIMITS, "rb") as fh:
        table = tomllib.load(fh)["corner"]
    with open(spice.CROSSINGS, "rb") as fh:
        table += tomllib.load(fh)["corner"]
    for corner in table:
        line_r, line_c = corner["params"]["line_r"], corner["params"]["line_c"]
        thickness = {"wcs": 1.023, "bcs": 0.985}.get(corner.get("res"), 1.0)
        rule = thickness * (1 + 0.00326 * (corner["temp"] - 27))
        print(f"{corner['name']}: line_r {line_r} against {rule:.3f}, line_c {line_c}")
        assert line_r == pytest.approx(rule, abs=0.01)
        assert line_c == {"wcs": 1.05, "bcs": 0.95}.get(corner.get("cap"), 1.0)


def points(f_low, f_high, lag=90.0):
    out = {}
    for band in crossings.RING_BANDS:
        for vctrl in crossings.RING_VCTRLS:
            f = 6.4 + 0.01 * band + 0.1 * vctrl
            out[(band, vctrl)] = {"f": f, "lag": lag, "vpp": 0.4 + 0.01 * band, "idd": 10 + band}
    out[(0, 0.35)]["f"] = f_low
    out[(15, 0.85)]["f"] = f_high
    return out


def test_ring_takes_the_range_from_the_band_ends():
    fig = crossings.ring_figures(points(6.10, 6.70))
    assert fig["f_low_ghz"] == pytest.approx(6.10)
    assert fig["f_high_ghz"] == pytest.approx(6.70)
    assert fig["direction"] == 1
    assert fig["vpp_min_v"] == pytest.approx(0.40)


def test_one_backward_point_clears_the_direction():
    pts = points(6.1, 6.7)
    pts[(7, 0.85)]["lag"] = 270.0
    fig = crossings.ring_figures(pts)
    assert fig["direction"] == 0
    assert fig["forward_points"] == len(pts) - 1


def test_missing_band_end_fails():
    pts = points(6.1, 6.7)
    del pts[(15, 0.85)]
    with pytest.raises(crossings.spice.SimError):
        crossings.ring_figures(pts)


def test_check_in_both_directions():
    assert crossings.check("f", 6.2, high=6.24).ok
    assert not crossings.check("f", 6.3, high=6.24).ok
    assert crossings.check("f", 6.6, low=6.56).ok
    assert not crossings.check("f", 6.5, low=6.56).ok
    assert not crossings.check("d", 53.5, 47, 53).ok
    assert not crossings.check("d", 46.5, 47, 53).ok
    assert crossings.check("x", 1.0).ok is None


def test_verdict_of_a_failed_run():
    ran = [crossings.Figure("a", 1.0)]
    assert crossings.verdict(ran) == "ran"
    assert crossings.verdict(ran + [crossings.check("b", 1.0, low=0)]) == "works"
    assert crossings.verdict(ran + crossings.failed_runs({"band00": "ngspice failed"})) == "misses"


def test_a_deck_without_the_ideal_feed_is_refused():
    with pytest.raises(crossings.spice.SimError):
        crossings.bias_block("* a deck\nv1 a 0 1\n.end\n")


def quadrature(lag_deg, f_hz=6.4e9, cycles=12):
    import numpy as np
    t = np.arange(0, cycles / f_hz, 1 / f_hz / 200)
    return t, np.sin(2 * np.pi * f_hz * t), np.sin(2 * np.pi * f_hz * t - np.radians(lag_deg))


def test_lag_of_a_forward_and_a_backward_wave():
    for lag in (90.0, 270.0, 120.0):
        series = crossings.lag_series(*quadrature(lag))
        assert series[:, 2] == pytest.approx(lag, abs=0.5)
        assert series[:, 1] == pytest.approx(6.4e9, rel=1e-3)


def test_settling_is_the_cycle_after_the_last_stray_lag():
    series = [(k * 1e-9, 6.4e9, lag) for k, lag in enumerate([60, 120, 96, 89, 91, 90])]
    assert crossings.settled_since(series, 5) == pytest.approx(3e-9)
    assert crossings.settled_since([(0.0, 6.4e9, 90), (1e-9, 6.4e9, 91)], 5) == 0.0
    with pytest.raises(crossings.spice.SimError):
        crossings.settled_since([(0.0, 6.4e9, 90), (1e-9, 6.4e9, 130)], 5)


def test_a_flat_wave_has_no_lag():
    import numpy as np
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(crossings.spice.SimError):
        crossings.lag_series(t, np.zeros_like(t), np.zeros_like(t))
