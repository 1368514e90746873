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

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import snm  # noqa: E402

plt.rcParams.update({"font.size": 8, "figure.dpi": 100, "savefig.dpi": 100})
RUNS = ("tulse", "replica", "array")
CODES = range(8)
USER_BITS = 256
DRAWS, SEED = 1000, 1
DRAWN = ("tulse_replica", "tulse_array")
# The block runs cover VDD +- 50 mV, and the model refuses a wider ripple.
RIPPLES = (0.0, 0.025, 0.05, 0.075, 0.1)

# what each bench simulates, and the drawn blocks it must take from their extractions
BENCHES = {"sim": ("whole core", DRAWN), "snm": ("one cell", ()), "wm1": ("one cell", ()),
           "replica": ("replica path alone", DRAWN[:1]), "array": ("array alone", DRAWN[1:]),
           **dict.fromkeys(("macro", "leak", "power", "ripplewin"), ("whole core with tulse_cal", DRAWN))}
# The draws bench simulates blocks too, but the figures of both are the model's.
MODEL_ONLY = ("model", "draws")
MODEL_KEYS = {"ber": "ber", "chosen_hist": "chosen_code_histogram",
              "first_fail_hist": "first_failing_code_histogram", "access_model": "access_model_ns",
              "access_tran": "access_tran_ns", "access_err": "access_err_pct", "margin": "least_margin_mv",
              "timing_margin": "timing_margin_ps", "access_dies": "access_over_dies_ns"}
TIMING = {"access_ns": "CLK to Q (ns)", "budget_clk_wl_ns": "CLK to WL (ns)", "budget_wl_sae_ns": "WL to SAE (ns)",
          "budget_sae_q_ns": "SAE to Q (ns)", "cal_cycles": "calibration (cycles)"}

PINS = """\
CLK | digital | in | clock, 50 MHz in every bench, rising edge active
RST_N | digital | in | asynchronous reset, active low, calibration starts when it rises
CAL_REQ | digital | in | a rising edge sampled on CLK starts a calibration, then it must be low again
CEN | digital | in | cycle enable, active low, high is standby
WEN | digital | in | low writes, high reads
A[3:0] | digital | in | word address
D[15:0] | digital | in | write data
Q[15:0] | digital | out | read data, changes only when a read's sense enable fires and holds until the next read
READY | digital | out | high once calibration has set the code, and the user port is passed through from then on
FAULT | digital | out | high if the 1s of the calibration row do not read back or code 0 already fails
CLAMP | digital | out | high if calibration pinned the code at 0 or 7
VDD | supply | in | periphery and replica, 1.62 to 1.98 V
VDDA | supply | in | cells, bitline precharge and WWL drivers, 1.62 to 1.98 V, at VDD
VSS | ground | in | 0 V"""


class InputError(Exception):
    pass


class ModelMissing(InputError):
    """An input that only the model makes, absent because the model has not run."""

    def __init__(self, path, text="missing"):
        super().__init__(f"{path}: {text}")
        self.path = path


# checked readers

def read(path, model=False):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelMissing(path) if model else InputError(f"{path}: missing")
    try:
        return json.loads(path.read_text()) if path.suffix == ".json" else path.read_text(errors="replace")
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None


def finite(value, where, text=True):
    """A finite float from a log's text, or with text=False from a JSON number alone."""
    try:
        kinds = (int, float, str) if text else (int, float)
        number = float(value) if isinstance(value, kinds) and not isinstance(value, bool) else math.nan
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise InputError(f"{where} = {value} is not a number")
    return number


def table_rows(path, lines, header, skip=0):
    """The lines of a table below its header and skip more, each exactly as wide as the header."""
    if not lines or not header(lines[0]):
        raise InputError(f"{path}: not the table that signoff writes (header {lines[0] if lines else 'missing'})")
    for number, cells in enumerate(lines[1 + skip:], 2 + skip):
        if len(cells) != len(lines[0]):
            raise InputError(f"{path}: table line {number} has {len(cells)} cells, not {len(lines[0])}")
    return lines[1 + skip:]


def read_figures(path, names, model=False):
    found = {}
    for name, text in re.findall(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(\S+)", read(path, model), re.M):
        found.setdefault(name, []).append(text)
    for name in names:
        if len(found.get(name, [])) != 1:
            raise InputError(f"{path}: {name} is printed {len(found.get(name, []))} times, not once")
    return {name: finite(found[name][0], f"{path}: {name}") for name in names}


def read_values(path):
    lines = table_rows(path, list(csv.reader(read(path).splitlines())),
                       lambda header: header == ["row", "where", "value", "unit", "netlist"])
    return [{"row": row, "where": where, "value": finite(value, f"{path}: {row} at {where}")}
            for row, where, value, _, _ in lines]


def read_table(path):
    """(about, limit, status) of each line of signoff's table.md, where a | inside a cell is written \\|."""
    lines = [[cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
             for line in read(path).splitlines() if line.startswith("|")]
    lines = table_rows(path, lines, lambda header: header[1:2] == ["Limit"] and header[-1] == "Status", skip=1)
    return [(cells[0], cells[1], cells[-1]) for cells in lines]


def extracted_cells(path):
    lines = read(path).splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise InputError(f"{path}: not a signoff cells file")
    # signoff marks its own extraction "by Magic" and one given with `extracted` "by the project"
    return sorted(line[2:].split(",")[0] for line in lines
                  if line.startswith("* ") and line.endswith((", extracted by Magic", ", extracted by the project")))


def read_model_summary(path, keys=("ber",)):
    summary, figures = read(path, model=True), {}
    for key in keys:
        if MODEL_KEYS[key] not in summary:
            raise InputError(f"{path}: no '{MODEL_KEYS[key]}'")
        value, where = summary[MODEL_KEYS[key]], f"{path}: {MODEL_KEYS[key]}"
        if key.endswith("_hist"):
            # The first failing code has a ninth count, for the draws on which no code failed.
            size = len(CODES) + (key == "first_fail_hist")
            if not (isinstance(value, list) and len(value) == size
                    and all(type(count) is int and count >= 0 for count in value) and sum(value)):
                raise InputError(f"{where} = {value!r} is not {size} counts of dies")
            figures[key] = value
        elif key in ("margin", "access_dies"):
            parts = ("min",) if key == "margin" else ("min", "median", "max")
            numbers = [finite(value[part], where, False) for part in parts if isinstance(value, dict) and part in value]
            if len(numbers) != len(parts) or numbers != sorted(numbers):
                raise InputError(f"{where} = {value!r} has no {', '.join(parts)} in that order")
            figures[key] = numbers if key == "access_dies" else numbers[0]
        else:
            figures[key] = finite(value, where, False)
    return figures


# rows and corners

def limits(row):
    """Side, limit, and the limit as signoff's table prints it (at most 0.521)."""
    side = "min" if "min" in row else "max"
    if side not in row:
        raise InputError(f"row {row['name']} has no limit")
    return side, row[side], f"at {'least' if side == 'min' else 'most'} {row[side]:.7g}"


def place(where):
    """Corner and condition of a values.csv place: 'ss vdd=1.5' gives ('ss', 'vdd=1.5')."""
    corner, _, condition = where.split(",")[0].strip().partition(" ")
    return corner, condition.strip()


def per_corner(records, row, side):
    """{corner: value} of one row, the worse end where a corner has several (a 3 sigma band)."""
    values = {}
    for record in records:
        if record["row"] == row:
            corner = place(record["where"])[0]
            values[corner] = (min if side == "min" else max)(values.get(corner, record["value"]), record["value"])
    return values


def worst(values, side, order):
    """(corner, value) of the worst value, the first corner in order on a tie."""
    corners = [corner for corner in order if corner in values]
    if not corners:
        raise InputError(f"no value at any of the corners {', '.join(order)} (got {', '.join(values) or 'none'})")
    corner = (min if side == "min" else max)(corners, key=values.get)
    return corner, values[corner]


# provenance

def git(*args, repo=ROOT, text=True):
    return subprocess.run(["git", "-C", str(repo), *args], capture_output=True, text=text)


def dirty(*paths):
    return [line[3:] for line in git("status", "--porcelain", "--", *paths).stdout.splitlines()]


def resolve_commit(commit, repo=ROOT):
    shown = git("rev-parse", "--short", f"{commit}^{{commit}}", repo=repo)
    if shown.returncode:
        raise InputError(f"'{commit}' is not a commit of this repository")
    return shown.stdout.strip()


def provenance(report, path, record, given=None, repo=ROOT):
    """(commit, how it is known, tracked inputs, untracked inputs) of the run that wrote a report."""
    if record.is_file():
        lines = read(record).splitlines()
        fields = {key: value.strip() for key, _, value in (line.partition(" ") for line in lines)}
        if len(lines) != 3 or sorted(fields) != ["commit", "report", "tree"] or not all(fields.values()) \
                or fields["tree"] not in ("clean", "modified"):
            raise InputError(f"{record}: cannot read it as lines of commit, tree (clean or modified) and report")
        if hashlib.sha256(path.read_bytes()).hexdigest() != fields["report"]:
            raise InputError(f"{path} is not the report recorded in {record}; a later run replaced it")
        if fields["tree"] != "clean":
            raise InputError(f"{record}: the run was made on a work tree with uncommitted changes, "
                             "so its figures belong to no commit")
        commit, how = resolve_commit(fields["commit"], repo), "recorded by make test"
        if given and resolve_commit(given, repo) != commit:
            raise InputError(f"RUN={given} but {record} records {commit}")
    elif given:
        commit, how = resolve_commit(given, repo), f"given as RUN={given}"
    else:
        raise InputError(f"no record of the commit of {path} ({record} is written by make test); "
                         "name the commit with RUN=")

    tracked, untracked, differ = [], [], []
    for name, digest in sorted(report["inputs"].items()):
        shown = git("show", f"{commit}:{name}", repo=repo, text=False)
        (untracked if shown.returncode else tracked).append(name)
        if not shown.returncode and hashlib.sha256(shown.stdout).hexdigest() != digest:
            differ.append(name)
    if differ or not tracked:
        raise InputError(f"the {report['name']} report was not made from {commit}: "
                         + (f"{', '.join(differ)} differ" if differ else "none of its inputs is tracked there"))
    return commit, how, tracked, untracked


def read_config(path, commit, repo=ROOT):
    """A configuration and its included file as they stood at the run's commit."""
    def load(name):
        shown = git("show", f"{commit}:{name}", repo=repo)
        if shown.returncode:
            raise InputError(f"{name} is not in commit {commit}")
        return tomllib.loads(shown.stdout)

    config = load(path)
    for row in config.get("spec", []):
        row["own"] = True
    included = load(config["include"]) if "include" in config else {}
    return {**included, **config, **{key: included.get(key, []) + config.get(key, []) for key in ("corner", "spec")}}


class Run:
    def __init__(self, build, name, given):
        path, self.spec, self.netlists = build / name / "report.json", build / name / "spec", {}
        self.report = read(path)
        missing = [key for key in ("name", "verdict", "figures", "checks", "inputs") if key not in self.report]
        if missing:
            raise InputError(f"{path}: no {', '.join(missing)}")
        self.values, self.table = read_values(self.spec / "values.csv"), read_table(self.spec / "table.md")
        self.commit, self.how, self.tracked, self.untracked = provenance(self.report, path, build / f"{name}.run",
                                                                         given)
        self.config = read_config(f"signoff/{name}.toml", self.commit)
        self.label = f"signoff run signoff/{name}.toml on {self.commit}"

    def status(self, row):
        # Rows may share their about text (the array's far reads differ only in corner and limit).
        found = [status for about, limit, status in self.table
                 if about == (row.get("about") or row["name"]) and limit == limits(row)[2]]
        if len(found) != 1:
            raise InputError(f"{self.spec / 'table.md'}: {len(found)} lines for row {row['name']}, not one")
        return found[0]

    def figures(self, bench, corners, names, log="run.log"):
        return {corner: read_figures(self.spec / bench / corner / log, names) for corner in corners}

    def line(self):
        """Label, verdict with every check and item that did not pass, commit and netlists."""
        verdict = [self.report["verdict"]]
        for name, check in self.report["checks"].items():
            items = [f"{item['name']} {item['status']}" for item in check.get("items", [])
                     if item.get("status") != "pass"]
            if check.get("status") not in ("pass", "n/a"):
                verdict.append(f"{name} {check.get('status')}" + (f" ({', '.join(items)})" if items else ""))
        return [self.label, "; ".join(verdict), self.how, ", ".join(self.netlists)]


# the model

def run_model(params, ripple, out, root=ROOT):
    if not (root / "model" / "__main__.py").is_file():
        raise ModelMissing(root / "model" / "__main__.py", "the model package is not in this tree")
    command = [sys.executable, "-m", "model", "--params", str(params), "--ripple", f"{ripple:g}",
               "--draws", str(DRAWS), "--seed", str(SEED), "--out", str(out)]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if done.returncode:
        raise InputError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return read_model_summary(pathlib.Path(out) / "summary.json")["ber"]


def same_curve(first, second, tolerance=1e-3):
    """True when two sweeps of one transfer curve agree at every input level they share."""
    levels = dict(first)
    shared = [(levels[x], y) for x, y in second if x in levels]
    return len(shared) >= len(first) // 2 and all(abs(a - b) <= tolerance for a, b in shared)


# document

def number(value, digits=3):
    return str(int(value)) if value == int(value) and abs(value) < 1e6 else f"{value:.{digits}g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(map(str, row)) + " |" for row in rows])


class Sheet:
    def __init__(self, build, commit, out, allow_missing_model):
        self.build, self.out, self.doc = pathlib.Path(build), pathlib.Path(out), pathlib.Path(out).parent
        self.allow_missing_model, self.missing_model, self.lines, self.figures = allow_missing_model, [], [], []
        self.tulse, self.replica, self.array = (Run(self.build, name, commit) for name in RUNS)
        self.corners = {corner["name"]: corner for corner in self.tulse.config["corner"]}
        self.order = list(self.corners)
        self.titles = {name: f"{name}, {corner['vdd']:.2f} V, {corner['temp']} C"
                       for name, corner in self.corners.items()}

    def say(self, *paragraphs):
        self.lines += [line for paragraph in paragraphs if paragraph for line in (paragraph, "")]

    def optional(self, read, fallback=None):
        """What read() returns, or fallback when an input of the model is missing and that is allowed."""
        try:
            return read()
        except ModelMissing as error:
            if not self.allow_missing_model:
                raise
            path = pathlib.Path(error.path)
            self.missing_model.append(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path))
            return fallback

    def model(self, *keys):
        return self.optional(lambda: {corner: read_model_summary(self.tulse.spec / "model" / corner / "summary.json",
                                                                 keys) for corner in self.order}, {})

    def source(self, run, bench, folders):
        """How a bench's runs in the named folders simulated the macro, for example 'schematic, one cell'."""
        if bench in MODEL_ONLY:
            run.netlists["model"] = None
            return "model"
        kind, needed = BENCHES.get(bench, (bench, ()))
        texts = []
        for folder in folders:
            path = run.spec / bench / folder / "cells.spice"
            cells = [cell for cell in extracted_cells(path) if cell in DRAWN]
            lacking = [cell for cell in needed if cell not in cells]
            if lacking:
                raise InputError(f"{path}: the {bench} bench ran without the extracted {' and '.join(lacking)}")
            cells = " and ".join(cells)
            run.netlists[f"transistors with {cells} extracted" if cells else "schematic"] = None
            texts.append(f"transistors, {kind}, {cells} extracted" if cells else f"schematic, {kind}")
        return "; ".join(dict.fromkeys(texts))

    def plot(self, name, size, columns=1, lines=1):
        figure, axes = plt.subplots(lines, columns, figsize=size, squeeze=False)
        self.figures.append((figure, self.doc / f"datasheet_{name}.png"))
        return axes

    # sections

    def conditions(self):
        timing = self.tulse.figures("macro", self.order, TIMING, "post.log")
        self.say(
            "# TULSE datasheet",
            "<!-- generated by scripts/datasheet.py (make datasheet) from the signoff runs in build/signoff. "
            "Edit the generator, not this file. -->",
            "TULSE is a 256-bit synchronous SRAM macro for SKY130 (16 words of 16 bits, one read/write port) with "
            "single-ended Schmitt-trigger 8T cells, timed by a replica bitline that calibrates itself after reset.",
            "## Pins",
            "The macro is tulse_cal (port mux and calibration) in front of tulse_core. Digital pins swing from VSS "
            "to VDD, and inputs are captured on the rising edge of CLK.",
            table(["pin", "type", "direction", "function and limits"], [pin.split(" | ") for pin in PINS.splitlines()]),
            "## Operating conditions",
            "The specification allows 1.62 to 1.98 V and -20 to 85 C with 1.8 V devices only. Every row is judged "
            "at these corners unless it names fewer.",
            table(["corner", "process", "VDD (V)", "temperature (C)", "resistors", "capacitors"],
                  [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", corner["temp"],
                    corner.get("res", "nominal"), corner.get("cap", "nominal")] for corner in self.corners.values()]),
            "Unless a table says otherwise, the whole-core benches run at 50 MHz with a 100 mV peak-to-peak square "
            "ripple (200 ps edges, 7.3 MHz, unrelated to the clock) on VDD and VDDA, each fed through 0.5 ohm. "
            "Inputs and CLK come through sky130_fd_sc_hd__buf_4 buffers, and each Q drives a "
            "sky130_fd_sc_hd__dfxtp_1 D pin and 10 fF of wire.",
            "## Timing",
            "Read access runs from the rising edge of CLK at the core to the last Q bit crossing VDD/2, over every "
            "read of the checkerboard and its inverse after calibration. Calibration is counted in clock cycles from "
            "the release of RST_N until READY rises. Set-up and hold times are not characterized.",
            table(["corner", *TIMING.values()],
                  [[self.titles[corner], *map(number, figures.values())] for corner, figures in timing.items()]),
            f"Source: macro bench, {self.source(self.tulse, 'macro', self.order)} ({self.tulse.label}).",
        )

    def spec_rows(self, run, panels):
        """A line for each row of a configuration: figure at each corner, worst, signoff's status and source."""
        pending = {item["name"]: item.get("pending") for item in run.report["checks"].get("spec", {}).get("items", [])}
        lines = []
        for row in run.config["spec"]:
            (side, limit, _), unit, bench = limits(row), row.get("unit", ""), row["figure"].split(".")[0]
            records = [record for record in run.values if record["row"] == row["name"]]
            values = per_corner(records, row["name"], side)
            if len(values) > 1 and unit not in ("bits", "flag"):
                panels.append((row["name"] + ", mean - 3 sigma" * bool(row.get("statistic")), unit, values, side,
                               limit))
            name = " at ".join([row["name"], *sorted({place(record["where"])[1] for record in records} - {""})])
            if row.get("statistic"):
                name += f", {row['statistic'].replace('3sigma', 'mean minus 3 sigma')} of {row['samples']} samples"
            labels = [f"at {'least' if side == 'min' else 'most'} {number(limit)}", unit,
                      "(project)" * bool(row.get("own")), "(stretch)" * bool(row.get("stretch"))]

            folders = []
            for record in records:
                corner, condition = place(record["where"])
                folders.append(corner + f"_{condition.replace('=', '_')}" * bool(condition)
                               + "_sample_1" * bool(row.get("samples")))
                if bench not in MODEL_ONLY and not (run.spec / bench / folders[-1]).is_dir():
                    raise InputError(f"{run.spec / bench / folders[-1]}: no run folder for row {row['name']}")
            worst_text, source = "not measured", f"{bench} bench, no run"
            if values:
                corner, value = worst(values, side, self.order)
                worst_text, source = f"{number(value, 4)} ({corner})", self.source(run, bench, dict.fromkeys(folders))
            lines.append([name, " ".join(filter(None, labels)),
                          *[number(values[corner], 4) if corner in values else "" for corner in self.order],
                          worst_text, f"open: {pending[row['name']]}" if pending.get(row["name"]) else run.status(row),
                          source])
        return lines

    def results(self):
        header, panels = ["row", "limit", *self.order, "worst", "signoff status", "source"], []
        rows, replica_rows, array_rows = (self.spec_rows(run, panels) for run in (self.tulse, self.replica, self.array))
        normal = {corner: figures["far_normal_read_ns"]
                  for corner, figures in self.array.figures("array", self.order, ["far_normal_read_ns"]).items()}
        corner, value = worst(normal, "max", self.order)
        array_rows.append(["far_normal_read (printed)", "none", *[number(normal[name], 4) for name in self.order],
                           f"{number(value, 4)} ({corner})", "", self.source(self.array, "array", self.order)])
        fewer = [[row["name"], ", ".join(row["corners"]), row.get("reason") or row.get("about", "")]
                 for row in self.tulse.config["spec"] if len(row.get("corners", self.order)) < len(self.order)]
        spec = self.tulse.report["checks"].get("spec", {})
        open_rows = ", ".join(item["name"] for item in spec.get("items", []) if item.get("pending"))

        axes = self.plot("rows", (8, 2.1 * ((len(panels) + 3) // 4)), 4, (len(panels) + 3) // 4)
        for axis, (title, unit, values, side, limit) in zip(axes.flat, panels):
            axis.bar([corner for corner in self.order if corner in values],
                     [values[corner] for corner in self.order if corner in values], color="tab:blue")
            axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
            axis.set_title(f"{title} ({side} {number(limit)} {unit})", fontsize=6)
            axis.set_ylabel(unit)
            axis.tick_params(labelsize=6)
        for axis in list(axes.flat)[len(panels):]:
            axis.axis("off")

        self.say(
            "## Results",
            f"The table gives every row at each corner ({self.tulse.label}). Limits marked (project) are the "
            "project's own, and an empty cell is a corner the row does not name. Signoff writes \"met on the "
            "schematic\" even for the whole-core rows, because only the replica path and the array are simulated "
            "from their extractions.",
            table(header, rows),
            open_rows and f"Rows {open_rows} are open: each misses its limit or was not measured in this run, and "
            "stands in `signoff/pending` with its reason. No release is cut while they are.",
            *[f"Signoff: {note}." for note in spec.get("notes", []) if note.startswith("not run")],
            fewer and "These rows are judged at fewer corners:", fewer and table(["row", "corners", "reason"], fewer),
            f"The replica configuration's own rows ({self.replica.label}):",
            table(header, replica_rows),
            f"The array configuration times the far read of a 0 from the calibration row (row 16, column 0) at each "
            f"corner ({self.array.label}), from WL16 at half the supply until BL0 is 150 mV below the sense trip, "
            "with the column's other cells at 1. "
            "The limits are the WL to SAE budgets of the CI run of a291ea8, which assumed the estimated bitline wire "
            "and are therefore tighter than the timing table's. The last line is a normal cell's read (row 15 into "
            "BL1), which no row judges.",
            table(header, array_rows),
            "The rows measured at more than one corner against their limits (dashed):",
            "![rows against their limits](datasheet_rows.png)",
            "TULSE has no feedback amplifier and no bias circuit, so no stability or bias start-up row applies. Its "
            "start-up is the calibration after reset (rows cal_startup and cal_clamp).",
        )

    def calibration(self):
        flags = {corner: list(map(int, figures.values())) for corner, figures in self.tulse.figures(
            "macro", self.order, ["cal_code", "cal_fault", "cal_clamp", "cal_cycles"], "post.log").items()}
        self.codes = {corner: code for corner, (code, *_) in flags.items()}
        for corner, code in self.codes.items():
            if code not in CODES:
                raise InputError(f"macro at {corner}: chosen code {code} outside 0..7")
        model = self.model("chosen_hist", "first_fail_hist")

        axes = self.plot("codes", (5 if model else 3, 2.8), 2 if model else 1)[0]
        axes[0].bar(self.order, self.codes.values(), color="tab:blue")
        axes[0].set(ylim=(0, 7.5), yticks=list(CODES), ylabel="chosen code")
        axes[0].set_title("macro bench (transistors)", fontsize=8)
        for index, (corner, figures) in enumerate(model.items()):
            width, counts = 0.8 / len(self.order), figures["chosen_hist"]
            axes[1].bar([code + (index - (len(self.order) - 1) / 2) * width for code in CODES],
                        [count / sum(counts) for count in counts], width=width, label=corner)
        if model:
            axes[1].set(xticks=list(CODES), xlabel="chosen code", ylabel="share of draws")
            axes[1].set_title("mismatch draws (model)", fontsize=8)
            axes[1].legend(fontsize=6)

        self.say(
            "## Calibration",
            "After reset the calibration writes 1s into the weak calibration row and reads them at code 0, then "
            "writes 0s and reads them at codes 0, 1, ... until a read returns a 1. It keeps the code two below that "
            "first failing code, so with FAULT and CLAMP low the first failing code is the chosen code plus two.",
            "![chosen replica code](datasheet_codes.png)",
            table(["corner", "chosen code", "first failing code", "FAULT", "CLAMP", "cycles"],
                  [[self.titles[corner], code, "" if fault or clamp else code + 2, fault, clamp, cycles]
                   for corner, (code, fault, clamp, cycles) in flags.items()]),
            f"Source: macro bench, {self.source(self.tulse, 'macro', self.order)}, with the 100 mV ripple running "
            f"through the calibration ({self.tulse.label}).",
            "The model's mismatch draws give these counts by chosen code, and by first failing code from 0 to 7 "
            f"followed by the draws on which no code failed (model, bench model, {self.tulse.label})." if model else
            "The model's chosen codes are not built, because the model bench left no summary.json in this run.",
            model and table(["corner", *[f"code {code}" for code in CODES], "first failing code 0..7, none"],
                            [[corner, *figures["chosen_hist"], " ".join(map(str, figures["first_fail_hist"]))]
                             for corner, figures in model.items()]),
        )

    def access(self):
        delays = {corner: [value / 1000 for value in figures.values()] for corner, figures in
                  self.replica.figures("replica", self.order, [f"sae_ps_{code}" for code in CODES]).items()}
        access = {corner: figures["access_ns"]
                  for corner, figures in self.tulse.figures("macro", self.order, ["access_ns"], "post.log").items()}
        model = self.model("access_model", "access_tran", "access_err", "margin", "ber", "timing_margin",
                           "access_dies")

        axis = self.plot("access", (6.2, 3.2))[0][0]
        for corner in self.order:
            line, = axis.plot(list(CODES), delays[corner], marker="o", markersize=3, label=f"{corner}, RWL to SAE")
            axis.plot([self.codes[corner]], [access[corner]], marker="*", markersize=9, color=line.get_color(),
                      linestyle="none")
        axis.plot([], [], marker="*", color="grey", linestyle="none", label="CLK to Q at the chosen code")
        axis.set(xlabel="replica code", ylabel="ns", xticks=list(CODES))
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1))

        self.say(
            "## Read access against code",
            "Each code switches more replica cells onto the replica bitline, so sense enable fires sooner. The lines "
            "are the replica path's delay from RWL to SAE, and the stars are the whole macro's access at the code "
            "its calibration chose, the only code at which it was measured.",
            "![read timing against code](datasheet_access.png)",
            table(["corner", *[f"code {code} (ns)" for code in CODES], "CLK to Q (ns)"],
                  [[corner, *map(number, delays[corner]), f"{number(access[corner])} at code {self.codes[corner]}"]
                   for corner in self.order]),
            f"Source: replica bench, {self.source(self.replica, 'replica', self.order)}, capacitance only, loaded by "
            f"16 sense registers ({self.replica.label}). CLK to Q from the macro bench, "
            f"{self.source(self.tulse, 'macro', self.order)} ({self.tulse.label}).",
            "### Model against transistors",
            f"The model's read access is set beside the model bench's own short transistor read at the model's code "
            f"(model, bench model, {self.tulse.label}). The margins are the least over the draws for a read of 0, "
            "and the access over dies is each draw's access at its own chosen code at the ripple's low level."
            if model else
            "Not built, because the model bench has not run. Rows model_access and bl_margin_model are not measured.",
            model and table(["corner", "model access (ns)", "transistor access (ns)", "difference (%)",
                             "least margin (mV)", "bit-error rate", "timing margin (ps)",
                             "access over dies, least / median / greatest (ns)"],
                            [[corner, *map(number, list(figures.values())[:6]),
                              " / ".join(map(number, figures["access_dies"]))] for corner, figures in model.items()]),
        )

    def dies(self):
        rows, commits, models = [], set(), set()
        for path in sorted((self.doc / "dies").glob("*.json")):
            try:
                record = read(path)
                dies, shares = record["dies"], record["model_shares"]
                access = [finite(die["access_ns"], f"{path}: access_ns", False) for die in dies]
                own, at_dies = ({code: finite(share, f"{path}: {name}", False)
                                 for code, share in shares[name]["at_dies_codes"].items()}
                                for name in ("own_phase", "dies_phase"))
                rows.append([record["corner"], len(dies), " ".join(str(int(die["chosen"])) for die in dies),
                             " ".join("none" if die["first_fail"] is None else str(int(die["first_fail"]))
                                      for die in dies), f"{number(min(access))}-{number(max(access))}",
                             number(min(finite(die["margin_mv"], f"{path}: margin_mv", False) for die in dies)),
                             sum(int(die["errors"]) for die in dies),
                             ", ".join(f"{code}: {100 * own[code]:.1f} / {100 * at_dies[code]:.1f} %"
                                       for code in sorted(own))])
                commits.add(record["commit"])
                # make dies writes no model_run, as its shares come from the draws bench of its own run
                models.add(record.get("model_run", f"the draws bench of {record['commit']}"))
            except (InputError, KeyError, TypeError, ValueError) as error:
                raise InputError(f"{path}: not a record of scripts/dies.py ({error!r})") from None
        self.say(
            "### Transistor dies",
            "These are whole-core dies with mismatch in every transistor, each calibrating and then reading the "
            f"checkerboard and its inverse (macro bench, `make dies` outside CI, transistors, on "
            f"{' and '.join(sorted(commits))}). "
            "The last column is the share of the model's 1000 draws that choose each die's code, at each draw's own "
            f"ripple phase and at the dies' phase (model of {' and '.join(sorted(models))})." if rows else
            "No transistor dies are recorded in `doc/dies` (make dies).",
            rows and table(["corner", "dies", "chosen codes", "first failing codes", "access (ns)",
                            "least margin (mV)", "errors", "model's draws at the dies' codes (own / dies' phase)"],
                           rows),
        )

    def ber(self):
        params = self.tulse.spec / "model" / "tt" / "params.json"

        def sweep():
            if not params.is_file():
                raise ModelMissing(params)
            if (ROOT / "model").is_dir() and dirty("model"):
                raise InputError(f"the model's code differs from HEAD ({', '.join(dirty('model'))}), so the sweep "
                                 "would belong to no commit; commit it first")
            return [run_model(params, ripple, self.build.parent / "datasheet" / f"ber_{ripple:g}")
                    for ripple in RIPPLES]

        rates = self.optional(sweep)
        if not rates:
            return self.say("## Bit-error rate against ripple", "Not built, because the model and its parameters "
                            "from the model bench at tt are not in this tree yet.")
        axis = self.plot("ber", (4, 2.8))[0][0]
        seen = [(1000 * ripple, rate) for ripple, rate in zip(RIPPLES, rates) if rate > 0]
        none = [1000 * ripple for ripple, rate in zip(RIPPLES, rates) if rate == 0]
        floor = min(rate for _, rate in seen) / 10 if seen else 0
        if seen:
            axis.semilogy(*zip(*seen), "o-", color="tab:red", label="errors seen")
            axis.set_ylim(bottom=floor / 2)
        # A rate of zero has no place on a log axis, so we put those points at the floor, unconnected.
        if none:
            axis.plot(none, [floor] * len(none), "v", mfc="none", color="tab:red", label=f"no error in {DRAWS} draws")
        axis.set(xlabel="ripple, peak to peak (mV)", ylabel="bit-error rate")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=6)

        self.say(
            "## Bit-error rate against ripple",
            "These rates come from the model at tt, where every read of a draw takes one ripple edge inside its "
            "window, so they are a stress figure and not the rate of a die in the field. The sweep stops at 100 mV "
            "peak to peak because the block runs cover the corner's supply 50 mV either way.",
            "![bit-error rate against ripple](datasheet_ber.png)",
            table(["ripple (mV)", "bit-error rate"],
                  [[number(1000 * ripple), number(rate)] for ripple, rate in zip(RIPPLES, rates)]),
            f"Source: model (`python -m model`, code of {resolve_commit('HEAD')}) with {DRAWS} draws and seed {SEED} "
            f"at each ripple, on the parameters of the model bench ({self.tulse.label}).",
        )

    def butterfly(self):
        weakest = worst(per_corner(self.tulse.values, "rsnm", "min"), "min", self.order)[0]
        lobes = self.tulse.figures("snm", self.order, ["rsnm0_mv", "rsnm1_mv", "rsnm_mv"], "post.log")
        curves = {}
        for corner in dict.fromkeys(("tt", weakest)):
            try:
                curves[corner] = [snm.read_curve(self.tulse.spec / "snm" / corner / f"snm_{name}.txt")
                                  for name in ("schmitt_up", "schmitt_down", "inverter")]
            except (snm.CurveError, OSError) as error:
                raise InputError(str(error)) from None
            if not all(math.isfinite(value) for curve in curves[corner] for point in curve for value in point):
                raise InputError(f"{self.tulse.spec / 'snm' / corner}: a butterfly curve holds a nan")

        axes = self.plot("butterfly", (2.6 * len(curves), 2.6), len(curves))[0]
        for axis, (corner, (up, down, inverter)) in zip(axes, curves.items()):
            axis.plot(*zip(*up), label="Schmitt, Q rising")
            axis.plot(*zip(*down), "--", label="Schmitt, Q falling")
            axis.plot([q for _, q in inverter], [qb for qb, _ in inverter], label="inverter")
            axis.set_title(corner, fontsize=8)
            axis.set(xlabel="Q (V)", aspect="equal")
            axis.grid(alpha=0.3)
        axes[0].set_ylabel("QB (V)")
        axes[0].legend(fontsize=5)

        same = " and ".join(corner for corner, (up, down, _) in curves.items() if same_curve(up, down))
        note = same and (f" At {same} both sweep directions of the Schmitt inverter gave the same curve within 1 mV, "
                         "because ngspice's dc analysis does not hold the state across the snap, so the stored '1' "
                         "lobe (judged on the rising branch) is understated.")
        if same and all(lobe["rsnm0_mv"] <= lobe["rsnm1_mv"] for lobe in lobes.values()):
            note += " At every corner the read SNM is set by the stored '0' lobe, which the rising branch bounds."
        self.say(
            "## Read stability",
            "The plot shows the butterfly curves of one cell in the read condition (supply, wordline, WWL and "
            "bitline at VDD less 50 mV), with the Schmitt inverter swept both ways. The read SNM is the side of the "
            f"largest square in the smaller lobe. Shown are tt and the corner of the least margin ({weakest}).{note}",
            "![butterfly curves](datasheet_butterfly.png)",
            table(["corner", "stored '0' lobe (mV)", "stored '1' lobe (mV)", "read SNM (mV)"],
                  [[corner, *[number(value, 4) for value in lobe.values()]] for corner, lobe in lobes.items()]),
            f"Source: snm bench, {self.source(self.tulse, 'snm', list(curves))}, nominal devices "
            f"({self.tulse.label}). The mismatch figures are in the results (rsnm_mc).",
        )

    def layouts(self):
        log = self.tulse.spec / "draws" / "tt" / "command.log"
        wires = self.optional(lambda: read_figures(log, ["c_bl_wire_ff", "c_wl_wire_ff"], model=True))
        self.layout(self.replica, "tulse_replica", "Replica path layout",
                    "The replica path (replica cells in binary groups, load, code switches, detector and SAE driver) "
                    "is drawn in Magic under logic rules. The periphery is not drawn.",
                    lambda area, wiring: [["extracted wiring capacitance", wiring]])
        self.layout(self.array, "tulse_array", "Array layout",
                    "The array is drawn in Magic from the kit's device generators as 16 columns by 17 rows. Rows 0 to "
                    "15 are tulse_cell, and row 16, farthest from the sense stage, is the calibration row of "
                    "tulse_ccell. The area per bit divides the whole array, calibration row included, by the "
                    f"{USER_BITS} user bits. A line's wiring counts every extracted capacitor that touches it, "
                    "coupling ones in full.",
                    lambda area, wiring: [["area per user bit", f"{number(area / USER_BITS, 4)} um²"],
                                          ["extracted wiring capacitance, whole array", wiring],
                                          *[[f"wiring of one {line}", f"{number(wires[name], 4)} fF" if wires else
                                             "not built"] for line, name in (("bitline (BL0)", "c_bl_wire_ff"),
                                                                              ("wordline (WL0)", "c_wl_wire_ff"))]],
                    "The line wirings are summed by the draws bench at tt from the lumped extraction that the "
                    f"whole-core benches simulate ({self.tulse.label}). " if wires else "The line wirings are not "
                    f"built, because the draws bench left no `{log.name}` at tt in {self.tulse.label}. ")

    def layout(self, run, cell, title, text, rows, note=""):
        area, wiring = (finite(run.report["figures"].get(f"{cell}.{name}"),
                               f"the {run.report['name']} report's {cell}.{name}", False)
                        for name in ("area_um2", "wiring_fF"))
        picture = f"{cell.removeprefix('tulse_')}_layout.png"
        if min(area, wiring) <= 0:
            raise InputError(f"the {run.report['name']} report gives {cell} an area of {area} and a wiring of {wiring}")
        if not (self.doc / picture).is_file():
            raise InputError(f"{self.doc / picture}: missing; make it with make layout-png")

        # The picture is a committed file, so it can lag the layout script of the run.
        committed, changed = (git("log", "-1", "--format=%h", commit, "--", path).stdout.strip()
                              for commit, path in (("HEAD", f"doc/{picture}"), (run.commit, f"layout/{cell}.tcl")))
        if not committed or not changed or dirty(f"doc/{picture}"):
            when = "is not the committed one, so its commit is unknown."
        elif git("merge-base", "--is-ancestor", changed, committed).returncode == 0:
            when = (f"was committed in {committed}, with or after the layout script's last change before the run "
                    f"({changed}).")
        else:
            when = (f"was committed in {committed}, before the layout script's last change ({changed}), so it may "
                    "not show the layout that was run.")
        rows = [["area", f"{number(area, 5)} um²"], *rows(area, f"{number(wiring, 4)} fF")]
        rows += [[check.upper(), run.report["checks"].get(check, {}).get("status", "not run")]
                 for check in ("drc", "lvs")]
        self.say(f"## {title}", text, f"![{title.lower()}]({picture})", table(["figure", "value"], rows),
                 f"Source: extracted layout, {run.label}. {note}The picture (`make layout-png`) {when}")

    def runs(self):
        runs = (self.tulse, self.replica, self.array)
        self.say(
            "## Runs",
            table(["run", "verdict", "commit known from", "simulated"], [run.line() for run in runs]),
            "A run's commit comes from the record that `make test` writes beside its report "
            "(`build/signoff/NAME.run`), or from `make datasheet RUN=COMMIT`. The configurations were read at that "
            f"commit, and the {len({name for run in runs for name in run.tracked})} inputs that the reports hash and "
            "git tracks equal its files. The built inputs are not in git and were not compared: "
            + ", ".join(f"`{name}`" for name in sorted({name for run in runs for name in run.untracked})) + ".",
            "The whole-core benches simulate every block from its netlist except the replica path and the array, "
            "which come from their capacitance-only extractions. The array's coupling capacitors are lumped to "
            "ground first (`scripts/lump_coupling.py`), which keeps each net's total.",
        )

    def write(self):
        try:
            for section in (self.conditions, self.results, self.calibration, self.access, self.dies, self.ber,
                            self.butterfly, self.layouts, self.runs):
                section()
            if self.missing_model:
                self.say("## Not built", "The model has not run, so the sections that rest on it are not built. "
                         "These inputs were looked for and are missing:",
                         "\n".join(f"- `{path}`" for path in dict.fromkeys(self.missing_model)))
            # We save the plots only once every section has read its inputs, so a failed run leaves none behind.
            for figure, path in self.figures:
                figure.tight_layout()
                figure.savefig(path)
        finally:
            for figure, _ in self.figures:
                plt.close(figure)
        self.out.write_text("\n".join(self.lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=ROOT / "build" / "signoff", type=pathlib.Path)
    parser.add_argument("--run", help="commit of the signoff runs in --build, where make test left no record")
    parser.add_argument("--out", default=ROOT / "doc" / "datasheet.md", type=pathlib.Path)
    parser.add_argument("--allow-missing-model", action="store_true",
                        help="print the sections that need the model as not built instead of failing")
    args = parser.parse_args(argv)
    try:
        sheet = Sheet(args.build, args.run, args.out, args.allow_missing_model)
        sheet.write()
    except InputError as error:
        hint = " (the model has not run; --allow-missing-model prints its sections as not built)"
        print(f"datasheet: {error}{hint if isinstance(error, ModelMissing) else ''}", file=sys.stderr)
        return 1
    for path in dict.fromkeys(sheet.missing_model):
        print(f"datasheet: not built, no {path}", file=sys.stderr)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
