import sys
import pathlib

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import snm  # noqa: E402

TOP = 1.8


def step_curve(at):
    """A near-ideal inverter: output TOP below the input level at, 0 above it."""
    inputs = np.arange(0, TOP + 1e-9, 1e-3)
    outputs = TOP / (1 + np.exp(np.clip((inputs - at) / 1e-3, -50, 50)))
    return list(zip(inputs, outputs))


def write_curve(path, points):
    lines = [" v-sweep           v(x1.q)"] + [f" {x:.10e}  {y:.10e}" for x, y in points]
    path.write_text("\n".join(lines) + "\n")


def test_ideal_steps_give_known_lobes():
    # stored '0' lobe: Schmitt up trip 0.9 and inverter trip 0.9 give 0.9 V;
    # stored '1' lobe: Schmitt down trip 1.2 and inverter 0.9 give 0.6 V
    zero, one = snm.lobes(step_curve(0.9), step_curve(1.2), step_curve(0.9))
    assert zero == pytest.approx(0.9, abs=0.01)
    assert one == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("up, down, smaller", [(0.5, 0.6, 0.5), (0.9, 1.5, 0.3)])
def test_smaller_lobe_is_printed_in_either_order(tmp_path, capsys, up, down, smaller):
    write_curve(tmp_path / "snm_schmitt_up.txt", step_curve(up))
    write_curve(tmp_path / "snm_schmitt_down.txt", step_curve(down))
    write_curve(tmp_path / "snm_inverter.txt", step_curve(0.9))
    assert snm.main(str(tmp_path)) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["rsnm_mv"]) == pytest.approx(smaller * 1000, abs=10)


def test_garbled_line_fails(tmp_path, capsys):
    for name in ("snm_schmitt_up.txt", "snm_schmitt_down.txt", "snm_inverter.txt"):
        write_curve(tmp_path / name, step_curve(0.9))
    with open(tmp_path / "snm_inverter.txt", "a") as handle:
        handle.write(" 1.0000e+00  nan-ish\n")
    assert snm.main(str(tmp_path)) != 0
    assert capsys.readouterr().out == ""


def test_missing_curve_fails(tmp_path, capsys):
    write_curve(tmp_path / "snm_schmitt_up.txt", step_curve(0.9))
    assert snm.main(str(tmp_path)) != 0


def test_falling_ramp_reads_like_a_sweep(tmp_path, capsys):
    # the falling branch comes from a transient: q_sweep runs downwards and repeats its first level
    write_curve(tmp_path / "snm_schmitt_up.txt", step_curve(0.9))
    ramp = [(TOP, 0.0)] * 3 + step_curve(0.6)[::-1]
    lines = [" q_sweep         v(x1.qb)"] + [f" {x:.10e}  {y:.10e}" for x, y in ramp]
    (tmp_path / "snm_schmitt_down.txt").write_text("\n".join(lines) + "\n")
    write_curve(tmp_path / "snm_inverter.txt", step_curve(0.9))
    assert snm.main(str(tmp_path)) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # stored '1' lobe: inverter trip 0.9 over a falling trip of 0.6 leaves 0.9 V, so the '0' lobe binds
    assert float(figures["rsnm1_mv"]) == pytest.approx(900, abs=10)
    assert float(figures["rsnm_mv"]) == pytest.approx(900, abs=10)


def test_unknown_sweep_name_fails(tmp_path):
    path = tmp_path / "curve.txt"
    lines = [" time            v(x1.qb)"] + [f" {x:.10e}  {y:.10e}" for x, y in step_curve(0.9)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(snm.CurveError):
        snm.read_curve(path)
