"""The bias bench's measurements on responses of known answer."""
import math

import numpy as np
import pytest

from benches import bias


def two_pole(freq, gain, f1, f2):
    s = 1j * freq
    return gain / ((1 + s / f1) * (1 + s / f2))


def test_margin_of_two_poles():
    print("two poles: gain 100 at 1 MHz and 1 GHz")
    freq = np.logspace(3, 11, 801)
    pm, f_c, g0 = bias.loop_margin(freq, two_pole(freq, 100, 1e6, 1e9))
    w = np.logspace(6, 10, 200001)
    mag = np.abs(two_pole(w, 100, 1e6, 1e9))
    f_ref = w[np.argmin(abs(mag - 1))]
    pm_ref = 180 - math.degrees(math.atan(f_ref / 1e6) + math.atan(f_ref / 1e9))
    assert f_c == pytest.approx(f_ref, rel=0.01)
    assert pm == pytest.approx(pm_ref, abs=0.5)
    assert g0 == pytest.approx(100, rel=1e-3)
    assert 80 < pm < 90


def test_margin_refuses_a_positive_loop():
    print("a loop of the wrong sign must fail")
    freq = np.logspace(3, 11, 801)
    with pytest.raises(ValueError, match="negative-feedback"):
        bias.loop_margin(freq, -two_pole(freq, 100, 1e6, 1e9))


def test_margin_refuses_garbled_input():
    print("no crossing, NaN and short vectors must fail")
    freq = np.logspace(3, 6, 100)
    with pytest.raises(ValueError):
        bias.loop_margin(freq, two_pole(freq, 100, 1e6, 1e9))
    gain = two_pole(np.logspace(3, 11, 801), 100, 1e6, 1e9)
    gain[5] = np.nan
    with pytest.raises(ValueError):
        bias.loop_margin(np.logspace(3, 11, 801), gain)
    with pytest.raises(ValueError):
        bias.loop_margin(freq[:3], gain[:2])


def test_band_peak():
    print("a resonance at 30 MHz inside the band and a larger one outside")
    freq = np.logspace(3, 10, 701)
    mag = 40 + 60 * np.exp(-np.log(freq / 30e6) ** 2 / 0.01) + 1e3 * np.exp(-np.log(freq / 1e9) ** 2 / 0.01)
    peak, f_peak = bias.band_peak(freq, mag, 1e3, 50e6)
    assert peak == pytest.approx(100, rel=0.01)
    assert f_peak == pytest.approx(30e6, rel=0.05)


def test_band_peak_needs_the_band():
    print("a sweep that stops at 10 MHz must fail")
    freq = np.logspace(3, 7, 100)
    with pytest.raises(ValueError, match="cover"):
        bias.band_peak(freq, np.ones_like(freq), 1e3, 50e6)


def test_step_response():
    print("a 6 mV dip 200 ps after the step, then 2 mV above")
    t = np.arange(0, 40e-9, 5e-12)
    v = np.full_like(t, 1.0)
    after = t >= 10e-9
    x = t[after] - 10e-9
    v[after] = 1.0 - 6e-3 * np.sin(np.pi * x / 400e-12) * (x < 400e-12) + 2e-3 * np.sin(np.pi * (x - 400e-12) / 400e-12) * ((x >= 400e-12) & (x < 800e-12))
    dip, t_dip, rise = bias.step_response(t, v, 10e-9)
    assert dip == pytest.approx(6e-3, rel=0.01)
    assert t_dip == pytest.approx(200e-12, abs=10e-12)
    assert rise == pytest.approx(2e-3, rel=0.01)


def test_step_response_refuses_garbled_input():
    print("a run that ends before the step and a NaN must fail")
    t = np.linspace(0, 5e-9, 100)
    with pytest.raises(ValueError):
        bias.step_response(t, np.ones_like(t), 10e-9)
    v = np.ones(200)
    v[50] = np.nan
    with pytest.raises(ValueError):
        bias.step_response(np.linspace(0, 20e-9, 200), v, 10e-9)


def test_broken_copy():
    print("the loop is broken at xf2's gate exactly once, and a netlist without xf2 fails")
    text = bias.broken_copy(bias.bias_subckt())
    assert ".subckt bias_open" in text
    assert "xf2load brk_d fx" in text and "lbrk fx brk_g" in text
    with pytest.raises(bias.spice.SimError):
        bias.broken_copy(".subckt bias a b\nr1 a b 1\n.ends bias")
