import hashlib
import json
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
ORDER = ["tt", "ss", "ff", "sf", "fs"]


def git(repo, *args):
    subprocess.run(["git", "-C", str(repo), *args], check=True, capture_output=True)


def commit_all(repo, message="first"):
    git(repo, "add", "-A")
    git(repo, "-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", message)


def head(repo):
    return subprocess.run(["git", "-C", str(repo), "rev-parse", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()


@pytest.fixture
def repo(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "bench.sp").write_text("first deck\n")
    commit_all(tmp_path)
    return tmp_path


# bench logs and signoff's tables

def test_figures_known_answer():
    figures = datasheet.read_figures(CASE / "replica/spec/replica/ss/run.log", ["sae_ps_0", "sae_ps_7"])
    assert figures == {"sae_ps_0": 1800.0, "sae_ps_7": 1520.0}


@pytest.mark.parametrize("text, error", [
    ("access_ns = 2.1\naccess_ns = 2.2\n", "printed 2 times"),
    ("errors = 0\n", "printed 0 times"),
    ("access_ns =\n2.1\n", "printed 0 times"),
    ("access_ns = nan\n", "access_ns = nan is not a number"),
    ("access_ns = 2.1ns\n", "not a number"),
])
def test_figures_garbled(tmp_path, text, error):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(datasheet.InputError, match=error):
        datasheet.read_figures(path, ["access_ns"])
    with pytest.raises(datasheet.InputError, match="missing"):
        datasheet.read_figures(tmp_path / "other.log", ["access_ns"])


def test_extracted_cells(tmp_path):
    assert datasheet.extracted_cells(CASE / "tulse/spec/macro/tt/cells.spice") == ["tulse_array", "tulse_replica"]
    assert datasheet.extracted_cells(CASE / "tulse/spec/snm/tt/cells.spice") == []
    (tmp_path / "cells.spice").write_text(".subckt tulse_cell BL WL WWL VDDA VSS\n")
    with pytest.raises(datasheet.InputError, match="not a signoff cells file"):
        datasheet.extracted_cells(tmp_path / "cells.spice")


def test_values_known_answer():
    # the case lists the lower end of the rsnm_mc band first at tt and last at ss and sf
    records = datasheet.read_values(CASE / "tulse/spec/values.csv")
    assert datasheet.per_corner(records, "read_access", "max") == {"tt": 2.0, "ss": 3.5, "ff": 1.5, "sf": 3.0,
                                                                   "fs": 4.1}
    assert datasheet.per_corner(records, "rsnm_mc", "min") == {"tt": 180.0, "ss": 290.0, "ff": 230.0, "sf": 210.0,
                                                               "fs": 300.0}
    assert datasheet.per_corner(records, "rsnm_mc", "max") == {"tt": 460.0, "ss": 470.0, "ff": 440.0, "sf": 400.0,
                                                               "fs": 490.0}
    assert datasheet.place("ss vdd=1.5") == ("ss", "vdd=1.5")
    assert datasheet.place("tt, 3sigma of 40 samples") == ("tt", "")


@pytest.mark.parametrize("text, error", [
    ("", "header"),
    ("row,where,value\nread_access,tt,2.0\n", "header"),
    ("row,where,value,unit,netlist\nread_access,tt,2.0,ns\n", "line 2 has 4 cells, not 5"),
    ("row,where,value,unit,netlist\nread_access,tt,fast,ns,schematic\n", "read_access at tt = fast is not a number"),
    ("row,where,value,unit,netlist\nread_access,tt,-inf,ns,schematic\n", "read_access at tt = -inf"),
])
def test_values_garbled(tmp_path, text, error):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.InputError, match=error):
        datasheet.read_values(path)


@pytest.mark.parametrize("values, side, expected", [
    ({"tt": 1.0, "ss": 2.0}, "max", ("ss", 2.0)),
    ({"tt": 2.0, "ss": 1.0}, "max", ("tt", 2.0)),
    ({"tt": 1.0, "ss": 2.0}, "min", ("tt", 1.0)),
    ({"tt": 2.0, "ss": 1.0}, "min", ("ss", 1.0)),
    ({"tt": -0.5, "ss": 0.25}, "min", ("tt", -0.5)),
    ({"fs": 5.0, "tt": 5.0}, "max", ("tt", 5.0)),
])
def test_worst_in_both_orders(values, side, expected):
    assert datasheet.worst(values, side, ORDER) == expected


def test_worst_of_nothing_fails():
    for values in ({}, {"nokit": 1.0}):
        with pytest.raises(datasheet.InputError, match="no value"):
            datasheet.worst(values, "min", ORDER)


def test_status_by_about_text_and_limit(tmp_path):
    about = "far read of the calibration row"
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n" + "|---" * 8 + "|\n"
                    f"| {about} | at most 0.521 | 0.415 | ns | tt | 0.415 | 0.415 | met |\n"
                    f"| {about} | at most 0.952 | 0.99 | ns | ss | 0.99 | 0.99 | missed |\n"
                    "| a \\| b | at least 2 | 3 | % | sf | 3 | 4 | met |\n")
    run = datasheet.Run.__new__(datasheet.Run)
    run.spec, run.table = tmp_path, datasheet.read_table(path)
    assert run.status({"name": "far_read_tt", "about": about, "max": 0.521}) == "met"
    assert run.status({"name": "far_read_ss", "about": about, "max": 0.952}) == "missed"
    assert run.status({"name": "other", "about": "a | b", "min": 2}) == "met"
    with pytest.raises(datasheet.InputError, match="0 lines for row far_read_ff"):
        run.status({"name": "far_read_ff", "about": about, "max": 0.343})
    run.table.append((about, "at most 0.521", "met"))
    with pytest.raises(datasheet.InputError, match="2 lines for row far_read_tt"):
        run.status({"name": "far_read_tt", "about": about, "max": 0.521})


@pytest.mark.parametrize("text, error", [
    ("| Row | Limit |\n|---|---|\n| a | b |\n", "not the table that signoff writes"),
    ("| Row | Limit | Status |\n|---|---|---|\n| a | at most 1 |\n", "line 3 has 2 cells"),
])
def test_table_garbled(tmp_path, text, error):
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(datasheet.InputError, match=error):
        datasheet.read_table(tmp_path / "table.md")


def test_config_comes_from_the_commit(repo):
    (repo / "signoff").mkdir()
    shutil.copy(CASE / "signoff/tulse.toml", repo / "signoff")
    shutil.copy(CASE / "signoff/tulse.limits.toml", repo / "signoff")
    commit_all(repo, "configuration")
    # a row added in the work tree after the run must not reach the sheet
    with open(repo / "signoff/tulse.toml", "a") as handle:
        handle.write('\n[[spec]]\nname = "later"\nfigure = "macro.later"\nmax = 1\n')
    config = datasheet.read_config("signoff/tulse.toml", "HEAD", repo)
    assert [row["name"] for row in config["spec"]] == ["read_access", "rsnm", "rsnm_mc", "model_access", "cal_clamp"]
    assert [row.get("own", False) for row in config["spec"]] == [False] * 4 + [True]
    assert [corner["name"] for corner in config["corner"]] == ORDER and config["kit"] == "sky130"
    with pytest.raises(datasheet.InputError, match="signoff/array.toml is not in commit"):
        datasheet.read_config("signoff/array.toml", "HEAD", repo)


# the run's commit

def write_run(repo, tree="clean", recorded=None):
    (repo / "report.json").write_bytes(b'{"name": "tulse"}')
    digest = hashlib.sha256(recorded or b'{"name": "tulse"}').hexdigest()
    (repo / "tulse.run").write_text(f"commit {head(repo)}\ntree {tree}\nreport {digest}\n")
    return repo / "report.json", repo / "tulse.run"


def run_provenance(repo, given=None, inputs=None, recorded=None, tree="clean"):
    report, record = write_run(repo, tree, recorded)
    inputs = inputs or {"bench.sp": hashlib.sha256(b"first deck\n").hexdigest(), "build/cells/x.spice": "0" * 64}
    return datasheet.provenance({"name": "tulse", "inputs": inputs}, report, record, given, repo)


def test_commit_from_the_record_or_given(repo):
    commit, how, tracked, untracked = run_provenance(repo)
    assert head(repo).startswith(commit) and how == "recorded by make test"
    assert (tracked, untracked) == (["bench.sp"], ["build/cells/x.spice"])
    assert run_provenance(repo, "HEAD")[:2] == (commit, how)
    (repo / "tulse.run").unlink()
    inputs = {"bench.sp": hashlib.sha256(b"first deck\n").hexdigest()}
    assert datasheet.provenance({"name": "tulse", "inputs": inputs}, repo / "report.json", repo / "tulse.run",
                                "HEAD", repo)[:2] == (commit, "given as RUN=HEAD")
    with pytest.raises(datasheet.InputError, match="name the commit with RUN="):
        datasheet.provenance({"name": "tulse", "inputs": inputs}, repo / "report.json", repo / "tulse.run", None, repo)
    with pytest.raises(datasheet.InputError, match="not a commit"):
        datasheet.resolve_commit("nokit", repo)


def test_run_that_does_not_fit_its_commit_is_refused(repo):
    with pytest.raises(datasheet.InputError, match="bench.sp differ"):
        run_provenance(repo, inputs={"bench.sp": hashlib.sha256(b"second deck\n").hexdigest()})
    with pytest.raises(datasheet.InputError, match="none of its inputs is tracked"):
        run_provenance(repo, inputs={"build/cells/x.spice": "0" * 64})
    with pytest.raises(datasheet.InputError, match="a later run replaced it"):
        run_provenance(repo, recorded=b'{"name": "earlier"}')
    with pytest.raises(datasheet.InputError, match="uncommitted changes"):
        run_provenance(repo, tree="modified")
    write_run(repo)
    (repo / "bench.sp").write_text("second deck\n")
    commit_all(repo, "second")
    with pytest.raises(datasheet.InputError, match="records"):
        datasheet.provenance({"name": "tulse", "inputs": {}}, repo / "report.json", repo / "tulse.run", "HEAD", repo)


@pytest.mark.parametrize("text", ["commit abc\ntree clean\n", "commit abc\ntree dirty\nreport 00\n",
                                  "commit abc\ncommit abd\ntree clean\nreport 00\n", "abc\n",
                                  "commit abc\n\ntree clean\nreport 00\n", "commit\ntree clean\nreport 00\n"])
def test_record_garbled(tmp_path, text):
    (tmp_path / "report.json").write_text("{}")
    (tmp_path / "tulse.run").write_text(text)
    with pytest.raises(datasheet.InputError, match="cannot read it"):
        datasheet.provenance({"name": "tulse", "inputs": {}}, tmp_path / "report.json", tmp_path / "tulse.run")


# model outputs

MODEL_SUMMARY = {"ber": 0.0, "chosen_code_histogram": [0, 0, 10, 80, 10, 0, 0, 0],
                 "first_failing_code_histogram": [0, 0, 0, 0, 10, 80, 10, 0, 0],
                 "least_margin_mv": {"min": 420.0, "median": 600.0}, "access_model_ns": 2.2,
                 "access_tran_ns": 2.1, "access_err_pct": 4.76, "timing_margin_ps": -3.56,
                 "access_over_dies_ns": {"min": 2.1, "median": 2.19, "max": 2.28}}


def test_model_summary_known_answer(tmp_path):
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(MODEL_SUMMARY))
    assert datasheet.read_model_summary(path, list(datasheet.MODEL_KEYS)) == {
        "ber": 0.0, "chosen_hist": [0, 0, 10, 80, 10, 0, 0, 0], "first_fail_hist": [0, 0, 0, 0, 10, 80, 10, 0, 0],
        "access_model": 2.2, "access_tran": 2.1, "access_err": 4.76, "margin": 420.0, "timing_margin": -3.56,
        "access_dies": [2.1, 2.19, 2.28]}


@pytest.mark.parametrize("change, error", [
    ({"ber": True}, "ber = True is not a number"),
    ({"ber": "2.5e-6"}, "not a number"),
    ({"ber": float("nan")}, "not a number"),
    ({"ber": None}, "not a number"),
    ({"chosen_code_histogram": [1, 2]}, "not 8 counts"),
    ({"chosen_code_histogram": [0] * 8}, "not 8 counts"),
    ({"chosen_code_histogram": [0, 0, -1, 2, 0, 0, 0, 0]}, "not 8 counts"),
    ({"first_failing_code_histogram": [0, 0, 0, 0, 10, 80, 10, 0]}, "not 9 counts"),
    ({"least_margin_mv": 420.0}, "has no min"),
    ({"access_over_dies_ns": {"min": 2.2, "median": 2.1, "max": 2.3}}, "has no min, median, max"),
    ({"access_over_dies_ns": {"min": 2.1, "max": 2.3}}, "has no min, median, max"),
])
def test_model_summary_garbled(tmp_path, change, error):
    path = tmp_path / "summary.json"
    path.write_text(json.dumps({**MODEL_SUMMARY, **change}))
    with pytest.raises(datasheet.InputError, match=error):
        datasheet.read_model_summary(path, list(datasheet.MODEL_KEYS))


def test_model_summary_missing_or_unreadable(tmp_path):
    path = tmp_path / "summary.json"
    with pytest.raises(datasheet.ModelMissing):
        datasheet.read_model_summary(path)
    path.write_text('{"ber": ')
    with pytest.raises(datasheet.InputError, match="summary.json"):
        datasheet.read_model_summary(path)
    path.write_text('{"bl_margin_min_mv": 400}')
    with pytest.raises(datasheet.InputError, match="no 'ber'"):
        datasheet.read_model_summary(path)


MODEL_STUB = """import argparse, json, pathlib
parser = argparse.ArgumentParser()
for name in ("--params", "--ripple", "--draws", "--seed", "--out"):
    parser.add_argument(name)
args = parser.parse_args()
if float(args.ripple) > 0.3:
    raise SystemExit("ripple out of range")
out = pathlib.Path(args.out)
out.mkdir(parents=True, exist_ok=True)
(out / "summary.json").write_text(json.dumps({"ber": float(args.ripple) * 1e-3}))
"""


def test_model_command_line(tmp_path):
    with pytest.raises(datasheet.ModelMissing):
        datasheet.run_model(tmp_path / "params.json", 0.1, tmp_path / "out", root=tmp_path)
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "__main__.py").write_text(MODEL_STUB)
    assert datasheet.run_model(tmp_path / "params.json", 0.2, tmp_path / "out", root=tmp_path) == 2e-4
    with pytest.raises(datasheet.InputError, match="failed"):
        datasheet.run_model(tmp_path / "params.json", 0.5, tmp_path / "out", root=tmp_path)


def test_same_curve():
    up = [(0.1 * i, 1.8 - 0.1 * i) for i in range(10)]
    assert datasheet.same_curve(up, list(reversed(up)))
    assert not datasheet.same_curve(up, [(x, y + 0.01) for x, y in up])
    assert not datasheet.same_curve(up, [(5.0, 1.0)])


# the whole sheet on the case runs

@pytest.fixture
def case(tmp_path, monkeypatch):
    build, doc, configs = tmp_path / "build", tmp_path / "doc", tmp_path / "configs"
    shutil.copytree(CASE, build)
    shutil.copytree(CASE / "signoff", configs / "signoff")
    git(configs, "init", "-q")
    commit_all(configs)
    doc.mkdir()
    (doc / "replica_layout.png").write_bytes(b"")
    (doc / "array_layout.png").write_bytes(b"")
    # The case reports hash no real files, so we put the runs down to a fixed commit and read the
    # configurations from a small repository of their own.
    read_config = datasheet.read_config
    monkeypatch.setattr(datasheet, "read_config", lambda path, commit: read_config(path, "HEAD", configs))
    monkeypatch.setattr(datasheet, "provenance", lambda report, path, record, given: (
        "abc1234", "given as RUN=abc1234", ["benches/snm.sp"], ["build/cells/tulse_cell.spice"]))
    return build, doc


def write(build, doc, allow=True):
    datasheet.Sheet(build, "abc1234", doc / "datasheet.md", allow).write()
    return (doc / "datasheet.md").read_text()


def line(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


def test_sheet_known_answers(case):
    build, doc = case
    text = write(build, doc)
    assert "generated by scripts/datasheet.py" in text
    assert line(text, "| signoff run signoff/tulse.toml on abc1234 |") == (
        "| signoff run signoff/tulse.toml on abc1234 | OPEN; spec open (model_access fail) | given as RUN=abc1234 "
        "| transistors with tulse_array and tulse_replica extracted, schematic |")
    assert "| sf, 1.62 V, -20 C | 3 | 1.5 | 0.9 | 0.6 | 11 |" in text
    assert line(text, "| read_access |") == (
        "| read_access | at most 6 ns | 2 | 3.5 | 1.5 | 3 | 4.1 | 4.1 (fs) | met on the schematic "
        "| transistors, whole core with tulse_cal, tulse_array and tulse_replica extracted |")
    assert line(text, "| rsnm |").endswith("| 250 (ss) | met on the schematic | schematic, one cell |")
    assert line(text, "| rsnm_mc, mean minus 3 sigma of 40 samples |").startswith(
        "| rsnm_mc, mean minus 3 sigma of 40 samples | at least 150 mV | 180 | 290 | 230 | 210 | 300 | 180 (tt) |")
    assert line(text, "| cal_clamp |") == ("| cal_clamp | at most 0 flag (project) | 0 |  |  |  |  | 0 (tt) "
                                           "| met on the schematic | transistors, whole core with tulse_cal, "
                                           "tulse_array and tulse_replica extracted |")
    assert "| cal_clamp | tt | the clamp flag is read at the typical corner only in this case |" in text
    assert line(text, "| model_access |") == ("| model_access | at most 10 % |  |  |  |  |  | not measured "
                                              "| open: the model is not built | model bench, no run |")
    assert "Signoff: not run, as no row uses them: cal." in text
    assert line(text, "| code_step |").startswith("| code_step | at least 2 % (project) | 3.5 | 3.4 | 3 | 2.5 | 3.9 "
                                                  "| 2.5 (sf) | met | transistors, replica path alone, tulse_replica")
    assert line(text, "| far_read_tt |") == ("| far_read_tt | at most 0.521 ns (project) | 0.415 |  |  |  |  "
                                             "| 0.415 (tt) | met | transistors, array alone, tulse_array extracted |")
    assert "| far_normal_read (printed) | none | 0.352 | 0.561 | 0.236 | 0.392 | 0.524 | 0.561 (ss) |  |" in text
    assert "| sf, 1.62 V, -20 C | 1 | 3 | 0 | 0 | 11 |" in text
    assert "| ss | 1.8 | 1.76 | 1.72 | 1.68 | 1.64 | 1.6 | 1.56 | 1.52 | 3.5 at code 3 |" in text
    assert "Shown are tt and the corner of the least margin (ss)." in text
    assert "| ss | 250 | 550 | 250 |" in text
    assert "| area | 1234.5 um² |" in text and "| extracted wiring capacitance | 250.2 fF |" in text
    assert "| area per user bit | 24.82 um² |" in text
    assert "| DRC | pass |" in text and "| LVS | pass |" in text
    for png in ("codes", "access", "butterfly", "rows"):
        assert (doc / f"datasheet_{png}.png").stat().st_size > 1000


def test_sheet_without_the_model(case):
    build, doc = case
    with pytest.raises(datasheet.ModelMissing, match="summary.json"):
        write(build, doc, allow=False)
    assert not list(doc.glob("datasheet*"))
    text = write(build, doc)
    assert "Not built, because the model bench has not run." in text
    assert "Not built, because the model and its parameters" in text
    assert "The model's chosen codes are not built" in text
    assert "| wiring of one bitline (BL0) | not built |" in text
    section = text[text.index("## Not built"):]
    assert all(name in section for name in ("model/tt/summary.json", "draws/tt/command.log", "params.json"))
    assert not (doc / "datasheet_ber.png").exists()


def write_model(build, corner, **changes):
    folder = build / "tulse/spec/model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "summary.json").write_text(json.dumps({**MODEL_SUMMARY, **changes}))


def test_sheet_reads_the_model_and_the_dies(case):
    build, doc = case
    for corner in ORDER:
        write_model(build, corner)
    folder = build / "tulse/spec/draws/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("c_bl_ff = 44.7092\nc_bl_wire_ff = 23.5939\nc_wl_wire_ff = 16.6684\n")
    text = write(build, doc)
    assert "| tt | 0 | 0 | 10 | 80 | 10 | 0 | 0 | 0 | 0 0 0 0 10 80 10 0 0 |" in text
    assert "| fs | 2.2 | 2.1 | 4.76 | 420 | 0 | -3.56 | 2.1 / 2.19 / 2.28 |" in text
    assert "| wiring of one bitline (BL0) | 23.59 fF |" in text and "| wiring of one wordline (WL0) | 16.67 fF |" in text
    assert "No transistor dies are recorded" in text

    (doc / "dies").mkdir()
    dies = [{"first_fail": code + 2, "chosen": code, "access_ns": 3.9 + 0.05 * index, "margin_mv": 640.0 + index,
             "errors": 0} for index, code in enumerate([3, 2, 2])]
    shares = {"own_phase": {"at_dies_codes": {"2": 0.959, "3": 0.039}},
              "dies_phase": {"at_dies_codes": {"2": 0.989, "3": 0.011}}}
    record = {"corner": "ss", "commit": "def5678", "dies": dies, "model_shares": shares}
    (doc / "dies/ss.json").write_text(json.dumps(record))
    text = write(build, doc)
    assert "| ss | 3 | 3 2 2 | 5 4 4 | 3.9-4 | 640 | 0 | 2: 95.9 / 98.9 %, 3: 3.9 / 1.1 % |" in text
    assert "transistors, on def5678" in text and "(model of the draws bench of def5678)" in text
    rerun = "the draws bench of the CI run of abc1234"
    (doc / "dies/ss.json").write_text(json.dumps({**record, "model_run": rerun}))
    assert f"(model of {rerun})" in write(build, doc)
    dies[1]["access_ns"] = float("nan")
    (doc / "dies/ss.json").write_text(json.dumps(record))
    with pytest.raises(datasheet.InputError, match="access_ns = nan is not a number"):
        write(build, doc)
    dies[1]["access_ns"] = 3.95
    for garbled in ({**record, "dies": []}, {key: value for key, value in record.items() if key != "model_shares"}):
        (doc / "dies/ss.json").write_text(json.dumps(garbled))
        with pytest.raises(datasheet.InputError, match="not a record of scripts/dies.py"):
            write(build, doc)


def break_file(path, old, new):
    path.write_text(path.read_text().replace(old, new))


@pytest.mark.parametrize("damage, error", [
    (lambda build, doc: (build / "tulse/spec/macro/ff/post.log").unlink(), "ff/post.log: missing"),
    (lambda build, doc: shutil.rmtree(build / "array"), "array/report.json: missing"),
    (lambda build, doc: (build / "array/report.json").write_text('{"name": "array"'), "report.json"),
    (lambda build, doc: break_file(build / "array/report.json", '"inputs"', '"outputs"'), "report.json: no inputs"),
    (lambda build, doc: break_file(build / "tulse/spec/macro/tt/post.log", "cal_code = 3", "cal_code = 9"),
     "outside 0..7"),
    (lambda build, doc: break_file(build / "replica/spec/replica/fs/run.log", "1.22000e+03", "nan"),
     "sae_ps_7 = nan"),
    (lambda build, doc: break_file(build / "tulse/spec/values.csv", "3.5,ns", "3.5ns,ns"), "not a number"),
    (lambda build, doc: break_file(build / "tulse/spec/table.md", "| at least 220 |", "| at least 200 |"),
     "0 lines for row rsnm"),
    (lambda build, doc: break_file(build / "tulse/spec/macro/ss/cells.spice", "tulse_array, extracted by the project",
                                   "tulse_array"), "macro bench ran without the extracted tulse_array"),
    (lambda build, doc: (build / "array/spec/array/sf/cells.spice").write_text("* The cells of bench array\n"),
     "array bench ran without the extracted tulse_array"),
    (lambda build, doc: shutil.rmtree(build / "tulse/spec/snm/tt_sample_1"), "no run folder for row rsnm_mc"),
    (lambda build, doc: break_file(build / "tulse/spec/snm/ss/snm_inverter.txt", "7.7078777128e-04", "nan"),
     "butterfly curve holds a nan"),
    (lambda build, doc: break_file(build / "array/report.json", '"tulse_array.wiring_fF": 2149.61',
                                   '"tulse_array.wiring_fF": 0'), "area of 6353.36 and a wiring of 0.0"),
    (lambda build, doc: (doc / "array_layout.png").unlink(), "array_layout.png: missing"),
])
def test_sheet_damaged_input_fails(case, damage, error):
    build, doc = case
    damage(build, doc)
    with pytest.raises(datasheet.InputError, match=error):
        write(build, doc)
    assert not list(doc.glob("datasheet*"))


def test_sheet_garbled_model_fails_even_when_allowed(case):
    build, doc = case
    for corner in ORDER:
        write_model(build, corner)
    write_model(build, "sf", chosen_code_histogram=[1, 2])
    with pytest.raises(datasheet.InputError, match="not 8 counts"):
        write(build, doc)
    write_model(build, "sf")
    folder = build / "tulse/spec/draws/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("c_bl_wire_ff = 23.5939\nc_wl_wire_ff = nan\n")
    with pytest.raises(datasheet.InputError, match="c_wl_wire_ff = nan"):
        write(build, doc)


def test_sheet_shows_a_missed_array_row(case):
    build, doc = case
    path = build / "array/spec/table.md"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("| met |", "| missed |")
    path.write_text("\n".join(lines) + "\n")
    text = write(build, doc)
    assert line(text, "| far_read_ss |").endswith("| missed | transistors, array alone, tulse_array extracted |")
    assert all("| met |" in line(text, f"| far_read_{corner} |") for corner in ("tt", "ff", "sf", "fs"))


def test_verdict_names_what_did_not_pass():
    run = datasheet.Run.__new__(datasheet.Run)
    run.report = {"verdict": "FAIL", "checks": {
        "spec": {"status": "pass", "items": [{"name": "a", "status": "pass"}]},
        "lock": {"status": "n/a", "items": []},
        "faults": {"status": "fail", "items": [{"name": "x", "status": "pass"}, {"name": "y", "status": "fail"},
                                               {"name": "z", "status": "error"}]}}}
    run.label, run.how, run.netlists = "signoff run", "recorded by make test", {"schematic": None, "model": None}
    assert run.line() == ["signoff run", "FAIL; faults fail (y fail, z error)", "recorded by make test",
                          "schematic, model"]
    run.report["checks"]["faults"] = {"status": "pass", "items": []}
    run.report["verdict"] = "PASS"
    assert run.line()[1] == "PASS"


def test_command_line_fails_without_writing(tmp_path, capsys):
    out = tmp_path / "doc" / "datasheet.md"
    assert datasheet.main(["--build", str(tmp_path / "signoff"), "--out", str(out)]) == 1
    assert "tulse/report.json: missing" in capsys.readouterr().err
    assert not out.parent.exists()
