import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from model import blocks, cli, firing  # noqa: E402

VDD = 1.8
SUPPLIES = [1.75, 1.8, 1.85]
I_CELL, I_CAL, I_REP = 170e-6, 110e-6, 110e-6
C_BL, C_RBL = 31e-15, 360e-15
C_BL_WIRE, C_WL_WIRE = 23.6e-15, 16.7e-15
T_GATE, T_DETECT, T_LEAD = 0.2e-9, 0.35e-9, 0.45e-9


def parameters(**changes):
    """Block-run parameters with constant read currents, so every time has a closed form."""
    grid = np.round(np.arange(0, 1.95, 0.01), 4).tolist()
    data = {
        "corner": "test", "vdd": VDD, "ripple_v": 0.1, "supplies_v": SUPPLIES, "bitline_v": grid,
        "cell_current_a": [[I_CELL] * len(grid)] * 3,
        "ccell_current_a": [[I_CAL] * len(grid)] * 3,
        "rcell_current_a": [[I_REP] * len(grid)] * 3,
        "trip_v": [0.9, 0.9, 0.9],
        "cell_sigma_rel": 0.0, "ccell_sigma_rel": 0.0, "rcell_sigma_rel": 0.0, "trip_sigma_v": 0.0,
        "c_bl_f": C_BL, "t_wl_on_s": [0.0] * 3, "t_wl_on_ccell_s": [0.0] * 3,
        "c_bl_wire_f": C_BL_WIRE, "c_wl_wire_f": C_WL_WIRE,
        "t_gate_s": [T_GATE] * 3, "c_rbl_f": [[C_RBL] * 8] * 3, "t_detect_s": [[T_DETECT] * 8] * 3,
        "t_clk_wl_s": [1.1e-9] * 3, "t_lead_s": [T_LEAD] * 3, "t_sae_q_s": [0.26e-9] * 3,
        "t_sense_cell_s": [0.1e-9] * 3, "t_sense_ccell_s": [0.1e-9] * 3,
        "capture_sigma_cell_s": 0.0, "capture_sigma_ccell_s": 0.0,
        "replica_n0": 6, "replica_groups": [1, 2, 4],
    }
    data.update(changes)
    return data


def model(**changes):
    return firing.Model(firing.Parameters(parameters(**changes)))


def steady_sense(code, vdd=VDD):
    """WL to SAE with constant currents: t_gate + C_RBL (VDD - V_det) / (N I_rep) + t_detect - t_lead."""
    return T_GATE + C_RBL * (vdd - 0.9) / ((6 + code) * I_REP) + T_DETECT - T_LEAD


def calibration_slack(code):
    """SAE less the calibration cell's crossing of the trip, at a code."""
    return steady_sense(code) - C_BL * (VDD - 0.9) / I_CAL


# firing equation

def test_sense_time_has_the_closed_form():
    steady = firing._steady(model(), VDD)
    for code in (0, 3, 7):
        sense, v1, v2 = steady.sense_time(code, 6 + code, 0.0, 0.0)
        assert float(sense) == pytest.approx(steady_sense(code), rel=2e-3)
        assert float(v1) == float(v2) == VDD


def test_more_replica_cells_fire_sooner():
    steady = firing._steady(model(), VDD)
    times = [float(steady.sense_time(code, 6 + code, 0.0, 0.0)[0]) for code in range(8)]
    assert all(later < earlier for earlier, later in zip(times, times[1:]))


def test_bitline_falls_at_i_over_c():
    m = model()
    level = m.bitline_at(m.cell, 0.1e-9, 1.0, VDD)
    assert float(level) == pytest.approx(VDD - I_CELL * 0.1e-9 / C_BL, abs=2e-3)
    # a cell twice as strong discharges twice as far
    level = m.bitline_at(m.cell, 0.1e-9, 2.0, VDD)
    assert float(level) == pytest.approx(VDD - 2 * I_CELL * 0.1e-9 / C_BL, abs=2e-3)


def test_margin_is_trip_less_bitline_and_capture_needs_the_setup():
    m = model()
    crossing = C_BL * (VDD - 0.9) / I_CELL
    margin, slack = m.read(m.cell, 0.1e-9, VDD, VDD, 1.0, 0.0)
    assert float(margin) == pytest.approx(0.9 - (VDD - I_CELL * 0.1e-9 / C_BL), abs=2e-3)
    assert float(margin) < 0 and slack < 0
    _, slack = m.read(m.cell, crossing + 0.1e-9 + 5e-12, VDD, VDD, 1.0, 0.0)
    assert slack >= 0
    # below the trip at SAE, but too late for the register
    margin, slack = m.read(m.cell, crossing + 0.1e-9 - 5e-12, VDD, VDD, 1.0, 0.0)
    assert float(margin) > 0 and slack < 0


# constant currents, code 3, steady 1.8 V:
#   WL to SAE = 0.2 + 360f * 0.9 / (9 * 110u) + 0.35 - 0.45 = 0.42727 ns
#   crossing  = 31f * 0.9 / 170u                             = 0.16412 ns
#   slack     = 0.42727 - 0.16412 - 0.1 (t_sense)            = 0.16316 ns, 38.19 % of WL to SAE
NOMINAL_SLACK_PS = 163.155
NOMINAL_SLACK_PCT = 38.185
# a cell of 0.6 crosses at 0.16412 / 0.6 = 0.27353 ns, so its slack is 0.42727 - 0.27353 - 0.1
WEAK_SLACK_PS = 53.743


def test_slack_is_sae_less_crossing_less_setup():
    m = model()
    _, nominal = m.read(m.cell, steady_sense(3), VDD, VDD, 1.0, 0.0)
    assert float(nominal) * 1e12 == pytest.approx(NOMINAL_SLACK_PS, abs=0.5)
    _, weak = m.read(m.cell, steady_sense(3), VDD, VDD, 0.6, 0.0)
    assert float(weak) * 1e12 == pytest.approx(WEAK_SLACK_PS, abs=0.5)
    # a column trip 20 mV higher is crossed 31f * 0.02 / 170u = 3.65 ps sooner
    _, raised = m.read(m.cell, steady_sense(3), VDD, VDD, 1.0, 0.02)
    assert float(raised - nominal) * 1e12 == pytest.approx(3.647, abs=0.05)


def test_calibration_cell_starts_its_discharge_at_its_own_time():
    late = model(t_wl_on_ccell_s=[40e-12] * 3)
    early = model()
    _, slack_late = late.read(late.ccell, steady_sense(3), VDD, VDD, 1.0, 0.0)
    _, slack_early = early.read(early.ccell, steady_sense(3), VDD, VDD, 1.0, 0.0)
    assert float(slack_early - slack_late) * 1e12 == pytest.approx(40, abs=0.1)
    _, cell_late = late.read(late.cell, steady_sense(3), VDD, VDD, 1.0, 0.0)
    assert float(cell_late) * 1e12 == pytest.approx(NOMINAL_SLACK_PS, abs=0.5)
    # 40 ps less discharge leaves the bitline 110u * 40p / 31f = 142 mV higher
    assert float(late.bitline_at(late.ccell, 0.3e-9, 1.0, VDD) - early.bitline_at(early.ccell, 0.3e-9, 1.0, VDD)) == \
        pytest.approx(0.1419, abs=1e-3)


def test_die_access_is_clock_to_wl_sense_and_sae_to_q():
    m = model()
    dies = firing.Dies.nominal(m.p, 2)
    access = m.die_access(dies, np.array([3, 5]), VDD)
    assert access * 1e9 == pytest.approx([1.1 + steady_sense(3) * 1e9 + 0.26, 1.1 + steady_sense(5) * 1e9 + 0.26],
                                         abs=2e-3)


@pytest.mark.parametrize("order", [[3.9e-9, 4.1e-9, 3.95e-9], [4.1e-9, 3.95e-9, 3.9e-9]])
def test_access_over_dies_takes_least_median_and_greatest(order):
    result = firing.Result(np.array([5] * 3), np.array([3] * 3), np.array([0.5] * 3), np.array([0] * 3),
                           np.array([1e-10] * 3), np.array([4e-10] * 3))
    assert "access_over_dies_ns" not in result.summary()
    result.access = np.array(order)
    assert result.summary()["access_over_dies_ns"] == pytest.approx({"min": 3.9, "median": 3.95, "max": 4.1})
    result.access = np.array([3.9e-9, float("nan"), 4e-9])
    with pytest.raises(firing.ModelError, match="access"):
        result.summary()


def test_column_trip_offset_moves_the_margin_with_its_sign():
    m = model()
    base, _ = m.read(m.cell, 0.3e-9, VDD, VDD, 1.0, 0.0)
    raised, _ = m.read(m.cell, 0.3e-9, VDD, VDD, 1.0, 0.02)
    assert float(raised - base) == pytest.approx(0.02, abs=1e-6)


def test_falling_edge_between_crossing_and_sae_costs_the_trip_step():
    m = model(trip_v=[0.87, 0.9, 0.93])
    dies = firing.Dies.nominal(m.p)
    chosen = np.array([3])
    sense = steady_sense(3, 1.85)
    # the window from the replica bitline's crossing to SAE is t_detect long
    inside = np.full((1, 16), sense - T_DETECT / 2 - firing.RIPPLE_EDGE_S / 2)
    after = np.full((1, 16), sense + 1e-9)
    margin_inside, _, _ = m.read_rows(dies, chosen, inside, np.ones((1, 16), bool))
    margin_after, _, _ = m.read_rows(dies, chosen, after, np.ones((1, 16), bool))
    assert float((margin_after - margin_inside).max()) == pytest.approx(0.06, abs=2e-3)
    assert float((margin_after - margin_inside).min()) == pytest.approx(0.06, abs=2e-3)


# calibration rule

def calibrate_with_slack_between(code):
    """A model whose calibration cells just fail at the given code (8: at none)."""
    if code == 0:
        setup = calibration_slack(0) + 20e-12
    elif code == 8:
        setup = calibration_slack(7) - 20e-12
    else:
        setup = (calibration_slack(code) + calibration_slack(code - 1)) / 2
    m = model(t_sense_ccell_s=[setup] * 3, ripple_v=0.1)
    m.ripple = 0.0
    return m


@pytest.mark.parametrize("first, chosen, fault, clamp", [(5, 3, False, False), (2, 0, False, False),
                                                         (0, 0, True, False), (1, 0, False, True),
                                                         (8, 7, False, True)])
def test_calibration_rule(first, chosen, fault, clamp):
    m = calibrate_with_slack_between(first)
    dies = firing.Dies.nominal(m.p)
    found_first, found_chosen = m.calibrate(dies, np.zeros(1))
    result = firing.Result(found_first, found_chosen, np.zeros(1), np.zeros(1, int), np.zeros(1), np.ones(1))
    assert (int(found_first[0]), int(found_chosen[0])) == (first, chosen)
    assert (bool(result.fault[0]), bool(result.clamp[0])) == (fault, clamp)


@pytest.mark.parametrize("column", [0, 15])
def test_one_weak_calibration_cell_fails_the_read_in_any_column(column):
    m = calibrate_with_slack_between(5)
    dies = firing.Dies.nominal(m.p)
    dies.calibration[0, column] = 0.8
    first, chosen = m.calibrate(dies, np.zeros(1))
    assert int(first[0]) < 5


def test_capture_offset_takes_its_time_from_the_slack():
    m = model()
    _, nominal = m.read(m.cell, steady_sense(3), VDD, VDD, 1.0, 0.0)
    _, late = m.read(m.cell, steady_sense(3), VDD, VDD, 1.0, 0.0, 20e-12)
    _, early = m.read(m.cell, steady_sense(3), VDD, VDD, 1.0, 0.0, -20e-12)
    assert float(nominal - late) * 1e12 == pytest.approx(20, abs=0.01)
    assert float(early - nominal) * 1e12 == pytest.approx(20, abs=0.01)


def test_capture_offsets_scale_with_each_kind_of_read():
    p = firing.Parameters(parameters(capture_sigma_cell_s=12e-12, capture_sigma_ccell_s=8e-12))
    dies = firing.Dies.nominal(p)
    dies.capture[0, 3] = 2.0
    assert dies.capture_time(p, "cell")[0, 3] == pytest.approx(24e-12)
    assert dies.capture_time(p, "ccell")[0, 3] == pytest.approx(16e-12)
    assert not dies.capture_time(p, "cell")[0, :3].any()


@pytest.mark.parametrize("column", [0, 15])
def test_one_slow_register_fails_calibration_in_any_column(column):
    # between codes 4 and 5 the calibration slack steps by about 23 ps; 30 ps more capture time in
    # one column moves the first failure down one code
    m = model(t_sense_ccell_s=[(calibration_slack(5) + calibration_slack(4)) / 2] * 3,
              capture_sigma_ccell_s=10e-12, ripple_v=0.1)
    m.ripple = 0.0
    dies = firing.Dies.nominal(m.p)
    assert int(m.calibrate(dies, np.zeros(1))[0][0]) == 5
    dies.capture[0, column] = 3.0
    assert int(m.calibrate(dies, np.zeros(1))[0][0]) == 4


@pytest.mark.parametrize("column", [0, 15])
def test_one_slow_register_sets_the_least_slack_of_its_column(column):
    m = model(capture_sigma_cell_s=10e-12)
    m.ripple = 0.0
    dies = firing.Dies.nominal(m.p)
    dies.capture[0, column] = 2.0
    _, slack, _ = m.read_rows(dies, np.array([3]), np.zeros((1, 16)), np.zeros((1, 16), bool))
    assert float(slack.min()) * 1e12 == pytest.approx(NOMINAL_SLACK_PS - 20, abs=0.5)
    assert set(np.argwhere(slack[0] == slack[0].min())[:, 1]) == {column}


@pytest.mark.parametrize("key, value", [("capture_sigma_cell_s", -1e-12), ("capture_sigma_ccell_s", "10p"),
                                        ("capture_sigma_cell_s", [1e-12, 2e-12])])
def test_garbled_capture_sigma_fails(key, value):
    with pytest.raises(firing.ModelError):
        firing.Parameters(parameters(**{key: value}))


def test_missing_capture_sigma_fails():
    data = parameters()
    del data["capture_sigma_ccell_s"]
    with pytest.raises(firing.ModelError, match="capture_sigma_ccell_s"):
        firing.Parameters(data)


def test_capture_offsets_of_another_shape_fail():
    p = firing.Parameters(parameters())
    with pytest.raises(firing.ModelError, match="capture"):
        firing.Dies(np.ones((1, 16, 16)), np.ones((1, 16)), np.ones((1, p.cells(7))), np.zeros(1),
                    np.zeros((1, 16)), np.zeros((1, 15)))


@pytest.mark.parametrize("row, column", [(0, 0), (15, 15)])
def test_weakest_user_cell_sets_the_least_margin_wherever_it_is(row, column):
    m = model()
    m.ripple = 0.0
    dies = firing.Dies.nominal(m.p)
    late = np.full((1, 16), 1e-6)
    nominal, _, _ = m.read_rows(dies, np.array([7]), late, np.zeros((1, 16), bool))
    dies.user[0, row, column] = 0.5
    weak, _, _ = m.read_rows(dies, np.array([7]), late, np.zeros((1, 16), bool))
    assert float(weak.min()) < float(nominal.min()) - 0.05
    assert np.unravel_index(int(weak[0].argmin()), (16, 16)) == (row, column)


@pytest.mark.parametrize("row, column", [(0, 0), (15, 15)])
def test_weakest_user_cell_sets_the_least_slack_wherever_it_is(row, column):
    m = model()
    m.ripple = 0.0
    dies = firing.Dies.nominal(m.p)
    dies.user[0, row, column] = 0.6
    _, slack, sense = m.read_rows(dies, np.array([3]), np.zeros((1, 16)), np.zeros((1, 16), bool))
    least, least_sense = firing.least_slack(slack, sense)
    assert float(least[0]) * 1e12 == pytest.approx(WEAK_SLACK_PS, abs=0.5)
    assert float(least_sense[0]) == pytest.approx(steady_sense(3), rel=2e-3)
    assert np.unravel_index(int(slack[0].argmin()), (16, 16)) == (row, column)


@pytest.mark.parametrize("rows", [(0, 1), (1, 0)])
def test_least_slack_takes_wl_to_sae_of_its_own_row(rows):
    # die 0: the least slack (50 ps) sits in the row whose SAE is at 0.5 ns; die 1 holds 80 ps at 0.3 ns
    weak, other = rows
    slack = np.full((2, 2, 2), 300e-12)
    sense = np.zeros((2, 2))
    slack[0, weak, 1], slack[0, other, 0] = 50e-12, 70e-12
    sense[0, weak], sense[0, other] = 0.5e-9, 0.4e-9
    slack[1, other, 0] = 80e-12
    sense[1, other], sense[1, weak] = 0.3e-9, 0.6e-9
    least, least_sense = firing.least_slack(slack, sense)
    assert least == pytest.approx([50e-12, 80e-12])
    assert least_sense == pytest.approx([0.5e-9, 0.3e-9])


def result_with_slack(slack, sense):
    count = len(sense)
    return firing.Result(np.full(count, 5), np.full(count, 3), np.full(count, 0.5), np.zeros(count, int),
                         np.array(slack), np.array(sense))


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_timing_margin_is_the_least_slack_over_dies_with_its_own_share(order):
    # 100 ps of 200 ps (50 %) against 120 ps of 600 ps (20 %): the least slack wins, with its own share
    slack, sense = np.array([100e-12, 120e-12])[order], np.array([200e-12, 600e-12])[order]
    summary = result_with_slack(slack, sense).summary()
    assert summary["timing_margin_ps"] == pytest.approx(100)
    assert summary["timing_margin_pct"] == pytest.approx(50)


def test_timing_margin_keeps_its_sign():
    summary = result_with_slack([-30e-12, 40e-12], [300e-12, 300e-12]).summary()
    assert summary["timing_margin_ps"] == pytest.approx(-30)
    assert summary["timing_margin_pct"] == pytest.approx(-10)


def test_timing_margin_of_nominal_dies_has_the_closed_form():
    m = calibrate_with_slack_between(5)
    summary = m.run(5, seed=1).summary()
    assert summary["chosen_code_histogram"][3] == 5
    assert summary["timing_margin_ps"] == pytest.approx(NOMINAL_SLACK_PS, abs=0.5)
    assert summary["timing_margin_pct"] == pytest.approx(NOMINAL_SLACK_PCT, abs=0.1)
    assert summary["bit_errors"] == 0


def test_negative_slack_is_a_bit_error():
    m = calibrate_with_slack_between(5)
    m.p.t_sense["cell"] = np.full(3, NOMINAL_SLACK_PS * 1e-12 + 0.1e-9 + 5e-12)
    result = m.run(2, seed=1)
    assert result.timing_margin()[0] * 1e12 == pytest.approx(-5, abs=0.5)
    assert int(result.errors.sum()) == 2 * 256


@pytest.mark.parametrize("order", [[0.5, 0.3], [0.3, 0.5]])
def test_summary_takes_the_least_margin_in_either_order(order):
    result = firing.Result(np.array([5, 5]), np.array([3, 3]), np.array(order), np.array([0, 2]),
                           np.array([1e-10, 1e-10]), np.array([4e-10, 4e-10]))
    summary = result.summary()
    assert summary["least_margin_mv"]["min"] == pytest.approx(300)
    assert summary["ber"] == pytest.approx(2 / 512)
    assert summary["chosen_code_histogram"][3] == 2


def test_draws_with_mismatch_are_repeatable_and_spread():
    m = model(cell_sigma_rel=0.03, ccell_sigma_rel=0.03, rcell_sigma_rel=0.03, trip_sigma_v=0.007,
              t_sense_ccell_s=[(calibration_slack(4) + calibration_slack(5)) / 2] * 3)
    first = m.run(200, seed=3)
    again = m.run(200, seed=3)
    assert np.array_equal(first.chosen, again.chosen)
    assert np.array_equal(first.least_margin, again.least_margin)
    assert len(set(first.first_fail.tolist())) > 1


# inputs that must fail

def test_missing_parameter_fails():
    data = parameters()
    del data["c_bl_f"]
    with pytest.raises(firing.ModelError, match="c_bl_f"):
        firing.Parameters(data)


@pytest.mark.parametrize("key, value", [("c_bl_f", "31f"), ("trip_v", [0.9, 0.9]), ("t_lead_s", [1, None, 2]),
                                        ("cell_current_a", [[0.0] * 195] * 3), ("supplies_v", [1.8, 1.75, 1.85])])
def test_garbled_parameter_fails(key, value):
    with pytest.raises(firing.ModelError):
        firing.Parameters(parameters(**{key: value}))


@pytest.mark.parametrize("key", ["t_sense_cell_s", "t_wl_on_ccell_s"])
def test_missing_sense_setup_or_start_fails(key):
    data = parameters()
    del data[key]
    with pytest.raises(firing.ModelError, match=key):
        firing.Parameters(data)


@pytest.mark.parametrize("value", ["0.1n", [0.1e-9] * 2, [0.1e-9, float("nan"), 0.1e-9], [[0.1e-9] * 3]])
def test_garbled_sense_setup_fails(value):
    with pytest.raises(firing.ModelError, match="t_sense_cell_s"):
        firing.Parameters(parameters(t_sense_cell_s=value))


@pytest.mark.parametrize("slack, sense", [([1e-10], [4e-10, 4e-10]), ([1e-10, float("nan")], [4e-10, 4e-10]),
                                          (["fast", 1e-10], [4e-10, 4e-10]), ([1e-10, 1e-10], [4e-10, 0.0]),
                                          (None, [4e-10, 4e-10])])
def test_garbled_slack_fails(slack, sense):
    with pytest.raises(firing.ModelError):
        result_with_slack(slack, sense)


def test_garbled_parameter_file_fails():
    with pytest.raises(firing.ModelError, match="can't read"):
        firing.load(CASES / "model_params_garbled.json")


def test_supply_outside_the_block_runs_fails():
    m = model()
    with pytest.raises(firing.ModelError, match="outside"):
        m.p.at(m.p.trip, 1.9)


# command line

def write_parameters(tmp_path, **changes):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(parameters(**changes)))
    return path


def test_cli_writes_summary_and_histograms(tmp_path, capsys):
    params = write_parameters(tmp_path, t_sense_ccell_s=[(calibration_slack(4) + calibration_slack(5)) / 2] * 3)
    out = tmp_path / "out"
    assert cli.main(["--params", str(params), "--ripple", "0.1", "--draws", "20", "--seed", "1", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "ber = 0" in printed and "from the model" in printed
    summary = json.loads((out / "summary.json").read_text())
    assert summary["draws"] == 20 and summary["chosen_code_histogram"][3] == 20
    assert (out / "bit_errors.png").stat().st_size > 0 and (out / "codes.png").stat().st_size > 0
    lines = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(lines["timing_margin_ps"]) == pytest.approx(summary["timing_margin_ps"], rel=1e-5)
    assert float(lines["timing_margin_pct"]) == pytest.approx(summary["timing_margin_pct"], rel=1e-5)


def test_cli_prints_the_closed_form_timing_margin_without_ripple(tmp_path, capsys):
    params = write_parameters(tmp_path, t_sense_ccell_s=[(calibration_slack(4) + calibration_slack(5)) / 2] * 3)
    assert cli.main(["--params", str(params), "--ripple", "0", "--draws", "5", "--out", str(tmp_path / "out")]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["timing_margin_ps"]) == pytest.approx(NOMINAL_SLACK_PS, abs=0.5)
    assert float(lines["timing_margin_pct"]) == pytest.approx(NOMINAL_SLACK_PCT, abs=0.1)


@pytest.mark.parametrize("arguments", [["--draws", "0"], ["--draws", "-5"], ["--draws", "ten"],
                                       ["--ripple", "abc"], ["--ripple", "-0.1"], ["--ripple", "nan"]])
def test_cli_refuses_bad_arguments(arguments, tmp_path):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["--params", str(write_parameters(tmp_path)), "--out", str(tmp_path), *arguments])
    assert stopped.value.code == 2


def test_cli_refuses_more_ripple_than_the_block_runs_cover(tmp_path, capsys):
    assert cli.main(["--params", str(write_parameters(tmp_path)), "--ripple", "0.2", "--out", str(tmp_path)]) == 2
    assert "ripple" in capsys.readouterr().err


def test_cli_refuses_a_missing_parameter_file(tmp_path, capsys):
    assert cli.main(["--params", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 2
    assert "can't read" in capsys.readouterr().err


def test_module_runs_from_the_shell(tmp_path):
    done = subprocess.run([sys.executable, "-m", "model", "--check-args", "--draws", "0"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "at least 1" in done.stderr


# block-run output

def test_measures_reads_values_and_refuses_failed_or_missing_ones():
    log = (CASES / "model_meas.log").read_text()
    found = blocks.measures(log, ["bl_upper", "bl_lower", "sae_to_q", "rwl_to_rbl_0"])
    assert found == {"bl_upper": 3.832615e-11, "bl_lower": 2.071672e-10, "sae_to_q": 2.589942e-10,
                     "rwl_to_rbl_0": 7.07222e-10}
    with pytest.raises(blocks.BlockError, match="cross"):
        blocks.measures(log, ["bl_upper", "cross"])
    with pytest.raises(blocks.BlockError, match="no value"):
        blocks.measures(log, ["clk_to_wl"])


def test_errors_in_a_log_are_found():
    assert blocks.errors("Error: unknown subckt: xfoo\nbl_upper = 1e-11\n") == ["Error: unknown subckt: xfoo"]
    assert blocks.errors((CASES / "model_meas.log").read_text()) == []


def test_render_repeats_the_sample_section_and_draws_mismatch(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("Title\nv1 a 0 1\n* for each sample\nx@N@ a b@N@ @CALCELL@\n* end of sample\n.tran 1n 2n\n")
    text = blocks.render(template, "/h.spice", "/n.spice", {"vs": 1.8}, samples=2, mismatch=True,
                         calibration_cell="tulse_cell")
    lines = text.splitlines()
    assert lines[0] == "Title" and lines[-1] == ".end"
    assert lines.index(".include /h.spice") < lines.index(".param MC_MM_SWITCH=1") < lines.index(".include /n.spice")
    assert "x0 a b0 tulse_cell" in lines and "x1 a b1 tulse_cell" in lines and ".param vs=1.8" in lines
    with pytest.raises(blocks.BlockError):
        blocks.render(template, "/h.spice", "/n.spice", {})


def capture_log(leads_ps, failing_ps=None, span_ps=(-150, 450)):
    """A capture run's lines for samples with the given passing leads (ps)."""
    failing_ps = [lead - 1.2 for lead in leads_ps] if failing_ps is None else failing_ps
    lines = []
    for index, (lead, failing) in enumerate(zip(leads_ps, failing_ps)):
        lines += [f"lead_passing_{index} = {lead}e-12", f"lead_failing_{index} = {failing}e-12",
                  f"lead_searched_to_{index} = {span_ps[1]}e-12", f"lead_searched_from_{index} = {span_ps[0]}e-12"]
    return "\n".join(lines) + "\n"


def test_capture_spread_of_known_leads():
    # held 0: 10, 20, 30 ps, sigma 10 ps; held 1: 40, 60, 80 ps, sigma 20 ps, fully correlated
    figures = blocks.capture_spread({"ccell": capture_log([10, 20, 30]), "cell": capture_log([40, 60, 80])}, 3)
    assert figures["capture_sigma_ccell_s"] == pytest.approx(10e-12, rel=1e-6)
    assert figures["capture_sigma_cell_s"] == pytest.approx(20e-12, rel=1e-6)
    assert figures["capture_lead_mean_cell_s"] == pytest.approx(60e-12, rel=1e-6)
    assert figures["capture_correlation"] == pytest.approx(1.0)
    reversed_order = blocks.capture_spread({"ccell": capture_log([30, 20, 10]), "cell": capture_log([40, 60, 80])}, 3)
    assert reversed_order["capture_correlation"] == pytest.approx(-1.0)


@pytest.mark.parametrize("text, message", [
    (capture_log([10, 20]), "no value"),
    (capture_log([10, 20, 30]).replace("lead_passing_1 = 20e-12", "lead_passing_1 = fast"), "no value"),
    (capture_log([10, 20, 30], span_ps=(-150, 20)), "inside its span"),
    (capture_log([10, 20, 30], failing_ps=[-150, 18.8, 28.8]), "inside its span"),
    (capture_log([10, 20, 30], failing_ps=[11, 18.8, 28.8]), "at or below"),
    (capture_log([10, 20, 30]).replace("lead_failing_2 = 28.8e-12", "Error: measure lead_failing_2 failed"),
     "failed"),
])
def test_capture_leads_refuse_a_garbled_or_unfinished_search(text, message):
    with pytest.raises(blocks.BlockError, match=message):
        blocks.capture_leads(text, 3)


def test_capture_spread_refuses_leads_without_mismatch():
    with pytest.raises(blocks.BlockError, match="mismatch"):
        blocks.capture_spread({"ccell": capture_log([10, 10, 10]), "cell": capture_log([40, 60, 80])}, 3)


def test_render_repeats_every_sample_section(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("Title\n* for each sample\nx@N@ a\n* end of sample\n.control\n* for each sample\n"
                        "echo @N@\n* end of sample\n.endc\n")
    lines = blocks.render(template, "/h.spice", "/n.spice", {}, samples=2).splitlines()
    assert lines[lines.index("x0 a"):lines.index(".endc")] == ["x0 a", "x1 a", ".control", "echo 0", "echo 1"]
    template.write_text("Title\n* for each sample\nx@N@ a\n.control\n")
    with pytest.raises(blocks.BlockError, match="does not close"):
        blocks.render(template, "/h.spice", "/n.spice", {}, samples=2)


def test_calibration_cell_comes_from_the_array_netlist():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_array.py")], capture_output=True, text=True)
    assert blocks.calibration_cell(done.stdout) == "tulse_ccell"
    assert blocks.calibration_cell(done.stdout, row=3) == "tulse_cell"
    mixed = done.stdout.replace("xr16c5 BL5 WL16 WWL16 VDDA VSS tulse_ccell", "xr16c5 BL5 WL16 WWL16 VDDA VSS tulse_cell")
    with pytest.raises(blocks.BlockError, match="2 kinds"):
        blocks.calibration_cell(mixed)
    with pytest.raises(blocks.BlockError):
        blocks.calibration_cell("* empty\n")


def test_bit_cells_lose_their_diffusion_squares_as_drawn():
    text = "\n".join([
        ".subckt tulse_cell BL WL WWL VDDA VSS",
        "XN6 BL WL Q VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad='1.26*0.29' nrd='0.29/1.26' nrs='0.29/1.26' m=1",
        ".ends",
        ".subckt TULSE_CCELL BL WL WWL VDDA VSS",
        "XN6 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=1 NRD=0.29 NRS = 0.29",
        ".ends",
        ".subckt tulse_rcell BL WL VDDA VSS",
        ".ends",
        ".subckt tulse_col BL",
        "XPRE BL P VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 nrd=0.29",
        ".ends",
    ])
    lines = blocks.as_drawn(text).splitlines()
    assert lines[1] == "XN6 BL WL Q VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad='1.26*0.29' m=1"
    assert lines[4] == "XN6 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=1"
    assert lines[9].endswith("w=1 nrd=0.29")
    with pytest.raises(blocks.BlockError, match="tulse_rcell"):
        blocks.as_drawn(text.replace("tulse_rcell", "tulse_other"))


# drawn wiring

def test_drawn_wiring_sums_every_capacitor_on_the_net():
    # BL0: 1.5 + 2 + 0.25 fF, WL0: 2 + 3 fF, BL1: 5 + 6 fF (value on a continuation line)
    text = (CASES / "model_wiring.spice").read_text()
    wiring = blocks.drawn_wiring(text, ["bl0", "Wl0", "BL1"])
    assert wiring == {"bl0": pytest.approx(3.75e-15, rel=1e-9), "Wl0": pytest.approx(5e-15, rel=1e-9),
                      "BL1": pytest.approx(11e-15, rel=1e-9)}


def test_drawn_wiring_takes_the_first_definition_only():
    text = (CASES / "model_wiring.spice").read_text()
    later = text.replace("tulse_core", "tulse_array")
    assert blocks.drawn_wiring(later, ["BL0"])["BL0"] == pytest.approx(3.75e-15, rel=1e-9)


@pytest.mark.parametrize("old, new, net, message", [
    ("tulse_array", "tulse_other", "BL0", "no tulse_array"),
    ("WWL0 VDDA", "VDDA", "WWL0", "not a port"),
    ("Cw2 VDDA wl0 3fF", "", "VDDA", "no capacitor"),
    ("1.5e-15", "{c_w}", "BL0", "not a SPICE number"),
    ("0.25f", "0.2.5f", "BL0", "not a SPICE number"),
])
def test_drawn_wiring_refuses(old, new, net, message):
    text = (CASES / "model_wiring.spice").read_text()
    assert old in text
    with pytest.raises(blocks.BlockError, match=message):
        blocks.drawn_wiring(text.replace(old, new), [net])


@pytest.mark.parametrize("text, value", [("1.5e-15", 1.5e-15), ("2f", 2e-15), ("3fF", 3e-15), ("0.1p", 1e-13),
                                         ("1meg", 1e6), ("2m", 2e-3), ("4", 4.0), (".5e-15", 0.5e-15)])
def test_spice_number(text, value):
    assert blocks.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_block_decks_take_the_drawn_wire_loads():
    column = (ROOT / "benches" / "model" / "column_circuit.spice").read_text()
    access = (ROOT / "benches" / "model" / "access.sp").read_text()
    assert "cw_bl bl 0 {c_bl_wire}" in column.splitlines()
    wordlines = [line for line in access.splitlines() if line.startswith("cw_wl")]
    assert wordlines == [f"cw_wl{row} wl{row} 0 {{c_wl_wire}}" for row in range(17)]


def test_header_seed():
    assert blocks.header_seed(".param vdd=1.8\n.option seed=7 \n.temp 25\n") == 7
    with pytest.raises(blocks.BlockError):
        blocks.header_seed(".temp 25\n")


def test_kit_subset_copies_only_the_named_cells(tmp_path):
    path = blocks.kit_subset(CASES / "kit_cells_sample.spice", tmp_path / "kit.spice", ["sky130_fd_sc_hd__buf_2"])
    text = path.read_text()
    assert ".subckt sky130_fd_sc_hd__buf_2 " in text and "inv_1" not in text and text.count(".ends") == 1
    with pytest.raises(blocks.BlockError, match="buf_4"):
        blocks.kit_subset(CASES / "kit_cells_sample.spice", tmp_path / "kit.spice", ["sky130_fd_sc_hd__buf_4"])


def ramp_vectors(current):
    time = np.linspace(0, 41e-9, 2051)
    level = np.interp(time, [0, 1e-9, 41e-9], [1.91, 1.91, 0.0])
    return {"time": time, "v(bl_cell)": level, "i(vbl_cell)": -current(level)}


def test_current_table_samples_the_ramp():
    vectors = ramp_vectors(lambda level: 100e-6 * level)
    grid = np.arange(0, 1.91, 0.01)
    assert blocks.current_table(vectors, "cell", grid) == pytest.approx(100e-6 * grid, abs=1e-9)
    with pytest.raises(blocks.BlockError, match="cover"):
        blocks.current_table(vectors, "cell", np.arange(0, 2.0, 0.01))
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.current_table(vectors, "ccell", grid)


def test_integral_of_a_constant_current():
    grid = np.arange(0, 1.91, 0.01)
    assert blocks.integral(grid, np.full(len(grid), 100e-6), 1.8, 0.9) == pytest.approx(0.9 / 100e-6, rel=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.integral(grid, np.zeros(len(grid)), 1.8, 0.9)


def test_replica_fit_recovers_gate_delay_and_load():
    cells = np.array([6, 7, 8, 9, 10, 11, 12, 13])
    times = 0.2e-9 + 360e-15 * 8000.0 / cells
    gate, mean, per_code = blocks.fit_replica(times, cells, 8000.0)
    assert gate == pytest.approx(0.2e-9, rel=1e-6) and mean == pytest.approx(360e-15, rel=1e-6)
    assert per_code == pytest.approx(np.full(8, 360e-15), rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.fit_replica(times[::-1], cells, 8000.0)


def test_bitline_capacitance_from_two_crossings():
    upper, lower = 0.18 / 170e-6, 1.08 / 170e-6
    capacitance, delay = blocks.bitline_capacitance(10e-12 + 31e-15 * upper, 10e-12 + 31e-15 * lower, upper, lower)
    assert capacitance == pytest.approx(31e-15, rel=1e-9) and delay == pytest.approx(10e-12, rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.bitline_capacitance(0.2e-9, 0.1e-9, upper, lower)
    with pytest.raises(blocks.BlockError):
        blocks.bitline_capacitance(0.1e-9, 0.2e-9, lower, upper)


# block runs at a time

def test_block_jobs_idle_machine_takes_cores_and_memory():
    processes = [(100, 1, "bash -c .venv/bin/python benches/errormodel.py --no-read"),
                 (101, 100, ".venv/bin/python benches/errormodel.py --no-read"),
                 (102, 101, "ngspice -b cells_s0.sp")]
    assert blocks.block_jobs(processes, cores=8, available=20e9, me=101) == 6
    assert blocks.block_jobs(processes, cores=3, available=20e9, me=101) == 3
    assert blocks.block_jobs(processes, cores=8, available=2.5e9, me=101) == 2
    assert blocks.block_jobs(processes, cores=8, available=0.5e9, me=101) == 1


@pytest.mark.parametrize("other", ["ngspice -b run.sp", "/usr/bin/ngspice -b macro.sp"])
def test_block_jobs_beside_another_simulation(other):
    processes = [(101, 1, ".venv/bin/python benches/errormodel.py --no-read"), (200, 1, other),
                 (300, 1, ".venv/bin/python benches/errormodel.py")]
    assert blocks.block_jobs(processes, cores=8, available=20e9, me=101) == blocks.BLOCK_JOBS


def test_block_jobs_beside_other_model_runs_share_the_machine():
    me = [(101, 1, ".venv/bin/python benches/errormodel.py --no-read")]
    # another model run and its own block run: half the cores each
    other = [(300, 1, ".venv/bin/python benches/errormodel.py --no-read"), (301, 300, "ngspice -b sense_s0.sp")]
    assert blocks.block_jobs(me + other, cores=8, available=20e9, me=101) == 4
    # two others: a third of the cores, and never fewer than two
    third = [(400, 1, ".venv/bin/python benches/errormodel.py")]
    assert blocks.block_jobs(me + other + third, cores=8, available=20e9, me=101) == 2
    assert blocks.block_jobs(me + other + third, cores=12, available=20e9, me=101) == 4
    # the memory's share binds before the cores'
    assert blocks.block_jobs(me + other, cores=8, available=6e9, me=101) == 2
    assert blocks.block_jobs(me + other, cores=8, available=8e9, me=101) == 3
    # an ngspice run that is no model run's block run still means two
    whole = [(500, 1, "ngspice -b macro.sp")]
    assert blocks.block_jobs(me + other + whole, cores=8, available=20e9, me=101) == blocks.BLOCK_JOBS


def test_block_jobs_reads_this_machine():
    assert 1 <= blocks.block_jobs() <= blocks.IDLE_BLOCK_JOBS


def test_available_memory_needs_its_line(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal: 100 kB\n")
    with pytest.raises(blocks.BlockError):
        blocks._available_bytes(meminfo)
    meminfo.write_text("MemTotal: 100 kB\nMemAvailable: 2048 kB\n")
    assert blocks._available_bytes(meminfo) == 2048 * 1024


# the store of finished block runs

class FakeSpice:
    """Stands in for ngspice: writes the deck's raw file and prints a measure, or fails."""

    def __init__(self, output="t_sae = 1.5e-09\n", code=0):
        self.calls, self.output, self.code = 0, output, code

    def __call__(self, directory, deck):
        self.calls += 1
        (pathlib.Path(directory) / "cells.raw").write_text(f"raw of run {self.calls}")
        return self.output, self.code


def _deck_in(folder, include_text):
    folder.mkdir()
    (folder / "part.spice").write_text(include_text)
    return f"title\n.include {folder / 'part.spice'}\n.control\nrun\nwrite cells.raw\n.endc\n.end\n"


def test_store_runs_a_deck_once_and_copies_its_files(tmp_path, monkeypatch):
    spice = FakeSpice()
    monkeypatch.setattr(blocks, "_simulate", spice)
    store = tmp_path / "store"
    first = blocks.run(tmp_path / "a", "cells_s0", _deck_in(tmp_path / "a", "r1 a 0 1k\n"), store=store)
    # the same deck with the same include, both in another folder: taken from the store
    second = blocks.run(tmp_path / "b", "cells_s0", _deck_in(tmp_path / "b", "r1 a 0 1k\n"), store=store)
    assert spice.calls == 1
    assert first == second == "t_sae = 1.5e-09\n"
    assert (tmp_path / "b" / "cells.raw").read_text() == "raw of run 1"
    assert (tmp_path / "b" / "cells_s0.log").read_text() == first
    assert blocks.measures(second, ["t_sae"]) == {"t_sae": 1.5e-9}


def test_store_skips_comment_lines_of_an_include(tmp_path, monkeypatch):
    spice = FakeSpice()
    monkeypatch.setattr(blocks, "_simulate", spice)
    store = tmp_path / "store"
    blocks.run(tmp_path / "a", "cells_s0", _deck_in(tmp_path / "a", "* The cells of bench model\nr1 a 0 1k\n"),
               store=store)
    blocks.run(tmp_path / "b", "cells_s0", _deck_in(tmp_path / "b", "* The cells of bench draws\nr1 a 0 1k\n"),
               store=store)
    assert spice.calls == 1


def test_store_runs_again_when_an_include_changed(tmp_path, monkeypatch):
    spice = FakeSpice()
    monkeypatch.setattr(blocks, "_simulate", spice)
    store = tmp_path / "store"
    blocks.run(tmp_path / "a", "cells_s0", _deck_in(tmp_path / "a", "r1 a 0 1k\n"), store=store)
    blocks.run(tmp_path / "b", "cells_s0", _deck_in(tmp_path / "b", "r1 a 0 2k\n"), store=store)
    assert spice.calls == 2
    assert (tmp_path / "b" / "cells.raw").read_text() == "raw of run 2"


def test_store_keeps_no_failed_run(tmp_path, monkeypatch):
    spice = FakeSpice(output="Error: unknown subckt tulse_cell\n", code=1)
    monkeypatch.setattr(blocks, "_simulate", spice)
    store = tmp_path / "store"
    text = _deck_in(tmp_path / "a", "r1 a 0 1k\n")
    for _ in range(2):
        with pytest.raises(blocks.BlockError, match="ngspice failed on cells_s0"):
            blocks.run(tmp_path / "a", "cells_s0", text, store=store)
    assert spice.calls == 2


def test_store_needs_every_include(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "_simulate", FakeSpice())
    (tmp_path / "a").mkdir()
    text = f"title\n.include {tmp_path / 'a' / 'missing.spice'}\n.end\n"
    with pytest.raises(blocks.BlockError, match="missing.spice"):
        blocks.run(tmp_path / "a", "cells_s0", text, store=tmp_path / "store")


def test_store_refuses_a_deck_that_writes_elsewhere(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "_simulate", FakeSpice())
    text = _deck_in(tmp_path / "a", "r1 a 0 1k\n").replace("write cells.raw", "write ../cells.raw")
    with pytest.raises(blocks.BlockError, match="outside its own folder"):
        blocks.run(tmp_path / "a", "cells_s0", text, store=tmp_path / "store")
