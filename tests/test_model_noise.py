"""Jitter by source"""
import math

import numpy as np
import pytest

from model import noise
from model.report import typical

F_OUT = 6.4e9


def test_white_phase_noise_integrates_to_its_closed_form():
    # L = -100 dBc/Hz flat: sigma_phi^2 = 2 L (f2 - f1)
    f_hz = noise.offsets()
    s_phi = noise.dbc_to_rad2(np.full_like(f_hz, -100.0))
    expected_s = math.sqrt(2e-10 * (100e6 - 10e3)) / (2 * math.pi * F_OUT)
    jitter = noise.rms_jitter_s(f_hz, s_phi, F_OUT)
    print(f"white -100 dBc/Hz at 6.4 GHz: {jitter * 1e12:.4f} ps (closed form {expected_s * 1e12:.4f})")
    assert jitter == pytest.approx(expected_s, rel=1e-6)
    assert expected_s * 1e12 == pytest.approx(3.5166, abs=1e-3)


def test_falling_phase_noise_integrates_to_its_closed_form():
    # L = -100 dBc/Hz at 1 MHz, -20 dB a decade: sigma_phi^2 = 2e-10 (1 MHz)^2 (1/f1 - 1/f2)
    f_hz = noise.offsets()
    s_phi = noise.dbc_to_rad2(-100.0 - 20 * np.log10(f_hz / 1e6))
    expected_s = math.sqrt(2e-10 * 1e12 * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * F_OUT)
    assert noise.rms_jitter_s(f_hz, s_phi, F_OUT) == pytest.approx(expected_s, rel=1e-3)


def test_table_is_interpolated_and_extended_in_log_log():
    table = [(1e4, 1e-20), (1e6, 1e-22)]
    values = noise.log_interpolate(table, np.array([1e3, 1e5, 1e7]))
    assert values == pytest.approx([1e-19, 1e-21, 1e-23], rel=1e-9)


def test_in_band_sources_reach_the_output_times_n():
    params = typical()
    band, vctrl, fref = 7, 0.6, 200e6
    spectra = noise.output_phase_noise(params, band, vctrl, fref, np.array([1e3]))
    s_ref = noise.dbc_to_rad2(params.ref_pn_dbchz)
    s_icp = noise.log_interpolate(params.icp_noise_a2hz, np.array([1e3]))[0]
    assert spectra["ref"][0] == pytest.approx(params.n ** 2 * s_ref, rel=0.02)
    assert spectra["pump"][0] == pytest.approx((2 * math.pi * params.n / params.icp) ** 2 * s_icp, rel=0.02)


def test_ring_noise_is_high_passed():
    params = typical()
    f_hz = np.array([1e4, 100e6])
    spectra = noise.output_phase_noise(params, 7, 0.6, 200e6, f_hz)
    free = noise.dbc_to_rad2(noise.log_interpolate(params.vco_pn_dbchz, f_hz, in_db=True))
    assert spectra["ring"][1] == pytest.approx(free[1], rel=0.02)
    assert spectra["ring"][0] < 1e-3 * free[0]


def test_filter_resistor_noise_scales_with_temperature():
    hot, cold = typical(), typical()
    hot.temp_c, cold.temp_c = 125.0, -40.0
    f_hz = np.array([3e6])
    ratio = (noise.output_phase_noise(hot, 7, 0.6, 200e6, f_hz)["r1"]
             / noise.output_phase_noise(cold, 7, 0.6, 200e6, f_hz)["r1"])
    assert ratio[0] == pytest.approx(398.15 / 233.15, rel=1e-9)


def test_sources_add_in_power():
    figures = noise.jitter_at(typical(), 7, 0.6, 200e6)
    parts = math.sqrt(sum(figures[f"jitter_{name}_ps"] ** 2 for name in noise.SOURCES))
    assert figures["jitter_ps"] == pytest.approx(parts, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_point_is_found_in_either_order(reverse):
    params = typical()
    points = [(7, 0.40, 200e6), (7, 0.84, 200e6)]
    each = [noise.jitter_at(params, *point)["jitter_ps"] for point in points]
    assert abs(each[0] - each[1]) > 0.01
    figures = noise.jitter(params, points[::-1] if reverse else points)
    assert figures["jitter_ps"] == pytest.approx(max(each))
    assert figures["jitter_at"] == points[int(np.argmax(each))]


def test_unmeasured_noise_fails():
    params = typical()
    params.vco_pn_dbchz = []
    with pytest.raises(ValueError, match="vco_pn_dbchz"):
        noise.jitter(params)


def test_bias_share_of_the_feed_jitter():
    from model.report import report
    params = typical()
    print("the whole varactor feed's noise as the bias block's, then a hundredth of it")
    whole = report(params, bias_noise=params.vctrl_noise_v2hz)
    assert whole["jitter_bias_ps"] == pytest.approx(whole["jitter_vctrl_ps"], rel=1e-9)
    tenth = report(params, bias_noise=[(f, n / 100) for f, n in params.vctrl_noise_v2hz])
    assert tenth["jitter_bias_ps"] == pytest.approx(whole["jitter_vctrl_ps"] / 10, rel=1e-6)
    assert "jitter_bias_ps" not in report(params)
