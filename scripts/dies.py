#!/usr/bin/env python3
"""Table of the whole-core dies of one make dies run, with the model's share of their codes.

Reads each die's post.log (the macro bench's readcheck and calcheck --reads figures) under
RUN/spec/macro/CORNER_sample_K and prints one row a die: first failing code, chosen code,
access, bitline margin, errors and, where the bench printed them (calcheck --leads), the least
lead of SAE over a column's sense inverter in the last passing and the first failing calibration
read. With --params (the model bench's params.json at the same
corner) the model's 1000 draws give the share of their chosen codes at each code that the dies
chose, once with each draw at its own ripple phase and once at the dies' phase. With
--default-tolerance, die 1 of a second run at ngspice's default truncation tolerance is set beside
its own row. With --record it judges an earlier run's dies.json against other model parameters
instead, running nothing. Exits non-zero when a die's run or a figure is missing.
"""

import argparse
import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import firing  # noqa: E402

CODES = 8
WORD_ONES = (1 << 16) - 1
DRAWS = 1000
SEED = 1
RIPPLE = ROOT / "benches" / "core_common.spice"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
NEEDED = ("errors", "access_ns", "bl_margin_mv", "cal_code", "cal_fault", "cal_clamp", "cal_reads")


class DieError(Exception):
    pass


def figures(text, source):
    """The `name = number` lines of a post.log; any other non-empty line is an error."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise DieError(f"{source}: unparsed line {line.strip()!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise DieError(f"{source}: {match.group(1)} is not a number") from error
    return found


def die_row(found, source):
    """One die's figures, with its first failing code (None if no read of 0 failed)."""
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise DieError(f"{source}: no {', '.join(missing)}")
    reads = int(found["cal_reads"])
    codes, words = [], []
    for number in range(reads):
        try:
            codes.append(int(found[f"cal_read{number}_code"]))
            words.append(int(found[f"cal_read{number}_q"]))
        except KeyError as error:
            raise DieError(f"{source}: calibration read {number} of {reads} is missing") from error
    if not words or words[0] != WORD_ONES:
        raise DieError(f"{source}: the first calibration read is not the row's 1s")
    first_fail = next((code for code, word in zip(codes[1:], words[1:]) if word), None)
    # the reads around the first failure: its own and the last read of 0s that passed
    failing = None if first_fail is None else codes.index(first_fail, 1)
    passing = (reads - 1 if failing is None else failing - 1)
    return {
        "first_fail": first_fail,
        "chosen": int(found["cal_code"]),
        "fault": int(found["cal_fault"]),
        "clamp": int(found["cal_clamp"]),
        "access_ns": found["access_ns"],
        "margin_mv": found["bl_margin_mv"],
        "errors": int(found["errors"]),
        "failing_columns": None if first_fail is None else bin(words[codes.index(first_fail, 1)]).count("1"),
        "first_read_ns": found.get("cal_read1_ns"),
        "lead_pass_ps": found.get(f"cal_read{passing}_lead_min_ps") if passing >= 1 else None,
        "lead_fail_ps": None if failing is None else found.get(f"cal_read{failing}_lead_min_ps"),
    }


def read_run(run, corner, dies):
    rows = []
    for sample in range(1, dies + 1):
        path = pathlib.Path(run) / "spec" / "macro" / f"{corner}_sample_{sample}" / "post.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise DieError(f"die {sample}: no post.log ({error.strerror}), so its run did not finish") from error
        rows.append(die_row(figures(text, path), path))
    return rows


def ripple_rise_s(path=RIPPLE):
    """Start of the benches' first ripple rising edge (s): the square wave falls at ripple_delay
    and rises half a period later."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DieError(f"can't read the ripple source: {error}") from error
    match = re.search(r"ripple_delay=([0-9.]+)n\b", text)
    if not match:
        raise DieError(f"no ripple_delay in {path}")
    return float(match.group(1)) * 1e-9 + firing.RIPPLE_PERIOD_S / 2


def model_shares(params, rows, rise_s=None):
    """Share of the model's draws at each code that a die chose, at random and at the dies' phase."""
    try:
        parameters = firing.load(params)
        model = firing.Model(parameters)
    except firing.ModelError as error:
        raise DieError(str(error)) from error
    # each die's clock buffer has its own mismatch, so the edge moves by some 10 ps
    reads = [row["first_read_ns"] for row in rows]
    if None in reads or max(reads) - min(reads) > 1:
        raise DieError(f"the dies' first calibration reads are not at one clock edge: {sorted(map(str, reads))}")
    phase = firing.phase_of(sum(reads) / len(reads) * 1e-9, float(parameters.at(parameters.t_clk_wl, parameters.vdd)),
                            ripple_rise_s() if rise_s is None else rise_s)
    shares = {}
    for name, fixed in (("own_phase", None), ("dies_phase", phase)):
        histogram = [int(count) for count in model.run(DRAWS, SEED, phase=fixed).summary()["chosen_code_histogram"]]
        shares[name] = {"histogram": histogram,
                        "at_dies_codes": {code: histogram[code] / DRAWS
                                          for code in sorted({row["chosen"] for row in rows})}}
    return shares


COLUMNS = ("first failing code | chosen code | failing columns | access (ns) | bitline margin (mV) | errors | "
           "least SAE lead over SO, last passing read (ps) | the same, first failing read (ps) |")
RULE = "|---" * 9 + "|"


def lead(value):
    return "-" if value is None else f"{value:.1f}"


def table_line(name, row):
    first = "none" if row["first_fail"] is None else row["first_fail"]
    columns = "-" if row["failing_columns"] is None else row["failing_columns"]
    return (f"| {name} | {first} | {row['chosen']} | {columns} | {row['access_ns']:.3f} | "
            f"{row['margin_mv']:.1f} | {row['errors']} | {lead(row.get('lead_pass_ps'))} | "
            f"{lead(row.get('lead_fail_ps'))} |")


def table(corner, rows, shares=None):
    lines = [f"# make dies at {corner}: {len(rows)} whole-core dies with mismatch (transistors)",
             "| die | " + COLUMNS, RULE]
    lines += [table_line(number, row) for number, row in enumerate(rows, 1)]
    access = [row["access_ns"] for row in rows]
    lines.append(f"access {min(access):.3f}-{max(access):.3f} ns, least margin "
                 f"{min(row['margin_mv'] for row in rows):.1f} mV, errors {sum(row['errors'] for row in rows)}, "
                 f"FAULT {sum(row['fault'] for row in rows)}, CLAMP {sum(row['clamp'] for row in rows)}")
    if shares is not None:
        for name, words in (("own_phase", "each at its own ripple phase"), ("dies_phase", "at the dies' ripple phase")):
            histogram = shares[name]["histogram"]
            lines.append(f"model, {DRAWS} draws {words}: chosen codes " +
                         ", ".join(f"{code}: {count}" for code, count in enumerate(histogram) if count) +
                         "; at the dies' codes " +
                         ", ".join(f"{code}: {100 * share:.1f} %" for code, share in shares[name]["at_dies_codes"].items()))
    return "\n".join(lines)


def tolerance_lines(rows, default):
    """Die 1 at trtol=1 and again at the default tolerance, and what moved."""
    same = rows[0]
    lines = ["die 1 at the default truncation tolerance against trtol=1:",
             "| tolerance | " + COLUMNS, RULE,
             table_line("trtol=1", same), table_line("default", default)]
    moved = [name for name in ("first_fail", "chosen", "failing_columns", "errors") if same[name] != default[name]]
    shifts = [f"{words} by {default[name] - same[name]:+.1f} ps"
              for name, words in (("lead_pass_ps", "least lead in the last passing read"),
                                  ("lead_fail_ps", "least lead in the first failing read"))
              if same.get(name) is not None and default.get(name) is not None]
    lines.append("moved: " + (", ".join(moved) if moved else "no code, column count or error") +
                 f"; access by {1e3 * (default['access_ns'] - same['access_ns']):+.1f} ps" +
                 "".join(f"; {shift}" for shift in shifts))
    return lines


def read_record(path):
    """An earlier run's dies.json (doc/dies): the whole record, its corner, commit and dies."""
    try:
        record = json.loads(pathlib.Path(path).read_text())
        rows, corner, commit = record["dies"], record["corner"], record["commit"]
    except (OSError, json.JSONDecodeError) as error:
        raise DieError(f"can't read the record {path}: {error}") from error
    except (KeyError, TypeError) as error:
        raise DieError(f"the record {path} has no {error}") from error
    if not isinstance(rows, list) or not rows:
        raise DieError(f"the record {path} holds no dies")
    for number, row in enumerate(rows, 1):
        missing = [name for name in ("chosen", "first_fail", "first_read_ns") if not isinstance(row, dict) or name not in row]
        if missing:
            raise DieError(f"die {number} of the record {path} has no {', '.join(missing)}")
    return record, corner, commit, rows


def tree_commit(root=ROOT):
    """HEAD's short hash, marked when tracked files differ from it."""
    def git(*args):
        return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode:
        raise DieError(f"no git commit to name the run by: {head.stderr.strip()}")
    changed = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", help="the make dies folder (signoff sim --out)")
    parser.add_argument("--corner")
    parser.add_argument("--dies", type=int)
    parser.add_argument("--params", help="the model bench's params.json at the same corner")
    parser.add_argument("--default-tolerance", help="a run of die 1 alone at the default truncation tolerance")
    parser.add_argument("--commit", help="the commit that the dies ran on (default: HEAD now)")
    parser.add_argument("--record", help="an earlier run's dies.json: print its dies beside the model of --params, "
                                         "without running anything")
    parser.add_argument("--model-run", help="with --record: write the model's shares into the record, naming the "
                                            "run that made --params (for example 'draws bench of COMMIT')")
    args = parser.parse_args(argv)
    if args.record:
        return judge_record(args.record, args.params, args.model_run)
    if not (args.run and args.corner and args.dies is not None):
        parser.error("--run, --corner and --dies are required without --record")
    try:
        if args.dies < 1:
            raise DieError("the die count must be at least 1")
        rows = read_run(args.run, args.corner, args.dies)
        default = read_run(args.default_tolerance, args.corner, 1)[0] if args.default_tolerance else None
        shares = model_shares(args.params, rows) if args.params else None
        commit = args.commit or tree_commit()
    except DieError as error:
        print(f"dies: {error}", file=sys.stderr)
        return 1
    text = table(args.corner, rows, shares)
    if default is not None:
        text += "\n" + "\n".join(tolerance_lines(rows, default))
    text += f"\ncommit {commit}"
    print(text)
    out = pathlib.Path(args.run)
    (out / "dies.md").write_text(text + "\n")
    (out / "dies.json").write_text(json.dumps({"generator": "scripts/dies.py (make dies)", "corner": args.corner,
                                               "commit": commit, "dies": rows,
                                               "default_tolerance_die_1": default,
                                               "model_shares": shares},
                                              indent=1) + "\n")
    return 0


def judge_record(record, params, model_run=None):
    """The recorded transistor dies beside the model's draws of the given parameters; with model_run,
    the record keeps these shares in place of the ones of its own run."""
    try:
        if not params:
            raise DieError("--record needs --params")
        data, corner, commit, rows = read_record(record)
        shares = model_shares(params, rows)
    except DieError as error:
        print(f"dies: {error}", file=sys.stderr)
        return 1
    print(table(corner, rows, shares) + f"\ndies of commit {commit}; model of {model_run or params}")
    if model_run:
        data.update({"model_shares": shares, "model_run": model_run})
        pathlib.Path(record).write_text(json.dumps(data, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
