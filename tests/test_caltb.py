import sys
import pathlib
import xml.etree.ElementTree as ElementTree

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "caltb"))

from run_caltb import CAL_CASES, BenchError, read_reset_record, read_results  # noqa: E402

FIXTURES = ROOT / "tests" / "fixtures" / "caltb"
CASES = ROOT / "tests" / "cases" / "caltb"


# results of real runs: the clean RTL, and the RTL with one code of back-off
def test_clean_run_has_no_miss():
    assert read_results(FIXTURES / "calibration_pass.xml", CAL_CASES) == []


def test_backoff_run_lists_its_misses():
    misses = read_results(FIXTURES / "calibration_backoff_one.xml", CAL_CASES)
    assert misses == [f"normal_calibration/first_failing_code={code}" for code in range(2, 8)] + [
        "recalibration_keeps_data", "request_held_past_ready", "request_high_through_reset"]


def test_skipped_and_errored_cases_are_misses():
    expected = ["code_zero_fails", "stale_q", "no_code_fails"]
    assert read_results(CASES / "skipped_and_error.xml", expected) == ["code_zero_fails", "stale_q"]


# a run that can't be read gives no figure
def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "absent.xml", CAL_CASES)


def test_truncated_file_fails():
    with pytest.raises(BenchError):
        read_results(CASES / "truncated.xml", ["code_zero_fails"])


def test_case_that_did_not_run_fails():
    with pytest.raises(BenchError, match="did not run"):
        read_results(CASES / "missing_case.xml", CAL_CASES)


def test_unknown_case_fails():
    with pytest.raises(BenchError, match="does not know"):
        read_results(CASES / "missing_case.xml", ["code_zero_fails"])


# reset record
def test_reset_record_counts_unknown_outputs():
    assert read_reset_record(CASES / "reset_two_unknown.json", ["outputs_known_after_reset"]) == 2
    assert read_reset_record(CASES / "reset_known.json", []) == 0


def test_reset_record_must_agree_with_the_test():
    with pytest.raises(BenchError):
        read_reset_record(CASES / "reset_known.json", ["outputs_known_after_reset"])
    with pytest.raises(BenchError):
        read_reset_record(CASES / "reset_two_unknown.json", [])


def test_reset_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        read_reset_record(tmp_path / "absent.json", [])
    with pytest.raises(BenchError):
        read_reset_record(CASES / "reset_no_list.json", [])
    with pytest.raises(BenchError):
        read_reset_record(CASES / "truncated.xml", [])


# the recorded results name files relative to their own tree, never a machine's folders
@pytest.mark.parametrize("name", ["calibration_pass.xml", "calibration_backoff_one.xml"])
def test_recorded_results_carry_no_absolute_path(name):
    files = [case.get("file") for case in ElementTree.parse(FIXTURES / name).iter("testcase")]
    assert files and all(path and not path.startswith("/") for path in files)
