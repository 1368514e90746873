#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from the signoff runs in build/signoff."""

import argparse
import csv
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import snm  # noqa: E402

CONFIG = "signoff/tulse.toml"
REPLICA_CONFIG = "signoff/replica.toml"
ARRAY_CONFIG = "signoff/array.toml"
CODES = range(8)

# Key names of the model bench's summary.json, kept here alone so that a rename in the
# model is one edit. Histograms are a list of counts indexed by code, or a {code: count} map.
MODEL_KEYS = {
    "ber": "ber",
    "chosen_hist": "chosen_code_histogram",
    "first_fail_hist": "first_failing_code_histogram",
    "margin": "least_margin_mv",
    "access_model": "access_model_ns",
    "access_tran": "access_tran_ns",
    "access_err": "access_err_pct",
    "timing_margin": "timing_margin_ps",
    "access_dies": "access_over_dies_ns",
}
MODEL_BENCH = "model"
# benches whose rows come from the model alone (draws is the model bench without its transistor read)
MODEL_ONLY = {MODEL_BENCH, "draws"}
# the block runs cover VDD +- 50 mV, and the model refuses a wider ripple
MODEL_RIPPLES = (0.0, 0.025, 0.05, 0.075, 0.1)
# wiring of the drawn BL0 and WL0, printed by the draws bench from the netlist it simulated
WIRING_BENCH = "draws"
WIRING_FIGURES = ("c_bl_wire_ff", "c_wl_wire_ff")

# how each bench simulates the macro, beyond what its run folder says
BENCH_KIND = {
    "sim": "whole core",
    "macro": "whole core with tulse_cal",
    "leak": "whole core with tulse_cal",
    "power": "whole core with tulse_cal",
    "ripplewin": "whole core with tulse_cal",
    "snm": "one cell",
    "wm1": "one cell",
    "replica": "replica path alone",
}
WHOLE_CORE = {bench for bench, kind in BENCH_KIND.items() if kind.startswith("whole core")}
# the blocks drawn in Magic, which every whole-core bench must simulate from their extractions
DRAWN = ("tulse_replica", "tulse_array")
USER_BITS = 256


def verdict_text(report):
    """The verdict, with the checks that did not pass and their items that did not pass."""
    missed = []
    for name, check in report["checks"].items():
        if check.get("status") in ("pass", "n/a"):
            continue
        items = [f"{item['name']} {item['status']}" for item in check.get("items", [])
                 if item.get("status") != "pass"]
        missed.append(f"{name} {check.get('status')}" + (f" ({', '.join(items)})" if items else ""))
    return report["verdict"] + ("; " + "; ".join(missed) if missed else "")


class InputError(Exception):
    pass


class ModelMissing(InputError):
    """An input that only the model makes, absent because the model has not run."""

    def __init__(self, path, text="missing"):
        super().__init__(f"{path}: {text}")
        self.path = path


# figures printed by benches

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def read_figures(path, names):
    """The numbers printed as `name = number` for each of names; each must appear exactly once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        texts = found.get(name, [])
        if len(texts) != 1:
            raise InputError(f"{path}: {name} is printed {len(texts)} times, not once")
        try:
            value = float(texts[0])
        except ValueError:
            raise InputError(f"{path}: {name} = {texts[0]} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path}: {name} = {texts[0]}")
        figures[name] = value
    return figures


def extracted_cells(path):
    """Cells that a run folder's cells.spice took from a layout extraction."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise InputError(f"{path}: not a signoff cells file")
    # signoff marks its own extraction "by Magic" and one given with `extracted` "by the project"
    return sorted(line[2:].split(",")[0] for line in lines
                  if line.startswith("* ") and line.endswith((", extracted by Magic", ", extracted by the project")))


# signoff's tables

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUE_COLUMNS:
        raise InputError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    records = []
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(VALUE_COLUMNS):
            raise InputError(f"{path}:{number}: {len(fields)} fields")
        record = dict(zip(VALUE_COLUMNS, fields))
        try:
            record["value"] = float(record["value"])
        except ValueError:
            raise InputError(f"{path}:{number}: value '{record['value']}' is not a number") from None
        if not math.isfinite(record["value"]):
            raise InputError(f"{path}:{number}: value {record['value']}")
        records.append(record)
    return records


def place(where):
    """Corner and condition of a values.csv place: 'ss vdd=1.5' gives ('ss', 'vdd=1.5')."""
    head = where.split(",")[0].strip()
    corner, _, condition = head.partition(" ")
    return corner, condition.strip()


def worse(a, b, side):
    """The worse of two values against a limit on side 'min' or 'max'."""
    if side == "min":
        return min(a, b)
    if side == "max":
        return max(a, b)
    raise ValueError(f"limit side '{side}'")


def per_corner(records, row, side):
    """{corner: value} of one row, the worse value where a corner has several (a 3 sigma band)."""
    values = {}
    for record in records:
        if record["row"] != row:
            continue
        corner, _ = place(record["where"])
        value = record["value"]
        values[corner] = worse(values[corner], value, side) if corner in values else value
    return values


def worst(values, side, order):
    """(corner, value) of the worst value over the corners, the first in order on a tie."""
    if not values:
        raise InputError("no values to pick a worst from")
    best_corner = None
    for corner in order:
        if corner not in values:
            continue
        if best_corner is None or worse(values[corner], values[best_corner], side) != values[best_corner]:
            best_corner = corner
    if best_corner is None:
        raise InputError(f"none of the corners {', '.join(values)} is in {', '.join(order)}")
    return best_corner, values[best_corner]


def table_cells(line):
    """The cells of one markdown table line; signoff writes a | inside a cell as \\|."""
    cells = re.split(r"(?<!\\)\|", line.strip().removeprefix("|").removesuffix("|"))
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_status_lines(path):
    """(about, limit, status) of each row in signoff's spec/table.md, in the table's order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    lines = [table_cells(line) for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or lines[0][1:2] != ["Limit"] or lines[0][-1] != "Status":
        raise InputError(f"{path}: no table with Limit and Status columns")
    for number, cells in enumerate(lines[2:], 3):
        if len(cells) != len(lines[0]):
            raise InputError(f"{path}: table line {number} has {len(cells)} cells, not {len(lines[0])}")
    return [(cells[0], cells[1], cells[-1]) for cells in lines[2:]]


def read_status_table(path):
    """signoff's status of each row in spec/table.md, keyed by the row's about text."""
    return {about: status for about, _, status in read_status_lines(path)}


def signoff_limit(row):
    """The limit as signoff's table prints it, for example 'at most 0.521'."""
    side, limit = limit_of(row)
    return f"at {'least' if side == 'min' else 'most'} {limit:.7g}"


def status_of(lines, row, path):
    """A row's status from read_status_lines, matched on its about text and its limit.

    Rows may share their about text (the array's far reads differ only in corner and limit), so
    the about text alone can pick another row's status.
    """
    about = row.get("about") or row["name"]
    found = [status for text, limit, status in lines if text == about and limit == signoff_limit(row)]
    if len(found) > 1:
        raise InputError(f"{path}: {len(found)} rows read '{about}' with the limit {signoff_limit(row)}")
    return found[0] if found else ""


def read_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing; make it with signoff run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    for key in ("name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise InputError(f"{path}: no '{key}'")
    return report


def check_run(report, commit, repo=ROOT):
    """Compare the report's hashed inputs with the files of a commit.

    Returns (checked, untracked); raises when a tracked input differs, so that a report is never
    put down to a commit that did not make it.
    """
    checked, untracked, differ = [], [], []
    for name, digest in sorted(report["inputs"].items()):
        shown = subprocess.run(["git", "-C", str(repo), "show", f"{commit}:{name}"], capture_output=True)
        if shown.returncode:
            untracked.append(name)
            continue
        checked.append(name)
        if hashlib.sha256(shown.stdout).hexdigest() != digest:
            differ.append(name)
    if differ:
        raise InputError(f"the {report['name']} report was not made from {commit}: "
                         f"{', '.join(differ)} differ")
    if not checked:
        raise InputError(f"none of the {report['name']} report's inputs is tracked at {commit}")
    return checked, untracked


def resolve_commit(commit, repo=ROOT):
    shown = subprocess.run(["git", "-C", str(repo), "rev-parse", "--short", f"{commit}^{{commit}}"],
                           capture_output=True, text=True)
    if shown.returncode:
        raise InputError(f"'{commit}' is not a commit of this repository")
    return shown.stdout.strip()


def dirty(paths, repo=ROOT):
    """Tracked files among paths that differ from HEAD in the work tree."""
    shown = subprocess.run(["git", "-C", str(repo), "status", "--porcelain", "--", *paths],
                           capture_output=True, text=True, check=True)
    return [line[3:] for line in shown.stdout.splitlines()]


def last_change(path, commit="HEAD", repo=ROOT):
    shown = subprocess.run(["git", "-C", str(repo), "log", "-1", "--format=%h", commit, "--", path],
                           capture_output=True, text=True)
    return shown.stdout.strip() if shown.returncode == 0 else ""


def is_ancestor(older, newer, repo=ROOT):
    return subprocess.run(["git", "-C", str(repo), "merge-base", "--is-ancestor", older, newer]).returncode == 0


RECORD_KEYS = ("commit", "tree", "report")


def read_record(path):
    """The run record that make test writes beside a report: commit, tree state, report digest."""
    path = pathlib.Path(path)
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key, _, value = line.partition(" ")
        if key not in RECORD_KEYS or not value or key in record:
            raise InputError(f"{path}:{number}: cannot read '{line}'")
        record[key] = value.strip()
    if set(record) != set(RECORD_KEYS):
        raise InputError(f"{path}: needs {', '.join(RECORD_KEYS)}")
    if record["tree"] not in ("clean", "modified"):
        raise InputError(f"{path}: tree '{record['tree']}'")
    return record


def commit_of_run(report_path, record_path, given=None, repo=ROOT):
    """(commit, how it is known) of the run that wrote a report: from make test's record, else from given."""
    report_path, record_path = pathlib.Path(report_path), pathlib.Path(record_path)
    if record_path.is_file():
        record = read_record(record_path)
        if hashlib.sha256(report_path.read_bytes()).hexdigest() != record["report"]:
            raise InputError(f"{report_path} is not the report recorded in {record_path}; "
                             "a later run replaced it")
        if record["tree"] != "clean":
            raise InputError(f"{record_path}: the run was made on a work tree with uncommitted changes, "
                             "so its figures belong to no commit")
        commit = resolve_commit(record["commit"], repo)
        if given and resolve_commit(given, repo) != commit:
            raise InputError(f"RUN={given} but {record_path} records {commit}")
        return commit, "recorded by make test"
    if not given:
        raise InputError(f"no record of the commit of {report_path} ({record_path} is written by make test); "
                         "name the commit with RUN=")
    return resolve_commit(given, repo), f"given as RUN={given}"


# configuration

def read_config(path):
    path = ROOT / path
    config = tomllib.loads(path.read_text())
    for row in config.get("spec", []):
        row["own"] = True
    if "include" in config:
        included = tomllib.loads((ROOT / config["include"]).read_text())
        for key in ("corner", "spec"):
            config[key] = included.get(key, []) + config.get(key, [])
        for key, value in included.items():
            config.setdefault(key, value)
    return config


def limit_of(row):
    if "min" in row:
        return "min", row["min"]
    if "max" in row:
        return "max", row["max"]
    raise InputError(f"row {row['name']} has no limit")


# model outputs

def histogram(value, where, extra=0):
    """Counts by code 0..7 from a list or a {code: count} map, plus `extra` trailing counts in a list."""
    if isinstance(value, dict):
        try:
            counts = {int(code): count for code, count in value.items()}
        except ValueError:
            raise InputError(f"{where}: histogram codes {list(value)} are not all numbers") from None
        if not set(counts) <= set(CODES):
            raise InputError(f"{where}: histogram codes {sorted(counts)} outside 0..7")
        value = [counts.get(code, 0) for code in CODES]
    if not isinstance(value, list) or len(value) != len(CODES) + extra:
        raise InputError(f"{where}: histogram is not {len(CODES) + extra} counts")
    if any(not isinstance(count, (int, float)) or count < 0 or count != int(count) for count in value):
        raise InputError(f"{where}: histogram counts {value} are not whole numbers")
    if sum(value) == 0:
        raise InputError(f"{where}: histogram is empty")
    return [int(count) for count in value]


def read_model_summary(path, keys=("ber",)):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelMissing(path)
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    figures = {}
    for key in keys:
        name = MODEL_KEYS[key]
        if name not in summary:
            raise InputError(f"{path}: no '{name}'")
        if key.endswith("_hist"):
            # the first failing code has a ninth count, for dies on which no code failed
            figures[key] = histogram(summary[name], f"{path}: {name}", 1 if key == "first_fail_hist" else 0)
            continue
        value = summary[name]
        if key == "access_dies":
            spread = value if isinstance(value, dict) else {}
            parts = [spread.get(part) for part in ("min", "median", "max")]
            if any(isinstance(part, bool) or not isinstance(part, (int, float)) or not math.isfinite(part)
                   for part in parts) or not parts[0] <= parts[1] <= parts[2]:
                raise InputError(f"{path}: {name} = {value!r} is not a least, median and greatest access")
            figures[key] = tuple(float(part) for part in parts)
            continue
        if key == "margin" and isinstance(value, dict):
            value = value.get("min")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{path}: {name} = {value!r} is not a number")
        figures[key] = float(value)
    return figures


def read_wiring(path):
    """The drawn BL0 and WL0 wiring (fF) that the draws bench printed."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelMissing(path)
    return read_figures(path, WIRING_FIGURES)


def run_model(params, ripple, draws, seed, out, root=ROOT):
    """One call of the model's command line; returns its bit-error rate."""
    if not (root / "model" / "__main__.py").is_file():
        raise ModelMissing(root / "model" / "__main__.py", "the model package is not in this tree")
    command = [sys.executable, "-m", "model", "--params", str(params), "--ripple", f"{ripple:g}",
               "--draws", str(draws), "--seed", str(seed), "--out", str(out)]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if done.returncode:
        raise InputError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return read_model_summary(pathlib.Path(out) / "summary.json")["ber"]


def same_curve(first, second, tolerance=1e-3):
    """True when two sweeps of one transfer curve agree at every input level they share."""
    levels = dict(first)
    shared = [(levels[x], y) for x, y in second if x in levels]
    return len(shared) >= len(first) // 2 and all(abs(a - b) <= tolerance for a, b in shared)


# plots

def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 100, "savefig.dpi": 100})
    return plt


def plot_access(plt, path, delays, access, codes, order):
    figure, axis = plt.subplots(figsize=(6.2, 3.2))
    for corner in order:
        line, = axis.plot(list(CODES), [delays[corner][code] for code in CODES], marker="o", markersize=3,
                          label=f"{corner}, RWL to SAE")
        axis.plot([codes[corner]], [access[corner]], marker="*", markersize=9, color=line.get_color(),
                  linestyle="none")
    axis.plot([], [], marker="*", color="grey", linestyle="none", label="CLK to Q at the chosen code")
    axis.set_xlabel("replica code")
    axis.set_ylabel("ns")
    axis.set_xticks(list(CODES))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_rows(plt, path, panels, order):
    """One bar chart a row: its figure at each corner against its limit."""
    columns = 4
    lines = (len(panels) + columns - 1) // columns
    figure, axes = plt.subplots(lines, columns, figsize=(8, 2.1 * lines), squeeze=False)
    for axis, (title, unit, values, side, limit) in zip(axes.flat, panels):
        corners = [corner for corner in order if corner in values]
        axis.bar(corners, [values[corner] for corner in corners], color="tab:blue")
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
        axis.set_title(f"{title} ({'min' if side == 'min' else 'max'} {number(limit)} {unit})", fontsize=6)
        axis.set_ylabel(unit)
        axis.tick_params(labelsize=6)
    for axis in list(axes.flat)[len(panels):]:
        axis.axis("off")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_codes(plt, path, codes, model_hists, order):
    panels = 2 if model_hists else 1
    figure, axes = plt.subplots(1, panels, figsize=(5 if panels == 2 else 3, 2.8), squeeze=False)
    axis = axes[0][0]
    axis.bar(order, [codes[corner] for corner in order], color="tab:blue")
    axis.set_ylim(0, 7.5)
    axis.set_yticks(list(CODES))
    axis.set_ylabel("chosen code")
    axis.set_title("macro bench (transistors)", fontsize=8)
    if model_hists:
        axis = axes[0][1]
        width = 0.8 / len(order)
        for index, corner in enumerate(order):
            counts = model_hists[corner]
            total = sum(counts)
            axis.bar([code + (index - (len(order) - 1) / 2) * width for code in CODES],
                     [count / total for count in counts], width=width, label=corner)
        axis.set_xticks(list(CODES))
        axis.set_xlabel("chosen code")
        axis.set_ylabel("share of draws")
        axis.set_title("mismatch draws (model)", fontsize=8)
        axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_ber(plt, path, ripples, rates, draws):
    figure, axis = plt.subplots(figsize=(4, 2.8))
    millivolts = [1000 * ripple for ripple in ripples]
    seen = [(mv, rate) for mv, rate in zip(millivolts, rates) if rate > 0]
    none = [mv for mv, rate in zip(millivolts, rates) if rate == 0]
    if seen:
        # a rate of zero has no place on a log axis, so those points sit at the floor, unconnected
        floor = min(rate for _, rate in seen) / 10
        axis.semilogy([mv for mv, _ in seen], [rate for _, rate in seen], "o-", color="tab:red",
                      label="errors seen")
        axis.set_ylim(bottom=floor / 2)
    else:
        floor = 0
    if none:
        axis.plot(none, [floor] * len(none), "v", mfc="none", color="tab:red",
                  label=f"no error in {draws} draws")
    axis.set_xlabel("ripple, peak to peak (mV)")
    axis.set_ylabel("bit-error rate")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_butterfly(plt, path, curves):
    figure, axes = plt.subplots(1, len(curves), figsize=(2.6 * len(curves), 2.6), squeeze=False)
    for axis, (corner, (up, down, inverter)) in zip(axes[0], curves.items()):
        axis.plot([q for q, _ in up], [qb for _, qb in up], label="Schmitt, Q rising")
        axis.plot([q for q, _ in down], [qb for _, qb in down], "--", label="Schmitt, Q falling")
        axis.plot([q for _, q in inverter], [qb for qb, _ in inverter], label="inverter")
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("Q (V)")
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("QB (V)")
    axes[0][0].legend(fontsize=5)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# document

def number(value, digits=3):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


class Sheet:
    def __init__(self, build, commit, out, allow_missing_model, draws, seed):
        self.build = pathlib.Path(build)
        self.out = pathlib.Path(out)
        self.doc = self.out.parent
        self.allow_missing_model = allow_missing_model
        self.draws = draws
        self.seed = seed
        self.missing_model = []
        self.lines = []

        self.config = read_config(CONFIG)
        self.replica_config = read_config(REPLICA_CONFIG)
        self.array_config = read_config(ARRAY_CONFIG)
        self.order = [corner["name"] for corner in self.config["corner"]]
        self.spec = self.build / "tulse" / "spec"
        self.replica_spec = self.build / "replica" / "spec"
        self.array_spec = self.build / "array" / "spec"
        self.report = read_report(self.build / "tulse" / "report.json")
        self.replica_report = read_report(self.build / "replica" / "report.json")
        self.array_report = read_report(self.build / "array" / "report.json")
        self.values = read_values(self.spec / "values.csv")
        self.replica_values = read_values(self.replica_spec / "values.csv")
        self.array_values = read_values(self.array_spec / "values.csv")
        self.status = read_status_table(self.spec / "table.md")
        self.replica_status = read_status_table(self.replica_spec / "table.md")
        self.array_status = read_status_lines(self.array_spec / "table.md")

        self.commit, self.how = commit_of_run(self.build / "tulse" / "report.json",
                                              self.build / "tulse.run", commit)
        self.replica_commit, self.replica_how = commit_of_run(self.build / "replica" / "report.json",
                                                              self.build / "replica.run", commit)
        self.array_commit, self.array_how = commit_of_run(self.build / "array" / "report.json",
                                                          self.build / "array.run", commit)
        checked, untracked = [], []
        for report, run_commit in ((self.report, self.commit), (self.replica_report, self.replica_commit),
                                   (self.array_report, self.array_commit)):
            run_checked, run_untracked = check_run(report, run_commit)
            checked += run_checked
            untracked += run_untracked
        self.checked = sorted(set(checked))
        self.untracked = sorted(set(untracked))
        self.run = f"signoff run {CONFIG} on {self.commit}"
        self.replica_run = f"signoff run {REPLICA_CONFIG} on {self.replica_commit}"
        self.array_run = f"signoff run {ARRAY_CONFIG} on {self.array_commit}"

    def say(self, *lines):
        self.lines.extend(lines)

    def model_missing(self, error):
        if not self.allow_missing_model:
            raise error
        path = pathlib.Path(error.path)
        self.missing_model.append(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path))

    def source(self, bench, corners):
        """How a bench's runs at corners (one name or several) simulated the macro."""
        texts = []
        for corner in [corners] if isinstance(corners, str) else corners:
            path = self.spec / bench / corner / "cells.spice"
            cells = extracted_cells(path)
            lacking = [cell for cell in DRAWN if cell not in cells]
            if bench in WHOLE_CORE and lacking:
                raise InputError(f"{path}: the whole core ran without the extracted {' and '.join(lacking)}")
            kind = BENCH_KIND.get(bench, bench)
            text = f"transistors, {kind}, {' and '.join(cells)} extracted" if cells else f"schematic, {kind}"
            if text not in texts:
                texts.append(text)
        return "; ".join(texts)

    # sections

    def heading(self):
        self.say(
            "# TULSE datasheet",
            "",
            "<!-- generated by scripts/datasheet.py (make datasheet) from the signoff runs in build/signoff; "
            "edit the generator, not this file -->",
            "",
            "TULSE is a 256-bit synchronous SRAM macro for SKY130 (16 words of 16 bits, one read/write port) "
            "built from single-ended Schmitt-trigger 8T cells, whose read timing comes from a replica bitline "
            "that calibrates itself after reset.",
            "",
            "This file is generated by `scripts/datasheet.py` (`make datasheet`). Every figure below names the "
            "run that made it and says whether it comes from the model, from a schematic or from an extracted "
            "layout.",
            "",
        )

    def runs(self):
        tracked = len(set(self.checked))
        self.say(
            "## Runs",
            "",
            table(["run", "configuration", "verdict", "commit known from"], [
                [self.run, f"`{CONFIG}` ({self.report['name']})", verdict_text(self.report), self.how],
                [self.replica_run, f"`{REPLICA_CONFIG}` ({self.replica_report['name']})",
                 verdict_text(self.replica_report), self.replica_how],
                [self.array_run, f"`{ARRAY_CONFIG}` ({self.array_report['name']})",
                 verdict_text(self.array_report), self.array_how],
            ]),
            "",
            "Signoff's reports record neither the commit nor the time of a run, so `make test` writes a "
            "record beside each report (`build/signoff/NAME.run`: the commit, whether the work tree had "
            "uncommitted changes, and the report's SHA-256). The generator takes the commit from that "
            "record, and refuses a report that differs from the recorded one or a run on a modified tree. "
            "A run made otherwise is named with `make datasheet RUN=COMMIT`. Either way the generator "
            f"refuses to write unless each of the {tracked} inputs that the reports hash and that git "
            "tracks equals that commit's file. Built inputs are not in git and were not compared: "
            + ", ".join(f"`{name}`" for name in self.untracked) + ".",
            "",
            "The whole-core benches simulate every block as transistors from its netlist, except the two "
            "drawn blocks. The replica path and the array are simulated from their capacitance-only "
            "extractions, and the array's coupling capacitors are lumped to ground first "
            "(`scripts/lump_coupling.py`), which keeps each net's total. Each run folder's cell list says "
            "which cells were extracted, and the generator refuses a whole-core run that lacks either block. "
            "Signoff's status column reads \"met on the schematic\" for every row of the models "
            "configuration, including those whole-core rows.",
            "",
        )

    def pins(self):
        self.say(
            "## Pins",
            "",
            "The macro is tulse_cal (port mux and calibration) in front of tulse_core. Digital pins swing "
            "between VSS and VDD, and inputs are captured on the rising edge of CLK.",
            "",
            table(["pin", "type", "direction", "function and limits"], [
                ["CLK", "digital", "in", "clock, 50 MHz in every bench, rising edge active"],
                ["RST_N", "digital", "in", "asynchronous reset, active low; calibration starts when it rises"],
                ["CAL_REQ", "digital", "in", "a rising edge sampled on CLK starts a calibration; ignored until "
                 "it has been low again"],
                ["CEN", "digital", "in", "cycle enable, active low; high is standby"],
                ["WEN", "digital", "in", "low writes, high reads"],
                ["A[3:0]", "digital", "in", "word address"],
                ["D[15:0]", "digital", "in", "write data"],
                ["Q[15:0]", "digital", "out", "read data; changes only when a read's sense enable fires, "
                 "holds until the next read; loaded in the benches by a sky130_fd_sc_hd__dfxtp_1 D pin and "
                 "10 fF"],
                ["READY", "digital", "out", "high once calibration has set the code; the user port is passed "
                 "through from then on"],
                ["FAULT", "digital", "out", "high if the 1s of the calibration row do not read back or code 0 "
                 "already fails"],
                ["CLAMP", "digital", "out", "high if calibration pinned the code at 0 or 7"],
                ["VDD", "supply", "in", "periphery and replica, 1.62 to 1.98 V"],
                ["VDDA", "supply", "in", "cells, bitline precharge and WWL drivers, 1.62 to 1.98 V, at VDD"],
                ["VSS", "ground", "in", "0 V"],
            ]),
            "",
        )

        rows = []
        for corner in self.order:
            figures = read_figures(self.spec / "macro" / corner / "post.log",
                                   ["access_ns", "budget_clk_wl_ns", "budget_wl_sae_ns", "budget_sae_q_ns",
                                    "cal_cycles"])
            rows.append([self.corner_text(corner), number(figures["access_ns"]),
                         number(figures["budget_clk_wl_ns"]), number(figures["budget_wl_sae_ns"]),
                         number(figures["budget_sae_q_ns"]), number(figures["cal_cycles"])])
        self.say(
            "### Timing",
            "",
            "Read access runs from the rising edge of CLK at the core's clock pin to the last Q bit that "
            "crosses VDD/2, taken over every read of the checkerboard and its inverse after calibration, "
            "with the 100 mV ripple on the supplies. The calibration column counts the clock cycles from "
            "the release of RST_N until READY rises. Set-up and hold times of the inputs are not "
            "characterized.",
            "",
            table(["corner", "CLK to Q (ns)", "CLK to WL (ns)", "WL to SAE (ns)", "SAE to Q (ns)",
                   "calibration (cycles)"], rows),
            "",
            f"Source: macro bench, {self.source('macro', self.order)}; {self.run}.",
            "",
        )

    def corner_text(self, name):
        corner = next(corner for corner in self.config["corner"] if corner["name"] == name)
        return f"{name}, {corner['vdd']:.2f} V, {corner['temp']} C"

    def conditions(self):
        rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", corner["temp"],
                 corner.get("res", "nominal"), corner.get("cap", "nominal")] for corner in self.config["corner"]]
        self.say(
            "## Operating conditions",
            "",
            "The specification's ranges are 1.62 to 1.98 V and -20 to 85 C, with 1.8 V devices only. Every "
            "row is judged at the five corners below unless it names fewer.",
            "",
            table(["corner", "process", "VDD (V)", "temperature (C)", "resistors", "capacitors"], rows),
            "",
            "Unless a table says otherwise, the whole-core benches run at 50 MHz with a 100 mV peak-to-peak "
            "square ripple (200 ps edges, 7.3 MHz, unrelated to the clock) on VDD and VDDA, each fed through "
            "0.5 ohm. Inputs and CLK come through sky130_fd_sc_hd__buf_4 buffers, and each Q drives a "
            "sky130_fd_sc_hd__dfxtp_1 D pin and 10 fF of wire.",
            "",
        )

    def results(self):
        header = ["row", "limit"] + self.order + ["worst", "signoff status", "source"]
        rows, open_rows, panels = [], [], []
        items = {item["name"]: item for item in self.report["checks"]["spec"]["items"]}
        for row in self.config["spec"]:
            side, limit = limit_of(row)
            unit = row.get("unit", "")
            limit_text = f"{'at least' if side == 'min' else 'at most'} {number(limit)} {unit}"
            if row.get("own"):
                limit_text += " (project)"
            if row.get("stretch"):
                limit_text += " (stretch)"
            values = per_corner(self.values, row["name"], side)
            bench = row["figure"].split(".")[0]
            status = self.status.get(row.get("about", ""), "")
            item = items.get(row["name"], {})
            if item.get("pending"):
                status = f"open: {item['pending']}"
                open_rows.append(row["name"])
            if len(values) > 1 and unit not in ("bits", "flag"):
                panels.append((row["name"] + (", mean - 3 sigma" if row.get("statistic") else ""), unit,
                               values, side, limit))
            if values:
                corner, value = worst(values, side, self.order)
                worst_text = f"{number(value, 4)} ({corner})"
                source = self.row_source(bench, row)
            else:
                worst_text = "not measured"
                source = "model" if bench in MODEL_ONLY else f"{bench} bench, no run"
                status = status or "no figure in this run"
            condition = ""
            conditions = {place(record["where"])[1] for record in self.values if record["row"] == row["name"]}
            if conditions - {""}:
                condition = f" at {', '.join(sorted(conditions - {''}))}"
            if row.get("statistic"):
                condition += f", mean minus 3 sigma of {row['samples']} samples"
            rows.append([f"{row['name']}{condition}", limit_text]
                        + [number(values[corner], 4) if corner in values else "" for corner in self.order]
                        + [worst_text, status, source])
        self.say(
            "## Results",
            "",
            f"Each row with its figure at each corner ({self.run}). The limits are the specification's, "
            "except those marked (project), which are rows the project added. An empty cell is a corner "
            "that the row does not name.",
            "",
            table(header, rows),
            "",
        )
        if open_rows:
            self.say(f"Open rows, not measured in this run: {', '.join(open_rows)}. They stand in "
                     "`signoff/pending`, and no release is cut while they do.", "")
        notes = [note for note in self.report["checks"]["spec"]["notes"] if note.startswith("not run")]
        for note in notes:
            self.say(f"Signoff: {note}.", "")

        replica_rows = []
        for row in self.replica_config["spec"]:
            side, limit = limit_of(row)
            values = per_corner(self.replica_values, row["name"], side)
            corner, value = worst(values, side, self.order)
            panels.append((row["name"], row.get("unit", ""), values, side, limit))
            replica_rows.append([row["name"], f"{'at least' if side == 'min' else 'at most'} "
                                 f"{number(limit)} {row.get('unit', '')} (project)"]
                                + [number(values.get(name), 4) for name in self.order]
                                + [f"{number(value, 4)} ({corner})",
                                   self.replica_status.get(row.get("about", ""), ""), "extracted layout"])
        plot_rows(self.plt, self.doc / "datasheet_rows.png", panels, self.order)
        self.say(
            f"The replica configuration holds one row of its own ({self.replica_run}):",
            "",
            table(header, replica_rows),
            "",
        )
        self.array_rows(header)
        self.say(
            "The rows measured at more than one corner, each against its limit (dashed), with the sources "
            "and runs of the tables above:",
            "",
            "![rows against their limits](datasheet_rows.png)",
            "",
            "TULSE has no feedback amplifier and no bias circuit, so no stability or bias start-up row "
            "applies. The start-up shown is the calibration after reset (row cal_startup, with cal_clamp "
            "beside it).",
            "",
        )

    def array_rows(self, header):
        rows = []
        for row in self.array_config["spec"]:
            side, limit = limit_of(row)
            values = per_corner(self.array_values, row["name"], side)
            worst_text = "not measured"
            if values:
                corner, value = worst(values, side, self.order)
                worst_text = f"{number(value, 4)} ({corner})"
            rows.append([row["name"], f"{'at least' if side == 'min' else 'at most'} "
                         f"{number(limit)} {row.get('unit', '')} (project)"]
                        + [number(values.get(name), 4) for name in self.order]
                        + [worst_text, status_of(self.array_status, row, self.array_spec / "table.md"),
                           "extracted layout"])

        normal = {}
        for corner in self.order:
            folder = self.array_spec / "array" / corner
            if "tulse_array" not in extracted_cells(folder / "cells.spice"):
                raise InputError(f"{folder / 'cells.spice'}: the array bench did not simulate the extracted "
                                 "tulse_array")
            normal[corner] = read_figures(folder / "run.log", ["far_normal_read_ns"])["far_normal_read_ns"]
        corner, value = worst(normal, "max", self.order)
        rows.append(["far_normal_read (printed)", "none"] + [number(normal[name], 4) for name in self.order]
                    + [f"{number(value, 4)} ({corner})", "", "extracted layout"])

        self.say(
            f"The array configuration holds {len(self.array_config['spec'])} rows of its own, one for each "
            f"corner ({self.array_run}). A row times the far read of a 0 from the calibration row (row 16, "
            "column 0) into the drawn bitline, from WL16 at half the supply to BL0 150 mV below the sense trip, "
            "with the column's other cells at 1. Its limit is that corner's WL to SAE time in the read-access "
            "budget at the calibrated code of the CI run of a291ea8, made with the estimated bitline wire and "
            "tighter than the budget of the drawn design in the timing table above. The last line is the same read of a 0 from a normal cell in row 15 "
            "into BL1, which the bench prints and no row judges.",
            "",
            table(header, rows),
            "",
        )

    def row_source(self, bench, row):
        if bench in MODEL_ONLY:
            return "model"
        folders = []
        for record in self.values:
            if record["row"] != row["name"]:
                continue
            corner, condition = place(record["where"])
            folder = corner + (f"_{condition.replace('=', '_')}" if condition else "")
            if row.get("samples"):
                folder += "_sample_1"
            if not (self.spec / bench / folder).is_dir():
                raise InputError(f"{self.spec / bench / folder}: no run folder for row {row['name']}")
            if folder not in folders:
                folders.append(folder)
        return self.source(bench, folders)

    def calibration(self):
        codes, rows = {}, []
        for corner in self.order:
            figures = read_figures(self.spec / "macro" / corner / "post.log",
                                   ["cal_code", "cal_fault", "cal_clamp", "cal_cycles"])
            code = int(figures["cal_code"])
            if code not in CODES:
                raise InputError(f"macro at {corner}: chosen code {code} outside 0..7")
            codes[corner] = code
            flags = figures["cal_fault"] or figures["cal_clamp"]
            first = "" if flags else str(code + 2)
            rows.append([self.corner_text(corner), code, first, int(figures["cal_fault"]),
                         int(figures["cal_clamp"]), int(figures["cal_cycles"])])
        self.codes = codes

        model_hists, model_rows = {}, []
        try:
            for corner in self.order:
                summary = read_model_summary(self.spec / MODEL_BENCH / corner / "summary.json",
                                             ("chosen_hist", "first_fail_hist"))
                model_hists[corner] = summary["chosen_hist"]
                model_rows.append([corner] + summary["chosen_hist"] + [
                    " ".join(str(count) for count in summary["first_fail_hist"])])
        except ModelMissing as error:
            self.model_missing(error)
            model_hists = {}

        plot_codes(self.plt, self.doc / "datasheet_codes.png", codes, model_hists, self.order)
        self.say(
            "## Calibration",
            "",
            "After reset the calibration writes 1s into the weak calibration row and reads them at code 0, "
            "then writes 0s and reads them at codes 0, 1, ... until a read returns a 1. It keeps the code two "
            "below that first failing code. With FAULT and CLAMP low, the first failing code is therefore "
            "the chosen code plus two.",
            "",
            table(["corner", "chosen code", "first failing code", "FAULT", "CLAMP", "cycles"], rows),
            "",
            f"Source: macro bench, {self.source('macro', self.order)}, 100 mV ripple running through the "
            f"calibration; {self.run}.",
            "",
            "![chosen replica code](datasheet_codes.png)",
            "",
        )
        if model_hists:
            self.say(
                "Across mismatch draws the model chooses the codes below (counts of draws by chosen code, "
                f"and of first failing code from 0 to 7, then the dies on which no code failed). Source: model, "
                f"bench {MODEL_BENCH}; {self.run}.",
                "",
                table(["corner"] + [f"code {code}" for code in CODES] + ["first failing code 0..7, none"],
                      model_rows),
                "",
            )
        else:
            self.say("The chosen code across mismatch draws (model): not built. The model bench left no "
                     f"summary.json under `build/signoff/tulse/spec/{MODEL_BENCH}/` in this run.", "")

    def access(self):
        delays, access, rows = {}, {}, []
        names = [f"sae_ps_{code}" for code in CODES]
        for corner in self.order:
            figures = read_figures(self.replica_spec / "replica" / corner / "run.log", names)
            delays[corner] = [figures[name] / 1000 for name in names]
            access[corner] = read_figures(self.spec / "macro" / corner / "post.log", ["access_ns"])["access_ns"]
            rows.append([corner] + [number(delay, 3) for delay in delays[corner]]
                        + [f"{number(access[corner], 3)} at code {self.codes[corner]}"])
        replica_cells = extracted_cells(self.replica_spec / "replica" / "tt" / "cells.spice")
        if "tulse_replica" not in replica_cells:
            raise InputError("the replica bench did not simulate the extracted tulse_replica")
        plot_access(self.plt, self.doc / "datasheet_access.png", delays, access, self.codes, self.order)
        self.say(
            "## Read access against code",
            "",
            "Each code switches more replica cells onto the replica bitline, so sense enable fires sooner. "
            "The lines give the delay from RWL to SAE of the replica path alone, at each code, loaded by 16 "
            "sense registers (replica bench, extracted layout, capacitance only, "
            f"{self.replica_run}). The stars give the whole macro's read access from CLK to Q at the code "
            f"its calibration chose (macro bench, {self.source('macro', self.order)}, {self.run}). The macro's "
            "access was measured at the chosen code alone, and the model's access is not plotted here.",
            "",
            "![read timing against code](datasheet_access.png)",
            "",
            table(["corner"] + [f"code {code} (ns)" for code in CODES] + ["CLK to Q (ns)"], rows),
            "",
        )
        self.model_agreement()

    def model_agreement(self):
        rows = []
        try:
            for corner in self.order:
                summary = read_model_summary(self.spec / MODEL_BENCH / corner / "summary.json",
                                             ("access_model", "access_tran", "access_err", "margin", "ber",
                                              "timing_margin", "access_dies"))
                rows.append([corner, number(summary["access_model"]), number(summary["access_tran"]),
                             number(summary["access_err"]), number(summary["margin"]), number(summary["ber"]),
                             number(summary["timing_margin"]),
                             " / ".join(number(part) for part in summary["access_dies"])])
        except ModelMissing as error:
            self.model_missing(error)
            rows = []
        self.say("### Model against transistors", "")
        if rows:
            self.say(
                "The model's read access beside the model bench's own short transistor read at the model's "
                f"code, and the least read '0' bitline margin over the draws (model, bench {MODEL_BENCH}; "
                f"{self.run}). The timing margin is the least slack of a read of 0 over the draws, and the "
                "access over dies is each draw's read access at its own chosen code, at the ripple's low level.",
                "",
                table(["corner", "model access (ns)", "transistor access (ns)", "difference (%)",
                       "least margin (mV)", "bit-error rate", "timing margin (ps)",
                       "access over dies, least / median / greatest (ns)"], rows),
                "",
            )
        else:
            self.say("Not built. The model bench has not run, so rows model_access and bl_margin_model are "
                     "not measured.", "")
        self.dies()

    def dies(self):
        """Whole-core dies of make dies, from the records that scripts/dies.py wrote into doc/dies."""
        self.say("### Transistor dies", "")
        records = sorted((self.doc / "dies").glob("*.json"))
        if not records:
            self.say("No transistor dies are recorded in `doc/dies` (make dies).", "")
            return
        rows, commits, model_runs = [], set(), set()
        for path in records:
            try:
                record = json.loads(path.read_text())
                dies, corner, commit = record["dies"], record["corner"], record["commit"]
                shares = record["model_shares"]
                chosen = [int(die["chosen"]) for die in dies]
                first = ["none" if die["first_fail"] is None else str(int(die["first_fail"])) for die in dies]
                access = [float(die["access_ns"]) for die in dies]
                margin = min(float(die["margin_mv"]) for die in dies)
                errors = sum(int(die["errors"]) for die in dies)
                own, at_dies = (shares[name]["at_dies_codes"] for name in ("own_phase", "dies_phase"))
            except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
                raise InputError(f"{path}: not a record of scripts/dies.py ({error!r})") from None
            if not dies:
                raise InputError(f"{path}: no dies")
            commits.add(commit)
            model_runs.add(record.get("model_run", f"the draws bench of {commit}"))
            share = ", ".join(f"{code}: {100 * own[code]:.1f} / {100 * at_dies[code]:.1f} %" for code in sorted(own))
            rows.append([corner, str(len(dies)), " ".join(map(str, chosen)), " ".join(first),
                         f"{number(min(access))}-{number(max(access))}", number(margin), str(errors), share])
        self.say(
            "Whole-core dies with mismatch in every transistor, each calibrating through tulse_cal and then "
            "reading the checkerboard and its inverse (macro bench, `make dies`, seeds 1 to n, outside CI; "
            f"transistors, on {' and '.join(sorted(commits))}). The last column gives the share of the model's "
            "1000 draws that choose each of the dies' codes, with each draw at its own ripple phase and with "
            f"every draw at the dies' phase (model of {' and '.join(sorted(model_runs))}).",
            "",
            table(["corner", "dies", "chosen codes", "first failing codes", "access (ns)", "least margin (mV)",
                   "errors", "model's draws at the dies' codes (own / dies' phase)"], rows),
            "",
        )

    def ber(self):
        self.say("## Bit-error rate against ripple", "")
        params = self.spec / MODEL_BENCH / "tt" / "params.json"
        try:
            if not params.is_file():
                raise ModelMissing(params)
            rates = []
            for ripple in MODEL_RIPPLES:
                out = self.build.parent / "datasheet" / f"ber_{ripple:g}"
                rates.append(run_model(params, ripple, self.draws, self.seed, out))
        except ModelMissing as error:
            self.model_missing(error)
            self.say("Not built. The model and its parameters from the model bench at tt are not in this "
                     "tree yet.", "")
            return
        changed = dirty(["model"])
        if changed:
            raise InputError(f"the model's code differs from HEAD ({', '.join(changed)}), so the sweep would "
                             "belong to no commit; commit it first")
        plot_ber(self.plt, self.doc / "datasheet_ber.png", MODEL_RIPPLES, rates, self.draws)
        self.say(
            f"The model at tt with its parameters from the model bench ({self.run}), run by the generator "
            f"with {self.draws} draws and seed {self.seed} at each ripple (`python -m model`, model code of "
            f"{resolve_commit('HEAD')}). The block runs take the supply 50 mV either side of the corner's, "
            "so the sweep ends at 100 mV peak to peak. Every read of a draw carries one ripple edge inside "
            "its window, so these rates are a stress figure, not the rate of a die in the field.",
            "",
            "![bit-error rate against ripple](datasheet_ber.png)",
            "",
            table(["ripple (mV)", "bit-error rate"],
                  [[number(1000 * ripple), number(rate)] for ripple, rate in zip(MODEL_RIPPLES, rates)]),
            "",
        )

    def butterfly(self):
        values = per_corner(self.values, "rsnm", "min")
        weakest, _ = worst(values, "min", self.order)
        shown = ["tt"] + ([weakest] if weakest != "tt" else [])
        curves, rows, zero_binds = {}, [], True
        for corner in self.order:
            folder = self.spec / "snm" / corner
            lobes = read_figures(folder / "post.log", ["rsnm0_mv", "rsnm1_mv", "rsnm_mv"])
            rows.append([corner, number(lobes["rsnm0_mv"], 4), number(lobes["rsnm1_mv"], 4),
                         number(lobes["rsnm_mv"], 4)])
            zero_binds = zero_binds and lobes["rsnm0_mv"] <= lobes["rsnm1_mv"]
            if corner in shown:
                try:
                    curves[corner] = (snm.read_curve(folder / "snm_schmitt_up.txt"),
                                      snm.read_curve(folder / "snm_schmitt_down.txt"),
                                      snm.read_curve(folder / "snm_inverter.txt"))
                except (snm.CurveError, OSError) as error:
                    raise InputError(str(error)) from None
        plot_butterfly(self.plt, self.doc / "datasheet_butterfly.png", curves)
        same = [corner for corner, (up, down, _) in curves.items() if same_curve(up, down)]
        same_text = ""
        if same:
            same_text = (f" At {' and '.join(same)} the two sweep directions of the Schmitt inverter gave the "
                         "same curve within 1 mV, because ngspice's dc analysis does not hold the state across "
                         "the snap. A transient ramp shows the hysteresis, so the stored '1' lobe, judged on the "
                         "rising branch, is understated.")
            if zero_binds:
                same_text += (" At every corner the read SNM rests on the stored '0' lobe, which the rising "
                              "branch bounds correctly.")
        self.say(
            "## Read stability",
            "",
            "The butterfly curves of one cell in the read condition, with its supply, wordline, WWL and "
            "bitline all at VDD less 50 mV: the Schmitt inverter's transfer swept in both directions and the "
            "standard inverter's. The read SNM is the side of the largest square in the smaller lobe. Shown "
            f"are tt and the corner of the least margin ({weakest}).{same_text}",
            "",
            "![butterfly curves](datasheet_butterfly.png)",
            "",
            table(["corner", "stored '0' lobe (mV)", "stored '1' lobe (mV)", "read SNM (mV)"], rows),
            "",
            f"Source: snm bench, {self.source('snm', list(curves))}, nominal devices; {self.run}. The mismatch "
            "figures are in the results (rsnm_mc).",
            "",
        )

    def drawn(self, report, cell, picture):
        """Area, wiring, DRC and LVS of a drawn block from its report; its picture must exist."""
        area = report["figures"].get(f"{cell}.area_um2")
        wiring = report["figures"].get(f"{cell}.wiring_fF")
        for value in (area, wiring):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise InputError(f"the {report['name']} report has no positive {cell}.area_um2 and wiring_fF")
        checks = report["checks"]
        drc = checks.get("drc", {}).get("status", "not run")
        lvs = checks.get("lvs", {}).get("status", "not run")
        if not (self.doc / picture).is_file():
            raise InputError(f"{self.doc / picture}: missing; make it with make layout-png")
        return area, wiring, drc, lvs

    def layout(self):
        area, wiring, drc, lvs = self.drawn(self.replica_report, "tulse_replica", "replica_layout.png")
        self.say(
            "## Replica path layout",
            "",
            "The replica path (replica cells in binary groups, load, code switches, detector and SAE driver) "
            "is drawn in Magic under logic rules. The array is drawn too (next section), and the periphery "
            "is not.",
            "",
            "![replica path layout](replica_layout.png)",
            "",
            table(["figure", "value"], [
                ["area", f"{number(area, 5)} um²"],
                ["extracted wiring capacitance", f"{number(wiring, 4)} fF"],
                ["DRC", drc],
                ["LVS", lvs],
            ]),
            "",
            f"Source: extracted layout, {self.replica_run}. "
            + self.picture_text("doc/replica_layout.png", "layout/tulse_replica.tcl", self.replica_commit),
            "",
        )

    def array_layout(self):
        area, wiring, drc, lvs = self.drawn(self.array_report, "tulse_array", "array_layout.png")

        log = self.spec / WIRING_BENCH / "tt" / "command.log"
        try:
            lines = read_wiring(log)
            bitline = f"{number(lines['c_bl_wire_ff'], 4)} fF"
            wordline = f"{number(lines['c_wl_wire_ff'], 4)} fF"
            wiring_source = (f"The line wirings come from the {WIRING_BENCH} bench at tt, which sums them from the "
                             "extraction that the whole-core benches simulate (extracted layout, lumped to "
                             f"ground), {self.run}.")
        except ModelMissing as error:
            self.model_missing(error)
            bitline = wordline = "not built"
            wiring_source = (f"The line wirings are not built, because the {WIRING_BENCH} bench left no "
                             f"`{log.name}` at tt in {self.run}.")

        self.say(
            "## Array layout",
            "",
            "The array is drawn in Magic from the kit's device generators (`layout/tulse_array.tcl`) as 16 "
            "columns by 17 rows. Rows 0 to 15 are tulse_cell, and row 16, farthest from the sense stage, is "
            "the calibration row of tulse_ccell. The area per bit divides the whole array, calibration row "
            f"included, by the {USER_BITS} user bits. A line's wiring counts every extracted capacitor that "
            "touches it, coupling ones in full.",
            "",
            "![array layout](array_layout.png)",
            "",
            table(["figure", "value"], [
                ["area", f"{number(area, 5)} um²"],
                ["area per user bit", f"{number(area / USER_BITS, 4)} um²"],
                ["extracted wiring capacitance, whole array", f"{number(wiring, 4)} fF"],
                ["wiring of one bitline (BL0)", bitline],
                ["wiring of one wordline (WL0)", wordline],
                ["DRC", drc],
                ["LVS", lvs],
            ]),
            "",
            f"Source: extracted layout, {self.array_run}. {wiring_source} "
            + self.picture_text("doc/array_layout.png", "layout/tulse_array.tcl", self.array_commit),
            "",
        )

    def picture_text(self, path, script_path, commit):
        picture = last_change(path)
        script = last_change(script_path, commit)
        if not picture or not script or dirty([path]):
            return "The picture (`make layout-png`) is not the committed one, so its commit is unknown."
        if is_ancestor(script, picture):
            return (f"The picture (`make layout-png`) was committed in {picture}, with or after the last change "
                    f"of the layout script before the run ({script}).")
        return (f"The picture (`make layout-png`) was committed in {picture}, before the layout script's last "
                f"change ({script}), so it may not show the layout that was run.")

    def missing(self):
        if not self.missing_model:
            return
        self.say(
            "## Not built",
            "",
            "The model has not run, so the sections that rest on it print \"not built\". The inputs that "
            "were looked for and are missing:",
            "",
        )
        self.say(*[f"- `{path}`" for path in dict.fromkeys(self.missing_model)])
        self.say("")

    def write(self):
        self.plt = plot_setup()
        self.heading()
        self.runs()
        self.pins()
        self.conditions()
        self.results()
        self.calibration()
        self.access()
        self.ber()
        self.butterfly()
        self.layout()
        self.array_layout()
        self.missing()
        self.out.write_text("\n".join(self.lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=ROOT / "build" / "signoff", type=pathlib.Path)
    parser.add_argument("--run", help="commit of the signoff runs in --build, where make test left no record")
    parser.add_argument("--out", default=ROOT / "doc" / "datasheet.md", type=pathlib.Path)
    parser.add_argument("--draws", default=1000, type=int)
    parser.add_argument("--seed", default=1, type=int)
    parser.add_argument("--allow-missing-model", action="store_true",
                        help="print the sections that need the model as not built instead of failing")
    args = parser.parse_args(argv)
    if args.draws <= 0:
        parser.error("--draws must be a positive count")
    try:
        sheet = Sheet(args.build, args.run, args.out, args.allow_missing_model, args.draws, args.seed)
        sheet.write()
    except ModelMissing as error:
        print(f"datasheet: the model's input {error} (the model has not run); --allow-missing-model "
              "prints its sections as not built", file=sys.stderr)
        return 1
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in dict.fromkeys(sheet.missing_model):
        print(f"datasheet: not built, no {path}", file=sys.stderr)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
