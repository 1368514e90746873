import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cross  # noqa: E402


def case(**changes):
    result = {"fault": 0, "clamp": 0, "errors": 0, "margin": 600.0}
    result.update(changes)
    return result


def test_clean_case_passes():
    assert cross.passes(case())


@pytest.mark.parametrize("changes", [{"clamp": 1}, {"fault": 1}, {"errors": 1}, {"margin": 149.9}])
def test_each_failure_fails(changes):
    assert not cross.passes(case(**changes))


def test_margin_at_the_limit_passes():
    assert cross.passes(case(margin=150.0))


def test_clamp_fails_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(cross, "calibrate", lambda *args: {"cal_code": 5, "cal_fault": 0, "cal_clamp": 1})
    monkeypatch.setattr(cross, "read_back", lambda *args: {"errors": 0, "bl_margin_mv": 700.0})
    result = cross.run_case("signoff/tulse.toml", "ff", "cold", tmp_path)
    assert result["pass"] is False
    assert "CLAMP" in cross.table([result])


def test_missing_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cross, "calibrate", lambda *args: {"cal_code": 3, "cal_fault": 0})
    monkeypatch.setattr(cross, "read_back", lambda *args: {"errors": 0, "bl_margin_mv": 700.0})
    result = cross.run_case("signoff/tulse.toml", "tt", "hot", tmp_path)
    assert result["pass"] is False and "error" in result
