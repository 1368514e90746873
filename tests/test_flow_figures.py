import json
import shutil
import sys
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

from flow_figures import ReportError, figures, read_corners, read_route_drc  # noqa: E402

CLEAN = ROOT / "tests" / "fixtures" / "flow" / "clean"
METAL_SPACING = ROOT / "tests" / "fixtures" / "flow" / "met3_spacing"
CASES = ROOT / "tests" / "cases" / "flow"


def flow_folders(tmp_path, corners=None, drc_lines=None, route_metrics=None):
    """Reports and logs folders of the clean run, with one file replaced."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(corners or CLEAN / "7_corners.rpt", reports / "7_corners.rpt")
    shutil.copy(CLEAN / "5_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CLEAN / "5_2_route.json", logs / "5_2_route.json")
    shutil.copy(CLEAN / "6_report.json", logs / "6_report.json")
    if drc_lines is not None:
        (reports / "5_route_drc.rpt").write_text("".join(line + "\n" for line in drc_lines))
    if route_metrics is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route_metrics))
    return reports, logs


# the clean run of the flow: setup worst at slow, hold worst at fast
def test_clean_run(tmp_path):
    result = figures(*flow_folders(tmp_path))
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(2.3188)
    assert result["hold_slack_ns"] == pytest.approx(0.1129)
    assert result["cells"] == 321
    assert result["cell_area_um2"] == pytest.approx(2428.58)


def test_worst_taken_in_the_other_order(tmp_path):
    result = figures(*flow_folders(tmp_path, corners=CASES / "fast_setup_slow_hold.rpt"))
    assert result["setup_slack_ns"] == pytest.approx(1.25)
    assert result["hold_slack_ns"] == pytest.approx(0.04)
    assert result["violations"] == 2


def test_negative_slack_is_kept():
    slacks, _ = read_corners(CASES / "negative_hold.rpt")
    assert slacks[("fast", "hold_slack_ns")] == pytest.approx(-0.25)


# a route report of 25 met3 spacing errors, from a run with pins two tracks apart
def test_drc_violations_are_counted(tmp_path):
    drc_lines = (METAL_SPACING / "5_route_drc.rpt").read_text().splitlines()
    metrics = {"detailedroute__route__drc_errors": 25}
    reports, logs = flow_folders(tmp_path, drc_lines=drc_lines, route_metrics=metrics)
    assert read_route_drc(reports / "5_route_drc.rpt", logs / "5_2_route.json") == 25
    assert figures(reports, logs)["violations"] == 25


# reports that must fail
@pytest.mark.parametrize("case", ["no_fast.rpt", "unconstrained.rpt", "no_antenna.rpt",
                                  "stray_error.rpt", "no_paths.rpt"])
def test_bad_corner_report_fails(case):
    with pytest.raises(ReportError):
        read_corners(CASES / case)


def test_missing_reports_fail(tmp_path):
    reports, logs = flow_folders(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(ReportError):
        figures(reports, logs)
    with pytest.raises(ReportError):
        read_corners(tmp_path / "absent.rpt")


def test_drc_count_must_agree(tmp_path):
    reports, logs = flow_folders(tmp_path, drc_lines=["violation type: Short"],
                                 route_metrics={"detailedroute__route__drc_errors": 0})
    with pytest.raises(ReportError):
        figures(reports, logs)


def test_garbled_metrics_fail(tmp_path):
    reports, logs = flow_folders(tmp_path)
    (logs / "6_report.json").write_text('{"finish__design__instance__count__stdcell": 3')
    with pytest.raises(ReportError):
        figures(reports, logs)
    (tmp_path / "second").mkdir()
    reports, logs = flow_folders(tmp_path / "second", route_metrics={})
    with pytest.raises(ReportError):
        figures(reports, logs)
