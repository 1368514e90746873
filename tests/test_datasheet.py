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


# figures printed by benches

def test_figures_known_answer():
    figures = datasheet.read_figures(CASE / "replica/spec/replica/ss/run.log", ["sae_ps_0", "sae_ps_7"])
    assert figures == {"sae_ps_0": 1800.0, "sae_ps_7": 1520.0}


@pytest.mark.parametrize("text, error", [
    ("access_ns = 2.1\naccess_ns = 2.2\n", "printed 2 times"),
    ("errors = 0\n", "printed 0 times"),
    ("access_ns = nan\n", "access_ns = nan"),
    ("access_ns = 2.1ns\n", "not a number"),
])
def test_figures_garbled(tmp_path, text, error):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(datasheet.InputError, match=error):
        datasheet.read_figures(path, ["access_ns"])


def test_figures_missing_file(tmp_path):
    with pytest.raises(datasheet.InputError, match="missing"):
        datasheet.read_figures(tmp_path / "post.log", ["access_ns"])


def test_extracted_cells():
    assert datasheet.extracted_cells(CASE / "tulse/spec/macro/tt/cells.spice") == ["tulse_array", "tulse_replica"]
    assert datasheet.extracted_cells(CASE / "array/spec/array/tt/cells.spice") == ["tulse_array"]
    assert datasheet.extracted_cells(CASE / "tulse/spec/snm/tt/cells.spice") == []


def test_cells_file_garbled(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt tulse_cell BL WL WWL VDDA VSS\n")
    with pytest.raises(datasheet.InputError, match="not a signoff cells file"):
        datasheet.extracted_cells(path)


# signoff's tables

def test_values_known_answer():
    records = datasheet.read_values(CASE / "tulse/spec/values.csv")
    assert datasheet.per_corner(records, "read_access", "max") == {
        "tt": 2.0, "ss": 3.5, "ff": 1.5, "sf": 3.0, "fs": 4.1}


@pytest.mark.parametrize("text, error", [
    ("row,where,value\nread_access,tt,2.0\n", "header"),
    ("row,where,value,unit,netlist\nread_access,tt,2.0,ns\n", "4 fields"),
    ("row,where,value,unit,netlist\nread_access,tt,fast,ns,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nread_access,tt,inf,ns,schematic\n", "value inf"),
])
def test_values_garbled(tmp_path, text, error):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.InputError, match=error):
        datasheet.read_values(path)


def test_place():
    assert datasheet.place("ss vdd=1.5") == ("ss", "vdd=1.5")
    assert datasheet.place("tt, 3sigma of 40 samples") == ("tt", "")
    assert datasheet.place("ff") == ("ff", "")


def test_band_takes_the_side_of_the_limit_in_either_order():
    # the case lists the lower value first at tt and last at ss and sf
    records = datasheet.read_values(CASE / "tulse/spec/values.csv")
    low = datasheet.per_corner(records, "rsnm_mc", "min")
    high = datasheet.per_corner(records, "rsnm_mc", "max")
    assert low == {"tt": 180.0, "ss": 290.0, "ff": 230.0, "sf": 210.0, "fs": 300.0}
    assert high == {"tt": 460.0, "ss": 470.0, "ff": 440.0, "sf": 400.0, "fs": 490.0}


@pytest.mark.parametrize("values, side, expected", [
    ({"tt": 1.0, "ss": 2.0}, "max", ("ss", 2.0)),
    ({"tt": 2.0, "ss": 1.0}, "max", ("tt", 2.0)),
    ({"tt": 1.0, "ss": 2.0}, "min", ("tt", 1.0)),
    ({"tt": 2.0, "ss": 1.0}, "min", ("ss", 1.0)),
    ({"fs": 5.0, "tt": 5.0}, "max", ("tt", 5.0)),
])
def test_worst_in_both_orders(values, side, expected):
    assert datasheet.worst(values, side, ORDER) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(datasheet.InputError):
        datasheet.worst({}, "min", ORDER)
    with pytest.raises(datasheet.InputError):
        datasheet.worst({"nokit": 1.0}, "min", ORDER)


def test_status_table_garbled(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(datasheet.InputError, match="Status"):
        datasheet.read_status_table(path)


def test_status_of_rows_that_share_their_about_text(tmp_path):
    about = "far read of the calibration row"
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n" + "|---" * 8 + "|\n"
                    f"| {about} | at most 0.521 | 0.415 | ns | tt | 0.415 | 0.415 | met |\n"
                    f"| {about} | at most 0.952 | 0.99 | ns | ss | 0.99 | 0.99 | missed |\n"
                    "| a \\| b | at least 2 | 3 | % | sf | 3 | 4 | met |\n")
    lines = datasheet.read_status_lines(path)
    assert datasheet.status_of(lines, {"name": "far_read_tt", "about": about, "max": 0.521}, path) == "met"
    assert datasheet.status_of(lines, {"name": "far_read_ss", "about": about, "max": 0.952}, path) == "missed"
    assert datasheet.status_of(lines, {"name": "other", "about": "a | b", "min": 2}, path) == "met"
    assert datasheet.status_of(lines, {"name": "far_read_ff", "about": about, "max": 0.343}, path) == ""
    path.write_text(path.read_text() + f"| {about} | at most 0.521 | 0.4 | ns | tt | 0.4 | 0.4 | met |\n")
    with pytest.raises(datasheet.InputError, match="2 rows"):
        datasheet.status_of(datasheet.read_status_lines(path), {"name": "far_read_tt", "about": about,
                                                                "max": 0.521}, path)


def test_wiring_figures(tmp_path):
    path = tmp_path / "command.log"
    with pytest.raises(datasheet.ModelMissing):
        datasheet.read_wiring(path)
    path.write_text("c_bl_wire_ff = 23.5939\n")
    with pytest.raises(datasheet.InputError, match="c_wl_wire_ff is printed 0 times"):
        datasheet.read_wiring(path)
    path.write_text("c_bl_ff = 44.7092\nc_bl_wire_ff = 23.5939\nc_wl_wire_ff = 16.6684\n")
    assert datasheet.read_wiring(path) == {"c_bl_wire_ff": 23.5939, "c_wl_wire_ff": 16.6684}


def test_report_garbled(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"name": "tulse", "verdict": "PASS"')
    with pytest.raises(datasheet.InputError):
        datasheet.read_report(path)
    path.write_text('{"name": "tulse", "verdict": "PASS", "figures": {}, "checks": {}}')
    with pytest.raises(datasheet.InputError, match="inputs"):
        datasheet.read_report(path)


# the run's commit

def git(repo, *args):
    subprocess.run(["git", "-C", str(repo), *args], check=True, capture_output=True)


@pytest.fixture
def repo(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "bench.sp").write_text("first deck\n")
    git(tmp_path, "add", "bench.sp")
    git(tmp_path, "-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "first")
    return tmp_path


def test_run_matches_its_commit(repo):
    report = {"name": "tulse", "inputs": {
        "bench.sp": hashlib.sha256(b"first deck\n").hexdigest(), "build/cells/x.spice": "0" * 64}}
    assert datasheet.check_run(report, "HEAD", repo) == (["bench.sp"], ["build/cells/x.spice"])


def test_run_of_another_commit_is_refused(repo):
    report = {"name": "tulse", "inputs": {"bench.sp": hashlib.sha256(b"second deck\n").hexdigest()}}
    with pytest.raises(datasheet.InputError, match="bench.sp differ"):
        datasheet.check_run(report, "HEAD", repo)


def test_run_with_nothing_tracked_is_refused(repo):
    report = {"name": "tulse", "inputs": {"build/cells/x.spice": "0" * 64}}
    with pytest.raises(datasheet.InputError, match="none of"):
        datasheet.check_run(report, "HEAD", repo)


def test_unknown_commit_is_refused(repo):
    with pytest.raises(datasheet.InputError, match="not a commit"):
        datasheet.resolve_commit("nokit", repo)


def head(repo):
    return subprocess.run(["git", "-C", str(repo), "rev-parse", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()


def write_run(repo, tree="clean", report=b'{"name": "tulse"}', recorded=None):
    (repo / "report.json").write_bytes(report)
    digest = hashlib.sha256(recorded if recorded is not None else report).hexdigest()
    (repo / "tulse.run").write_text(f"commit {head(repo)}\ntree {tree}\nreport {digest}\n")
    return repo / "report.json", repo / "tulse.run"


def test_commit_from_the_record(repo):
    report, record = write_run(repo)
    commit, how = datasheet.commit_of_run(report, record, None, repo)
    assert head(repo).startswith(commit) and how == "recorded by make test"
    assert datasheet.commit_of_run(report, record, "HEAD", repo)[0] == commit


def test_commit_given_without_a_record(repo):
    (repo / "report.json").write_text("{}")
    commit, how = datasheet.commit_of_run(repo / "report.json", repo / "tulse.run", "HEAD", repo)
    assert head(repo).startswith(commit) and how == "given as RUN=HEAD"


def test_no_record_and_no_commit_is_refused(repo):
    (repo / "report.json").write_text("{}")
    with pytest.raises(datasheet.InputError, match="RUN="):
        datasheet.commit_of_run(repo / "report.json", repo / "tulse.run", None, repo)


def test_replaced_report_is_refused(repo):
    report, record = write_run(repo, recorded=b'{"name": "earlier"}')
    with pytest.raises(datasheet.InputError, match="a later run replaced it"):
        datasheet.commit_of_run(report, record, None, repo)


def test_run_on_a_modified_tree_is_refused(repo):
    report, record = write_run(repo, tree="modified")
    with pytest.raises(datasheet.InputError, match="uncommitted changes"):
        datasheet.commit_of_run(report, record, None, repo)


def test_commit_against_the_record_is_refused(repo):
    report, record = write_run(repo)
    (repo / "bench.sp").write_text("second deck\n")
    git(repo, "-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-am", "second")
    with pytest.raises(datasheet.InputError, match="records"):
        datasheet.commit_of_run(report, record, "HEAD", repo)


@pytest.mark.parametrize("text", ["commit abc\ntree clean\n", "commit abc\ntree dirty\nreport 00\n",
                                  "commit abc\ncommit abd\ntree clean\nreport 00\n", "abc\n"])
def test_record_garbled(tmp_path, text):
    path = tmp_path / "tulse.run"
    path.write_text(text)
    with pytest.raises(datasheet.InputError):
        datasheet.read_record(path)


# model outputs

def test_histogram_forms():
    assert datasheet.histogram([0, 0, 1, 5, 3, 1, 0, 0], "case") == [0, 0, 1, 5, 3, 1, 0, 0]
    assert datasheet.histogram({"3": 9, "2": 1}, "case") == [0, 0, 1, 9, 0, 0, 0, 0]


@pytest.mark.parametrize("value", [
    [1, 2, 3], {"8": 1}, {"x": 1}, [0, 0, 0, 0, 0, 0, 0, 0], [0, 0, -1, 2, 0, 0, 0, 0], [0.5] * 8, "3",
])
def test_histogram_garbled(value):
    with pytest.raises(datasheet.InputError):
        datasheet.histogram(value, "case")


def test_model_summary(tmp_path):
    path = tmp_path / "summary.json"
    with pytest.raises(datasheet.ModelMissing):
        datasheet.read_model_summary(path)
    path.write_text("{\"ber\": ")
    with pytest.raises(datasheet.InputError):
        datasheet.read_model_summary(path)
    path.write_text(json.dumps({"ber": True}))
    with pytest.raises(datasheet.InputError, match="not a number"):
        datasheet.read_model_summary(path)
    path.write_text(json.dumps({"bl_margin_min_mv": 400}))
    with pytest.raises(datasheet.InputError, match="no 'ber'"):
        datasheet.read_model_summary(path)
    path.write_text(json.dumps({"ber": 2.5e-6}))
    assert datasheet.read_model_summary(path) == {"ber": 2.5e-6}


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
        datasheet.run_model(tmp_path / "params.json", 0.1, 10, 1, tmp_path / "out", root=tmp_path)
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "__main__.py").write_text(MODEL_STUB)
    rate = datasheet.run_model(tmp_path / "params.json", 0.2, 10, 1, tmp_path / "out", root=tmp_path)
    assert rate == pytest.approx(2e-4)
    with pytest.raises(datasheet.InputError, match="failed"):
        datasheet.run_model(tmp_path / "params.json", 0.5, 10, 1, tmp_path / "out", root=tmp_path)


# the whole sheet on the case runs

@pytest.fixture
def sheet_case(tmp_path, monkeypatch):
    build = tmp_path / "build"
    shutil.copytree(CASE, build)
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "replica_layout.png").write_bytes(b"")
    (doc / "array_layout.png").write_bytes(b"")
    # the case reports hash no real files, so the run is put down to a fixed commit
    monkeypatch.setattr(datasheet, "commit_of_run", lambda report, record, given, repo=None: ("abc1234", "given"))
    monkeypatch.setattr(datasheet, "check_run",
                        lambda report, commit, repo=None: (["benches/snm.sp"], ["build/cells/tulse_cell.spice"]))
    return build, doc


def make(build, doc, allow):
    return datasheet.Sheet(build, "abc1234", doc / "datasheet.md", allow, draws=100, seed=1)


def test_sheet_without_model_fails(sheet_case):
    build, doc = sheet_case
    with pytest.raises(datasheet.ModelMissing, match="summary.json"):
        make(build, doc, allow=False).write()
    assert not (doc / "datasheet.md").exists()


def test_sheet_known_answers(sheet_case):
    build, doc = sheet_case
    sheet = make(build, doc, allow=True)
    sheet.write()
    text = (doc / "datasheet.md").read_text()
    assert "generated by scripts/datasheet.py" in text
    assert "signoff run signoff/tulse.toml on abc1234" in text
    row = next(line for line in text.splitlines() if line.startswith("| read_access |"))
    assert "4.1 (fs)" in row and "tulse_replica extracted" in row
    row = next(line for line in text.splitlines() if line.startswith("| rsnm_mc"))
    assert "180 (tt)" in row
    assert "| sf, 1.62 V, -20 C | 1 | 3 | 0 | 0 | 11 |" in text
    assert "| ss | 1.8 | 1.76 | 1.72 |" in text
    assert "1234.5 um²" in text
    assert "signoff run signoff/array.toml on abc1234" in text
    row = next(line for line in text.splitlines() if line.startswith("| far_read_tt |"))
    assert row == ("| far_read_tt | at most 0.521 ns (project) | 0.415 |  |  |  |  | 0.415 (tt) | met "
                   "| extracted layout |")
    assert "| far_read_fs | at most 0.729 ns (project) |  |  |  |  | 0.617 | 0.617 (fs) | met |" in text
    assert "| far_normal_read (printed) | none | 0.352 | 0.561 | 0.236 | 0.392 | 0.524 | 0.561 (ss) |  |" in text
    assert "| area per user bit | 24.82 um² |" in text
    assert "tulse_array and tulse_replica extracted" in text
    assert "Shown are tt and the corner of the least margin (ss)" in text
    assert "no stability or bias start-up row" in text
    for png in ("datasheet_codes.png", "datasheet_access.png", "datasheet_butterfly.png", "datasheet_rows.png"):
        assert (doc / png).stat().st_size > 1000
    # the model's sections say so plainly and print no figure
    assert text.count("Not built.") == 2
    assert "The chosen code across mismatch draws (model): not built." in text
    assert "- `" in text and "summary.json" in text
    assert not (doc / "datasheet_ber.png").exists()


def write_model(build, corner, summary):
    folder = build / "tulse" / "spec" / "model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "summary.json").write_text(json.dumps(summary))


def model_summary(**changes):
    keys = datasheet.MODEL_KEYS
    summary = {keys["ber"]: 0.0, keys["chosen_hist"]: [0, 0, 10, 80, 10, 0, 0, 0],
               keys["first_fail_hist"]: [0, 0, 0, 0, 10, 80, 10, 0, 0],
               keys["margin"]: {"min": 420.0, "median": 600.0},
               keys["access_model"]: 2.2, keys["access_tran"]: 2.1, keys["access_err"]: 4.76,
               keys["timing_margin"]: 101.25, keys["access_dies"]: {"min": 2.1, "median": 2.19, "max": 2.28}}
    summary.update(changes)
    return summary


def write_wiring(build, text):
    folder = build / "tulse" / "spec" / "draws" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def test_sheet_array_layout(sheet_case):
    build, doc = sheet_case
    write_wiring(build, "# draws bench at tt\nc_bl_ff = 44.7092\nc_bl_wire_ff = 23.5939\nc_wl_wire_ff = 16.6684\n")
    make(build, doc, allow=True).write()
    text = (doc / "datasheet.md").read_text()
    section = text[text.index("## Array layout"):]
    assert "| area | 6353.4 um² |" in section
    assert "| area per user bit | 24.82 um² |" in section
    assert "| extracted wiring capacitance, whole array | 2150 fF |" in section
    assert "| wiring of one bitline (BL0) | 23.59 fF |" in section
    assert "| wiring of one wordline (WL0) | 16.67 fF |" in section
    assert "| DRC | pass |" in section and "| LVS | pass |" in section
    assert "Source: extracted layout, signoff run signoff/array.toml on abc1234." in section
    assert "draws bench at tt" in section and "signoff run signoff/tulse.toml on abc1234" in section
    assert "![array layout](array_layout.png)" in section


def test_sheet_without_the_draws_bench(sheet_case):
    build, doc = sheet_case
    sheet = make(build, doc, allow=True)
    sheet.write()
    text = (doc / "datasheet.md").read_text()
    assert "| wiring of one bitline (BL0) | not built |" in text
    assert any(path.endswith("draws/tt/command.log") for path in sheet.missing_model)


def test_sheet_garbled_wiring_fails(sheet_case):
    build, doc = sheet_case
    write_wiring(build, "c_bl_wire_ff = 23.5939\nc_wl_wire_ff = nan\n")
    with pytest.raises(datasheet.InputError, match="c_wl_wire_ff = nan"):
        make(build, doc, allow=True).write()


def test_sheet_missing_array_run_fails(sheet_case):
    build, doc = sheet_case
    shutil.rmtree(build / "array")
    with pytest.raises(datasheet.InputError, match="array/report.json: missing"):
        make(build, doc, allow=True)


@pytest.mark.parametrize("text, error", [
    ('{"name": "array", "verdict": "PASS", "figures": {', "report.json"),
    ('{"name": "array", "verdict": "PASS", "figures": {}, "checks": {}}', "no 'inputs'"),
])
def test_sheet_garbled_array_report_fails(sheet_case, text, error):
    build, doc = sheet_case
    (build / "array/report.json").write_text(text)
    with pytest.raises(datasheet.InputError, match=error):
        make(build, doc, allow=True)


@pytest.mark.parametrize("figures", [{}, {"tulse_array.area_um2": "large", "tulse_array.wiring_fF": 2149.61},
                                     {"tulse_array.area_um2": 6353.36, "tulse_array.wiring_fF": 0}])
def test_sheet_array_report_without_its_figures_fails(sheet_case, figures):
    build, doc = sheet_case
    path = build / "array/report.json"
    report = json.loads(path.read_text())
    report["figures"] = figures
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.InputError, match="tulse_array.area_um2"):
        make(build, doc, allow=True).write()


def test_sheet_array_row_status_by_its_limit(sheet_case):
    build, doc = sheet_case
    path = build / "array/spec/table.md"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("| met |", "| missed |")
    path.write_text("\n".join(lines) + "\n")
    make(build, doc, allow=True).write()
    text = (doc / "datasheet.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| far_read_ss |"))
    assert "| missed |" in row
    for name in ("far_read_tt", "far_read_ff", "far_read_sf", "far_read_fs"):
        row = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
        assert "| met |" in row


def test_sheet_array_bench_on_the_schematic_fails(sheet_case):
    build, doc = sheet_case
    (build / "array/spec/array/sf/cells.spice").write_text("* The cells of bench array\n* tulse_array\n")
    with pytest.raises(datasheet.InputError, match="did not simulate the extracted tulse_array"):
        make(build, doc, allow=True).write()


def test_sheet_whole_core_without_the_drawn_array_fails(sheet_case):
    build, doc = sheet_case
    path = build / "tulse/spec/macro/ss/cells.spice"
    path.write_text(path.read_text().replace("* tulse_array, extracted by the project", "* tulse_array"))
    with pytest.raises(datasheet.InputError, match="without the extracted tulse_array"):
        make(build, doc, allow=True).write()


def test_sheet_missing_array_picture_fails(sheet_case):
    build, doc = sheet_case
    (doc / "array_layout.png").unlink()
    with pytest.raises(datasheet.InputError, match="array_layout.png: missing"):
        make(build, doc, allow=True).write()


def test_sheet_reads_the_model(sheet_case):
    build, doc = sheet_case
    for corner in ORDER:
        write_model(build, corner, model_summary())
    make(build, doc, allow=True).write()
    text = (doc / "datasheet.md").read_text()
    assert "| tt | 0 | 0 | 10 | 80 | 10 | 0 | 0 | 0 | 0 0 0 0 10 80 10 0 0 |" in text
    assert "| fs | 2.2 | 2.1 | 4.76 | 420 | 0 | 101 | 2.1 / 2.19 / 2.28 |" in text
    assert "No transistor dies are recorded" in text
    # the sweep still waits for the model's command line
    assert text.count("Not built.") == 1


def write_dies(doc, corner, chosen, commit="def5678"):
    folder = doc / "dies"
    folder.mkdir(exist_ok=True)
    dies = [{"first_fail": code + 2, "chosen": code, "access_ns": 3.9 + 0.05 * index, "margin_mv": 640.0 + index,
             "errors": 0} for index, code in enumerate(chosen)]
    shares = {"own_phase": {"at_dies_codes": {"2": 0.959, "3": 0.039}},
              "dies_phase": {"at_dies_codes": {"2": 0.989, "3": 0.011}}}
    (folder / f"{corner}.json").write_text(json.dumps({"corner": corner, "commit": commit, "dies": dies,
                                                       "model_shares": shares}))


def test_sheet_reads_the_dies(sheet_case):
    build, doc = sheet_case
    for corner in ORDER:
        write_model(build, corner, model_summary())
    write_dies(doc, "ss", [3, 2, 2])
    make(build, doc, allow=True).write()
    text = (doc / "datasheet.md").read_text()
    assert "| ss | 3 | 3 2 2 | 5 4 4 | 3.9-4 | 640 | 0 | 2: 95.9 / 98.9 %, 3: 3.9 / 1.1 % |" in text
    assert "transistors, on def5678" in text
    (doc / "dies" / "ss.json").write_text('{"corner": "ss", "dies": []}')
    with pytest.raises(datasheet.InputError, match="not a record of scripts/dies.py"):
        make(build, doc, allow=True).write()


@pytest.mark.parametrize("spread", [{"min": 2.2, "median": 2.1, "max": 2.3}, {"min": 2.1, "max": 2.3}, "2.2"])
def test_sheet_garbled_access_over_dies_fails(sheet_case, spread):
    build, doc = sheet_case
    for corner in ORDER:
        write_model(build, corner, model_summary(**{datasheet.MODEL_KEYS["access_dies"]: spread}))
    with pytest.raises(datasheet.InputError, match="least, median and greatest"):
        make(build, doc, allow=True).write()


def test_sheet_garbled_model_fails_even_when_allowed(sheet_case):
    build, doc = sheet_case
    for corner in ORDER:
        write_model(build, corner, model_summary())
    write_model(build, "sf", model_summary(**{datasheet.MODEL_KEYS["chosen_hist"]: [1, 2]}))
    with pytest.raises(datasheet.InputError, match="not 8 counts"):
        make(build, doc, allow=True).write()


def test_sheet_missing_bench_output_fails(sheet_case):
    build, doc = sheet_case
    (build / "tulse/spec/macro/ff/post.log").unlink()
    with pytest.raises(datasheet.InputError, match="ff/post.log: missing"):
        make(build, doc, allow=True).write()


def test_sheet_chosen_code_out_of_range_fails(sheet_case):
    build, doc = sheet_case
    log = build / "tulse/spec/macro/tt/post.log"
    log.write_text(log.read_text().replace("cal_code = 3", "cal_code = 9"))
    with pytest.raises(datasheet.InputError, match="outside 0..7"):
        make(build, doc, allow=True).write()


def test_same_curve():
    up = [(0.1 * i, 1.8 - 0.1 * i) for i in range(10)]
    assert datasheet.same_curve(up, list(reversed(up)))
    shifted = [(x, y + 0.01) for x, y in up]
    assert not datasheet.same_curve(up, shifted)
    assert not datasheet.same_curve(up, [(5.0, 1.0)])


def test_verdict_names_what_did_not_pass():
    report = {"verdict": "FAIL", "checks": {
        "spec": {"status": "pass", "items": [{"name": "a", "status": "pass"}]},
        "lock": {"status": "n/a", "items": []},
        "faults": {"status": "fail", "items": [{"name": "x", "status": "pass"}, {"name": "y", "status": "fail"},
                                               {"name": "z", "status": "error"}]}}}
    assert datasheet.verdict_text(report) == "FAIL; faults fail (y fail, z error)"
    report["checks"]["faults"] = {"status": "pass", "items": []}
    report["verdict"] = "PASS"
    assert datasheet.verdict_text(report) == "PASS"


@pytest.mark.parametrize("bench", ["model", "draws"])
def test_rows_of_the_model_benches_come_from_the_model(bench):
    # no run folder is looked at: the draws bench simulates blocks, but its figures are the model's
    assert datasheet.Sheet.row_source(None, bench, {"name": "cal_clamp_model"}) == "model"
