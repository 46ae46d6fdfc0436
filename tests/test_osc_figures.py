"""Oscillator bench figures"""
import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TT_WINDOW = (0.35, 0.85)


def load(name: str):
    f, predicted, lags = {}, {}, []
    for row in csv.DictReader(open(CASES / name)):
        band, v = int(row["band"]), float(row["vctrl"])
        f.setdefault(band, {})[v] = float(row["f_ghz"])
        predicted.setdefault(band, {})[v] = float(row["predicted"])
        lags.append(float(row["lag_deg"]))
    return f, predicted, lags


def test_known_tuning():
    print("known tuning: overlaps 50 and 25 %, range 6.000 to 6.225 GHz")
    f, predicted, lags = load("osc_tuning_known.csv")
    out = osc.figures(f, lags, predicted, TT_WINDOW)
    assert out["overlap_min_pct"] == pytest.approx(25.0)
    assert out["f_low_ghz"] == pytest.approx(6.000)
    assert out["f_high_ghz"] == pytest.approx(6.225)
    assert out["kvco_min_mhz_per_v"] == pytest.approx(200.0)
    assert out["sizing_err_pct"] == pytest.approx(0.0)
    assert out["direction"] == 1


def test_worst_overlap_in_both_orders():
    print("worst overlap taken from either pair")
    f, predicted, lags = load("osc_tuning_known.csv")
    first = osc.figures(f, lags, predicted, TT_WINDOW)["overlap_min_pct"]
    f[2] = {0.35: 6.075, 0.85: 6.175}
    f[0] = {0.35: 5.975, 0.85: 6.075}
    second = osc.figures(f, lags, predicted, TT_WINDOW)["overlap_min_pct"]
    assert first == pytest.approx(25.0)
    assert second == pytest.approx(25.0)


def test_worst_sizing_error_in_both_orders():
    print("largest sizing error, high and low")
    f, predicted, lags = load("osc_tuning_known.csv")
    predicted[0][0.35] = 6.000 * 1.02
    predicted[2][0.85] = 6.225 * 0.95
    assert osc.figures(f, lags, predicted, TT_WINDOW)["sizing_err_pct"] == pytest.approx(5.0, rel=1e-6)
    predicted[0][0.35] = 6.000 * 0.95
    predicted[2][0.85] = 6.225 * 1.02
    assert osc.figures(f, lags, predicted, TT_WINDOW)["sizing_err_pct"] == pytest.approx(5.0, rel=1e-6)


def test_one_backward_point_clears_direction():
    print("one backward start, first or last, clears direction")
    f, predicted, lags = load("osc_tuning_known.csv")
    assert osc.figures(f, [270.0] + lags[1:], predicted, TT_WINDOW)["direction"] == 0
    assert osc.figures(f, lags[:-1] + [270.0], predicted, TT_WINDOW)["direction"] == 0
    assert osc.figures(f, [], predicted, TT_WINDOW)["direction"] == 0
    assert osc.forward(90.0) and not osc.forward(270.0) and not osc.forward(float("nan"))


def test_missing_point_fails():
    print("a band without its 0.85 V point must fail")
    f, predicted, lags = load("osc_tuning_missing.csv")
    with pytest.raises((ValueError, KeyError)):
        osc.figures(f, lags, predicted, TT_WINDOW)


def test_ring_power_known():
    print("ring power: 10 and 12 mA at 0.35 and 0.85 V read 11 mA at 0.6 V, 13.2 mW at 1.2 V")
    assert osc.ring_power_mw({0.35: 10.0, 0.85: 12.0}, 1.2) == pytest.approx(13.2)
    assert osc.ring_power_mw({0.85: 12.0, 0.35: 10.0}, 1.2) == pytest.approx(13.2)
    assert osc.ring_power_mw({0.35: 10.0, 0.6: 11.5, 0.85: 12.0}, 1.2) == pytest.approx(13.8)
    assert osc.ring_power_mw({0.35: 10.0, 0.85: 12.0}, 1.14, vctrl=0.85) == pytest.approx(13.68)


def test_ring_power_missing_or_garbled_fails():
    print("no run either side of 0.6 V, no run, a negative or missing current each fail")
    for bad in ({0.85: 12.0}, {0.30: 9.0, 0.35: 10.0}, {}, {0.35: -10.0, 0.85: 12.0},
                {0.35: float("nan"), 0.85: 12.0}):
        with pytest.raises(ValueError):
            osc.ring_power_mw(bad, 1.2)
    with pytest.raises(ValueError):
        osc.ring_power_mw({0.35: 10.0, 0.85: 12.0}, 0.0)


def test_operating_point_options_in_the_netlist():
    print("the bench's own decks find the operating point by source stepping, ahead of the control block")
    import spice
    text = osc.deck(spice.limits_corner("tt"), 8, osc.ci_vctrls(spice.limits_corner("tt")), extra=osc.OP_OPTIONS)
    assert text.count(osc.OP_OPTIONS) == 1
    assert text.index(osc.OP_OPTIONS) < text.index(".control")
    assert osc.OP_OPTIONS not in osc.deck(spice.limits_corner("tt"), 8, osc.ci_vctrls(spice.limits_corner("tt")))


def test_early_end_stops_by_time_points():
    print("an early end pauses and ends each transient by time points, two stops a control voltage")
    import spice
    corner = spice.limits_corner("tt")
    text = osc.deck(corner, 8, osc.ci_vctrls(spice.limits_corner("tt")), 2.8, 3, step_ps=4.0, end_early=True)
    assert text.count("stop after") == 2 * len(osc.ci_vctrls(spice.limits_corner("tt")))
    assert text.count("resume") == len(osc.ci_vctrls(spice.limits_corner("tt")))
    assert "stop after 862\n" in text
    assert "stop when" not in text
    assert "stop" not in osc.deck(corner, 8, osc.ci_vctrls(spice.limits_corner("tt")), 2.8, 3, step_ps=4.0)


def test_figures_read_the_corners_own_window():
    print("a 1.14 V window: range at 0.3325 and 0.8075 V, the 0.35 and 0.85 V points left out")
    f = {0: {0.3325: 5.990, 0.35: 6.000, 0.85: 6.100, 0.8075: 6.090},
         1: {0.3325: 6.040, 0.35: 6.050, 0.85: 6.150, 0.8075: 6.140}}
    predicted = {b: dict(pts) for b, pts in f.items()}
    out = osc.figures(f, [90.0] * 8, predicted, osc.window(spice.limits_corner("ss")))
    assert out["f_low_ghz"] == pytest.approx(5.990)
    assert out["f_high_ghz"] == pytest.approx(6.140)
    assert out["overlap_min_pct"] == pytest.approx(50.0)


def test_ci_and_sweep_points_follow_the_supply():
    print("CI points at each corner's vref_lo and vref_hi, the sweep's seven points with them inside")
    for name, edges in (("ss", (0.3325, 0.8075)), ("tt", (0.35, 0.85)), ("ff", (0.3675, 0.8925))):
        corner = spice.limits_corner(name)
        assert osc.ci_vctrls(corner) == pytest.approx(list(edges), abs=1e-3)
        sweep = osc.sweep_vctrls(corner)
        assert len(sweep) == 7 and sweep == sorted(sweep) and sweep[1] == osc.ci_vctrls(corner)[0]
