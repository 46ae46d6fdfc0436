"""The logic flow's report reading (flow/logic_flow.py), on short text cases"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import logic_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
FlowError = logic_flow.FlowError


# --- slack: the worse corner of each check, in either order, with its sign ---

def test_slow_corner_first_gives_the_worse_of_each_check():
    out = logic_flow.read_slacks(CASES / "sta_slow_first.rpt")
    # setup: slow 2.1004 against fast 5.3120; hold: slow 0.2542 against fast 0.0540
    assert out["setup_slack_ns"] == pytest.approx(2.1004, abs=1e-6) and out["setup_corner"] == "slow"
    assert out["hold_slack_ns"] == pytest.approx(0.0540, abs=1e-6) and out["hold_corner"] == "fast"


def test_fast_corner_first_gives_the_worse_of_each_check_and_keeps_a_negative_sign():
    out = logic_flow.read_slacks(CASES / "sta_fast_first.rpt")
    # setup: fast -0.3170 against slow 1.4500; hold: fast 0.1200 against slow 0.0310
    assert out["setup_slack_ns"] == pytest.approx(-0.3170, abs=1e-6) and out["setup_corner"] == "fast"
    assert out["hold_slack_ns"] == pytest.approx(0.0310, abs=1e-6) and out["hold_corner"] == "slow"


@pytest.mark.parametrize("name", ["sta_missing.rpt", "sta_garbled.rpt", "sta_unconstrained.rpt",
                                  "sta_twice.rpt", "no_such_report.rpt"])
def test_missing_garbled_or_unconstrained_slack_raises(name):
    with pytest.raises(FlowError):
        logic_flow.read_slacks(CASES / name)


# --- route: the router's report and log, antenna nets after the last repair ---

def test_router_report_entries_are_counted():
    assert logic_flow.read_route_drc(CASES / "route_drc_three.rpt") == 3


def test_empty_router_report_is_clean():
    assert logic_flow.read_route_drc(CASES / "route_drc_clean.rpt") == 0


@pytest.mark.parametrize("name", ["route_drc_garbled.rpt", "no_such_report.rpt"])
def test_garbled_or_missing_router_report_raises(name):
    with pytest.raises(FlowError):
        logic_flow.read_route_drc(CASES / name)


def test_clean_route_log_gives_no_violation_and_no_antenna():
    assert logic_flow.read_route_log(CASES / "route_clean.log") == 0
    assert logic_flow.read_antennas(CASES / "route_clean.log") == 0


def test_route_log_gives_the_counts_after_the_last_repair():
    assert logic_flow.read_route_log(CASES / "route_antenna.log") == 3
    assert logic_flow.read_antennas(CASES / "route_antenna.log") == 1


def test_unfinished_route_log_raises():
    with pytest.raises(FlowError):
        logic_flow.read_route_log(CASES / "route_unfinished.log")
    with pytest.raises(FlowError):
        logic_flow.read_antennas(CASES / "route_unfinished.log")


# --- the kit's DRC report ---

def test_drc_markers_are_counted_by_rule():
    assert logic_flow.read_lyrdb(CASES / "drc_density.lyrdb") == {"AFil.g": 1, "M1.j": 1, "M2.j": 1}


def test_drc_report_without_markers_is_clean():
    assert logic_flow.read_lyrdb(CASES / "drc_clean.lyrdb") == {}


@pytest.mark.parametrize("name", ["drc_truncated.lyrdb", "no_such_report.lyrdb", "power.rpt"])
def test_truncated_missing_or_foreign_drc_report_raises(name):
    with pytest.raises(FlowError):
        logic_flow.read_lyrdb(CASES / name)


def _drc_folder(tmp_path, parts):
    for name, text in parts.items():
        (tmp_path / f"pll_logic_filled_pll_logic_{name}.log").write_text(text)
    log = tmp_path / "drc.log"
    log.write_text("INFO | Total DRC Run time: 12.0 seconds\n")
    return log


def test_drc_run_with_every_part_finished_passes(tmp_path):
    done = "KLayout DRC run for tables 'x' completed in 1.5 seconds\n"
    log = _drc_folder(tmp_path, {"activ": done, "density": done, "sg13g2_maximal": done})
    logic_flow.check_drc_run(tmp_path, log)


@pytest.mark.parametrize("parts", [{"activ": "done", "density": "done"},
                                   {"activ": "done", "density": "started", "sg13g2_maximal": "done"}])
def test_drc_run_with_a_part_missing_or_unfinished_raises(tmp_path, parts):
    texts = {name: ("completed in 1.5 seconds" if text == "done" else "Starting") for name, text in parts.items()}
    with pytest.raises(FlowError):
        logic_flow.check_drc_run(tmp_path, _drc_folder(tmp_path, texts))


# --- power ---

def test_power_total_is_read_in_milliwatts():
    assert logic_flow.read_power(CASES / "power.rpt") == pytest.approx(2.228864, abs=1e-6)


@pytest.mark.parametrize("name", ["power_no_total.rpt", "power_nan.rpt", "no_such_report.rpt"])
def test_missing_or_garbled_power_raises(name):
    with pytest.raises(FlowError):
        logic_flow.read_power(CASES / name)
