"""The model bench's printed lines when its transistor read reads and when it does not."""

import sys
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import errormodel  # noqa: E402
import readcheck  # noqa: E402

MODEL = {"bl_margin_min_mv": 620.0, "clamp_dies": 0}


def parsed(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_access_error_is_taken_against_the_transistor_read():
    # 2.2 ns from the model against 2.0 ns on the transistors is 10 %, whichever is larger
    assert errormodel.access_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert errormodel.access_error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert errormodel.access_error_pct(2.0, 2.2) == pytest.approx(100 * 0.2 / 2.2)


def test_a_read_prints_the_transistor_lines():
    tran = {"errors": 0, "access_ns": 2.0, "bl_margin_mv": 700.0}
    lines = parsed(errormodel.figure_lines({**MODEL, **errormodel.transistor_figures(tran, 2.2)}))
    assert lines["access_err_pct"] == pytest.approx(10.0)
    assert lines["access_tran_ns"] == pytest.approx(2.0)
    assert lines["tran_bl_margin_mv"] == pytest.approx(700.0)
    assert lines["clamp_dies"] == 0


def test_a_read_that_moved_no_output_prints_the_model_alone():
    tran = {"failed": "transistor read: no output changed in any read"}
    assert errormodel.transistor_figures(tran, 1.8) == {}
    lines = parsed(errormodel.figure_lines({"bl_margin_min_mv": 476.0, "clamp_dies": 1000,
                                            **errormodel.transistor_figures(tran, 1.8)}))
    assert lines["clamp_dies"] == 1000
    assert "access_err_pct" not in lines and "access_tran_ns" not in lines and "tran_errors" not in lines


def test_no_access_is_a_check_error_for_the_other_benches():
    assert issubclass(readcheck.NoAccess, readcheck.CheckError)
