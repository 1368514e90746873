import json
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import dies  # noqa: E402
import test_model  # noqa: E402

ONES = 65535


def post_log(code_words, chosen, errors=0, access=3.9, margin=640.0):
    lines = [f"errors = {errors}", f"access_ns = {access}", f"bl_margin_mv = {margin}",
             f"cal_code = {chosen}", "cal_fault = 0", "cal_clamp = 0", f"cal_reads = {len(code_words)}"]
    for number, (code, word) in enumerate(code_words):
        lines += [f"cal_read{number}_ns = {130 + 20 * number}.31", f"cal_read{number}_code = {code}",
                  f"cal_read{number}_q = {word}"]
    return "\n".join(lines) + "\n"


def make_run(tmp_path, corner, logs):
    for number, text in enumerate(logs, 1):
        folder = tmp_path / "spec" / "macro" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    return tmp_path


def calibration(first_fail, failing_word=ONES):
    reads = [(0, ONES)] + [(code, 0) for code in range(first_fail)] + [(first_fail, failing_word)]
    return reads + [(first_fail + 1, ONES)]


def test_first_failing_code_and_columns():
    row = dies.die_row(dies.figures(post_log(calibration(5, failing_word=0b1000000000000100), 3), "x"), "x")
    assert row["first_fail"] == 5
    assert row["chosen"] == 3
    assert row["failing_columns"] == 2


def test_no_failing_read():
    reads = [(0, ONES)] + [(code, 0) for code in range(8)]
    row = dies.die_row(dies.figures(post_log(reads, 7), "x"), "x")
    assert row["first_fail"] is None


def test_run_table(tmp_path):
    run = make_run(tmp_path, "ss", [post_log(calibration(4), 2, access=3.95), post_log(calibration(5), 3, access=3.91)])
    rows = dies.read_run(run, "ss", 2)
    assert [row["first_fail"] for row in rows] == [4, 5]
    assert rows[0]["first_read_ns"] == 150.31
    text = dies.table("ss", rows)
    assert "access 3.910-3.950 ns" in text and "least margin 640.0 mV" in text


def params_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(test_model.parameters(t_sense_ccell_s=[
        (test_model.calibration_slack(4) + test_model.calibration_slack(5)) / 2] * 3)))
    return path


def test_model_shares_at_both_phases(tmp_path):
    rows = [{"chosen": 3, "first_read_ns": 130.34}, {"chosen": 2, "first_read_ns": 130.36}]
    shares = dies.model_shares(params_file(tmp_path), rows, rise_s=81.5e-9)
    for name in ("own_phase", "dies_phase"):
        histogram = shares[name]["histogram"]
        assert sum(histogram) == dies.DRAWS
        assert shares[name]["at_dies_codes"] == {2: histogram[2] / dies.DRAWS, 3: histogram[3] / dies.DRAWS}
    # dies without mismatch at one phase all calibrate alike
    assert sorted(shares["dies_phase"]["histogram"])[-2:] == [0, dies.DRAWS]


def test_model_phase_places_the_ripple_as_the_bench_does():
    # code 0's wordline at 132 ns, the ripple rising from 81.5 ns: high then, low 20 ns later
    phase = dies.firing.phase_of(130e-9, 2e-9, 81.5e-9)
    assert phase == pytest.approx(50.5e-9)
    levels = dies.firing.square_ripple(np.array([0.0, 20e-9]), phase, 1.8, 0.1)
    assert levels == pytest.approx([1.85, 1.75])
    assert dies.ripple_rise_s() == pytest.approx(13e-9 + dies.firing.RIPPLE_PERIOD_S / 2)


def test_model_shares_refuse_bad_inputs(tmp_path):
    rows = [{"chosen": 3, "first_read_ns": 130.31}, {"chosen": 2, "first_read_ns": 150.31}]
    with pytest.raises(dies.DieError, match="one clock edge"):
        dies.model_shares(params_file(tmp_path), rows, rise_s=81.5e-9)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"vdd": 1.8')
    with pytest.raises(dies.DieError, match="parameters"):
        dies.model_shares(garbled, rows[:1], rise_s=81.5e-9)


def test_main_writes_table(tmp_path, capsys):
    run = make_run(tmp_path, "tt", [post_log(calibration(4), 2)])
    assert dies.main(["--run", str(run), "--corner", "tt", "--dies", "1"]) == 0
    assert json.loads((run / "dies.json").read_text())["dies"][0]["first_fail"] == 4
    assert "| 1 | 4 | 2 |" in capsys.readouterr().out


def test_missing_die_fails(tmp_path, capsys):
    run = make_run(tmp_path, "sf", [post_log(calibration(4), 2)])
    assert dies.main(["--run", str(run), "--corner", "sf", "--dies", "2"]) == 1
    assert "die 2" in capsys.readouterr().err


def test_garbled_and_short_logs_fail():
    with pytest.raises(dies.DieError, match="unparsed"):
        dies.figures("errors = 0\nSegmentation fault\n", "x")
    with pytest.raises(dies.DieError, match="access_ns"):
        dies.die_row(dies.figures("errors = 0\n", "x"), "x")
    text = post_log(calibration(4), 2).replace("cal_read3_q = 0\n", "")
    with pytest.raises(dies.DieError, match="read 3"):
        dies.die_row(dies.figures(text, "x"), "x")


def record_file(tmp_path, rows):
    path = tmp_path / "record.json"
    path.write_text(json.dumps({"generator": "scripts/dies.py (make dies)", "corner": "sf", "commit": "abc1234",
                                "dies": rows}))
    return path


def test_record_is_judged_against_the_model(tmp_path, capsys):
    rows = [dies.die_row(dies.figures(post_log(calibration(4), 2), "die"), "die") for _ in range(2)]
    assert dies.main(["--record", str(record_file(tmp_path, rows)), "--params", str(params_file(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "| 2 | 4 | 2 |" in out and "at the dies' codes 2:" in out and "dies of commit abc1234" in out


@pytest.mark.parametrize("rows, message", [([], "no dies"), ([{"chosen": 2, "first_fail": 4}], "first_read_ns"),
                                           (None, "no 'dies'")])
def test_garbled_record_fails(tmp_path, capsys, rows, message):
    path = record_file(tmp_path, rows)
    if rows is None:
        path.write_text(json.dumps({"corner": "sf", "commit": "abc1234"}))
    assert dies.main(["--record", str(path), "--params", str(params_file(tmp_path))]) == 1
    assert message in capsys.readouterr().err


def test_record_needs_params(tmp_path, capsys):
    rows = [dies.die_row(dies.figures(post_log(calibration(4), 2), "die"), "die")]
    assert dies.main(["--record", str(record_file(tmp_path, rows))]) == 1
    assert "--params" in capsys.readouterr().err


def test_record_takes_the_new_shares_with_their_run(tmp_path, capsys):
    rows = [dies.die_row(dies.figures(post_log(calibration(4), 2), "die"), "die")]
    path = record_file(tmp_path, rows)
    assert dies.main(["--record", str(path), "--params", str(params_file(tmp_path)),
                      "--model-run", "draws bench of abc1234"]) == 0
    data = json.loads(path.read_text())
    assert data["model_run"] == "draws bench of abc1234" and data["commit"] == "abc1234"
    assert sum(data["model_shares"]["own_phase"]["histogram"]) == dies.DRAWS
    assert data["dies"] == json.loads(json.dumps(rows))


# die 1 again at the default truncation tolerance

def test_default_tolerance_die_beside_its_trtol_run(tmp_path, capsys):
    run = make_run(tmp_path / "dies", "sf", [post_log(calibration(4, 0b101), 2, access=3.25),
                                              post_log(calibration(3), 1)])
    default = make_run(tmp_path / "default", "sf", [post_log(calibration(5, 0b1), 3, access=3.1)])
    assert dies.main(["--run", str(run), "--corner", "sf", "--dies", "2", "--default-tolerance", str(default),
                      "--commit", "abc1234"]) == 0
    out = capsys.readouterr().out
    assert "| trtol=1 | 4 | 2 | 2 | 3.250 |" in out
    assert "| default | 5 | 3 | 1 | 3.100 |" in out
    assert "moved: first_fail, chosen, failing_columns; access by -150.0 ps" in out
    record = json.loads((run / "dies.json").read_text())
    assert record["default_tolerance_die_1"]["first_fail"] == 5


def test_default_tolerance_unchanged_die():
    row = dies.die_row(dies.figures(post_log(calibration(4), 2), "x"), "x")
    assert dies.tolerance_lines([row], dict(row))[-1] == "moved: no code, column count or error; access by +0.0 ps"


def test_default_tolerance_run_missing_fails(tmp_path, capsys):
    run = make_run(tmp_path / "dies", "sf", [post_log(calibration(4), 2)])
    assert dies.main(["--run", str(run), "--corner", "sf", "--dies", "1", "--default-tolerance",
                      str(tmp_path / "none"), "--commit", "abc1234"]) == 1
    assert "die 1" in capsys.readouterr().err


# the least SAE lead over SO around the first failure (calcheck --leads)

def with_leads(text, leads):
    """A post.log with each read's least lead (ps) added, None leaving that read without one."""
    return text + "".join(f"cal_read{number}_lead_min_ps = {value}\n"
                          for number, value in enumerate(leads) if value is not None)


def test_leads_of_the_last_passing_and_first_failing_reads():
    # reads: 1s, codes 0-3 passing, code 4 failing, code 5; leads fall as the code rises
    text = with_leads(post_log(calibration(4), 2), [None, 410.0, 300.5, 190.0, 95.25, -12.5, -80.0])
    row = dies.die_row(dies.figures(text, "x"), "x")
    assert row["lead_pass_ps"] == 95.25 and row["lead_fail_ps"] == -12.5
    assert dies.table_line("1", row).endswith("| 95.2 | -12.5 |")


def test_leads_absent_from_an_older_log():
    row = dies.die_row(dies.figures(post_log(calibration(4), 2), "x"), "x")
    assert row["lead_pass_ps"] is None and row["lead_fail_ps"] is None
    assert dies.table_line("1", row).endswith("| - | - |")


def test_leads_moved_by_the_default_tolerance():
    same = dies.die_row(dies.figures(with_leads(post_log(calibration(4), 2), [None, 1, 2, 3, 40.0, -5.0]), "x"), "x")
    default = dies.die_row(dies.figures(with_leads(post_log(calibration(4), 2), [None, 1, 2, 3, 52.5, -1.0]), "x"), "x")
    assert dies.tolerance_lines([same], default)[-1] == (
        "moved: no code, column count or error; access by +0.0 ps; least lead in the last passing read by +12.5 ps; "
        "least lead in the first failing read by +4.0 ps")
