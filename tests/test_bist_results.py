"""Logic bench results file"""
from pathlib import Path

import pytest

from benches import bist

CASES = Path(__file__).resolve().parent / "cases" / "bist"
EXPECTED = ["reset_leaves_no_unknown_output", "lock_from_reset", "calibration_cannot_succeed"]
RECORDED = {"reset_unknown_bits": 0, "calibration_fail_flagged": 1, "lock_time_us_195": 8.9}


def test_test_names_are_found_with_and_without_parameters():
    assert bist.expected_tests(CASES / "logic_tests.py") == EXPECTED


def test_passing_results_give_no_failures():
    outcomes = bist.parse_results(CASES / "results_pass.xml", EXPECTED)
    out = bist.figures(outcomes, RECORDED)
    assert out["failures"] == 0 and out["passed"] == 4
    assert out["calibration_fail_flagged"] == 1 and out["reset_unknown_bits"] == 0
    assert out["lock_time_us_195"] == 8.9


def test_failure_and_error_both_count_and_clear_the_calibration_flag():
    outcomes = bist.parse_results(CASES / "results_fail.xml", EXPECTED)
    out = bist.figures(outcomes, RECORDED)
    assert out["failures"] == 2 and out["passed"] == 2
    assert out["calibration_fail_flagged"] == 0


def test_unknown_bits_are_reported_as_counted():
    outcomes = bist.parse_results(CASES / "results_pass.xml", EXPECTED)
    assert bist.figures(outcomes, dict(RECORDED, reset_unknown_bits=3))["reset_unknown_bits"] == 3


@pytest.mark.parametrize("name", ["results_truncated.xml", "no_such_file.xml"])
def test_truncated_or_missing_results_fail(name):
    with pytest.raises(bist.BenchError):
        bist.parse_results(CASES / name, EXPECTED)


def test_a_test_that_did_not_run_fails():
    with pytest.raises(bist.BenchError, match="did not run"):
        bist.parse_results(CASES / "results_pass.xml", EXPECTED + ["monitor_reads_spacing"])


def test_a_skipped_test_fails():
    with pytest.raises(bist.BenchError, match="skipped"):
        bist.parse_results(CASES / "results_skipped.xml", EXPECTED)


def test_missing_reset_figure_fails():
    outcomes = bist.parse_results(CASES / "results_pass.xml", EXPECTED)
    with pytest.raises(bist.BenchError):
        bist.figures(outcomes, {"calibration_fail_flagged": 1})
