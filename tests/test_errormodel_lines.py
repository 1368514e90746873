"""The model and draws benches' arguments and printed lines, with and without the transistor read."""

import json
import os
import pathlib
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import errormodel  # noqa: E402
import readcheck  # noqa: E402
import test_model  # noqa: E402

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


# the draws bench: the same script with --no-read

def test_no_read_is_off_unless_asked():
    assert errormodel.arguments([]).no_read is False
    assert errormodel.arguments(["--no-read"]).no_read is True


@pytest.mark.parametrize("arguments", [["--no-reads"], ["--noread"], ["--no"], ["--no-read=yes"], ["no-read"],
                                       ["--no-read", "tt"], ["--read"]])
def test_unknown_or_garbled_arguments_fail(arguments):
    with pytest.raises(SystemExit) as stopped:
        errormodel.arguments(arguments)
    assert stopped.value.code == 2


def test_script_refuses_a_garbled_argument_before_any_run():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "errormodel.py"), "--no-raed"], cwd=ROOT,
                          capture_output=True, text=True, env={"PATH": os.environ["PATH"]})
    assert done.returncode == 2 and "--no-raed" in done.stderr


def test_script_with_no_read_still_needs_signoff():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "errormodel.py"), "--no-read"], cwd=ROOT,
                          capture_output=True, text=True, env={"PATH": os.environ["PATH"]})
    assert done.returncode == 1 and "run this bench through signoff" in done.stderr


class FakeCorner:
    def __init__(self, directory, header, netlist, vdd, ripple):
        self.directory = directory


def bench(monkeypatch, tmp_path, argv, read):
    """The bench's main on the closed-form parameters of test_model, without ngspice."""
    values = test_model.parameters(c_rbl_mean_f=[test_model.C_RBL] * 3, t_sense_ccell_s=[
        (test_model.calibration_slack(4) + test_model.calibration_slack(5)) / 2] * 3)
    for name, value in {"dir": tmp_path, "header": "h.spice", "netlist": "n.spice", "vdd": "1.8", "corner": "tt",
                        "process": "tt", "temp": "25"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    monkeypatch.setattr(errormodel, "DRAWS", 20)
    monkeypatch.setattr(errormodel.blocks, "Corner", FakeCorner)
    monkeypatch.setattr(errormodel.blocks, "parameters", lambda *args: values)
    monkeypatch.setattr(errormodel, "transistor_read", read)
    assert errormodel.main(argv) == 0


def test_draws_bench_prints_the_model_alone(monkeypatch, tmp_path, capsys):
    def no_read(*args):
        raise AssertionError("the draws bench ran the transistor read")

    bench(monkeypatch, tmp_path, ["--no-read"], no_read)
    lines = parsed(line for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert lines["clamp_dies"] == 0 and lines["fault_dies"] == 0 and lines["chosen_code"] == 3
    assert lines["timing_margin_ps"] == pytest.approx(test_model.NOMINAL_SLACK_PS, abs=20)
    assert lines["c_bl_wire_ff"] == pytest.approx(23.6) and lines["c_wl_wire_ff"] == pytest.approx(16.7)
    assert {"ber", "first_fail_code", "bl_margin_min_mv", "timing_margin_pct", "access_model_ns"} <= set(lines)
    assert not [name for name in lines if name.startswith("tran_") or name in ("access_err_pct", "access_tran_ns")]
    summary = json.loads((tmp_path / "summary.json").read_text())
    assert "transistors" not in summary and summary["timing_margin_ps"] == pytest.approx(lines["timing_margin_ps"])


def test_model_bench_adds_the_transistor_lines(monkeypatch, tmp_path, capsys):
    calls = []

    def read(corner, code, vdd):
        calls.append(code)
        return {"errors": 0, "access_ns": 2.0, "bl_margin_mv": 700.0}, 90e-9

    bench(monkeypatch, tmp_path, [], read)
    lines = parsed(line for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert calls == [3]
    assert lines["tran_bl_margin_mv"] == 700 and lines["tran_simulated_ns"] == pytest.approx(90)
    assert "timing_margin_ps" in lines and "clamp_dies" in lines


def test_the_read_takes_the_drawn_array_from_signoff():
    assert "netlist/tulse_array.spice" not in errormodel.CORE
    assert "netlist/tulse_core.spice" in errormodel.CORE


def test_the_configuration_runs_the_same_script_for_both_benches():
    config = tomllib.loads((ROOT / "signoff" / "tulse.toml").read_text())
    benches = {entry["name"]: entry for entry in config["bench"]}
    assert benches["draws"]["command"] == benches["model"]["command"] + " --no-read"
    assert benches["draws"]["cell"] == benches["model"]["cell"]
    assert "tulse_array" in benches["model"]["cell"]
    rows = {entry["name"]: entry["figure"] for entry in config["spec"]}
    assert rows["cal_clamp_model"] == "draws.clamp_dies"
    limits = tomllib.loads((ROOT / "signoff" / "tulse.limits.toml").read_text())
    locked = {entry["name"]: entry["figure"] for entry in limits["spec"]}
    assert locked["model_access"] == "model.access_err_pct" and locked["bl_margin_model"] == "model.bl_margin_min_mv"
