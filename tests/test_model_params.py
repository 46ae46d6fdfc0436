"""Loop parameters file"""
from pathlib import Path

import pytest

from model.params import LoopParams
from model.report import typical

CASES = Path(__file__).parent / "cases"


def test_json_round_trip_keeps_every_field(tmp_path):
    params = typical()
    params.icp_by_band = {3: 300e-6}
    params.c2_curve = [(0.35, 0.7e-12), (0.85, 1.0e-12)]
    path = tmp_path / "loop_params.json"
    params.to_json(path)
    again = LoopParams.from_json(path)
    assert again == params
    assert again.icp_at(3) == 300e-6 and again.icp_at(4) == params.icp
    assert again.c2_at(0.6) == pytest.approx(0.85e-12)


def test_pump_gain_near_lock_scales_the_current(tmp_path):
    print("pump gain near lock: 0.8 of the steady current at 0.35 V, 0.4 at 0.85 V")
    params = typical()
    params.icp_lock_ratio = [(0.35, 0.8), (0.85, 0.4)]
    params.icp_by_band = {3: 300e-6}
    again = LoopParams.from_json(params.to_json(tmp_path / "p.json"))
    assert again.icp_at(4, 0.35) == pytest.approx(0.8 * params.icp)
    assert again.icp_at(4, 0.6) == pytest.approx(0.6 * params.icp)
    assert again.icp_at(3, 0.85) == pytest.approx(0.4 * 300e-6)
    assert again.icp_at(4) == params.icp


def test_missing_field_fails():
    with pytest.raises(ValueError, match="missing \\['c1'\\]"):
        LoopParams.from_json(CASES / "model_params_missing_c1.json")


def test_garbled_tuning_fails():
    with pytest.raises(ValueError, match="tuning"):
        LoopParams.from_json(CASES / "model_params_garbled_tuning.json")


def test_truncated_json_fails(tmp_path):
    text = (CASES / "model_params_missing_c1.json").read_text()
    path = tmp_path / "truncated.json"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError, match="unreadable"):
        LoopParams.from_json(path)


@pytest.mark.parametrize("name, value, match", [
    ("divider_pn_dbchz", float("nan"), "divider_pn_dbchz"),
    ("icp", -360e-6, "icp"),
    ("r1", "12k", "r1"),
    ("vwin", (0.85, 0.35), "vwin"),
    ("icp_noise_a2hz", [(1e6, 1e-23), (1e5, 1e-23)], "rising"),
    ("tuning", {7: [(0.6, 6.4e9), (0.35, 6.3e9)]}, "rising"),
    ("corner", "nokit", "temperature"),
])
def test_garbled_field_fails(name, value, match):
    params = typical()
    setattr(params, name, value)
    with pytest.raises(ValueError, match=match):
        params.validate()


def test_defaults_leave_the_noise_unmeasured():
    with pytest.raises(ValueError, match="icp_noise_a2hz"):
        LoopParams().validate()
    LoopParams().validate(noise=False)


def test_report_gives_every_figure():
    from model.report import report
    figures = report(typical())
    print(", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "jitter_ring_ps", "lock_time_us"):
        assert 0 < figures[name] < 1e3
    assert figures["bw_min_mhz"] < figures["bw_max_mhz"]


def test_a_band_read_at_vmid_alone_is_flat():
    print("a band the search alone reads carries its vmid point only")
    params = typical()
    params.tuning[2] = [(0.6, 6.05e9)]
    params.validate()
    assert params.f_osc(2, 0.35) == params.f_osc(2, 0.85) == 6.05e9
    assert params.kvco(2, 0.6) == 0


def test_a_band_without_points_fails():
    params = typical()
    params.tuning[2] = []
    with pytest.raises(ValueError, match="band 2"):
        params.validate()
