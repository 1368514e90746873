#!/usr/bin/env python3
"""Calibrate at one end of the supply and temperature range and read at the other.

For each process corner the start-up calibration runs at 1.98 V and 85 C and at
1.62 V and -20 C (the cal bench). The code that each one chooses is then given to
the fixed-code sim bench at the opposite end, and the reads are held to zero
errors and 150 mV of bitline margin. A calibration that ends with FAULT or CLAMP
fails its case too. Results go to stdout and to a Markdown table.
"""

import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from calcheck import check as check_calibration  # noqa: E402
from readcheck import CheckError, check as check_reads, margin, read_expect, read_raw  # noqa: E402

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
ENDS = {"hot": (1.98, 85), "cold": (1.62, -20)}
OTHER = {"hot": "cold", "cold": "hot"}
MARGIN_MV = 150
PERIOD = 20e-9
RIPPLE = 0.1


def simulate(config, bench, process, end, out, code=None):
    """One signoff sim run; returns the raw file that it wrote."""
    vdd, temp = ENDS[end]
    command = ["signoff", "sim", config, bench, "--corner", process, "-j", "1", "--out", str(out),
               "--at", f"vdd={vdd}", "--at", f"temp={temp}"]
    if code is not None:
        command += ["--at", f"code={code}"]
    log = out.parent / f"{out.name}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    raws = sorted(out.glob(f"spec/{bench}/*/{'cal' if bench == 'cal' else 'sim'}.raw"))
    # a sim run whose reads miss its row exits non-zero, but its check has still run on a
    # whole raw file, and those errors are the result that the case must record
    checked = bench == "sim" and any("errors = " in post.read_text() for post in out.glob("spec/sim/*/post.log"))
    if (status and not checked) or len(raws) != 1:
        raise CheckError(f"signoff sim {bench} at {process} {end} failed (exit {status}, {len(raws)} raw files), see {log}")
    return raws[0]


def calibrate(config, process, end, folder):
    raw = simulate(config, "cal", process, end, folder / f"cal_{process}_{end}")
    figures, _ = check_calibration(read_raw(raw), ENDS[end][0])
    return figures


def read_back(config, process, end, code, folder):
    raw = simulate(config, "sim", process, end, folder / f"sim_{process}_{end}", code)
    vectors = read_raw(raw)
    vdd = ENDS[end][0]
    figures, reads = check_reads(vectors, read_expect(ROOT / "benches/stim/sim.expect"), vdd, PERIOD)
    figures["bl_margin_mv"] = margin(vectors, reads, vdd, RIPPLE)
    return figures


def run_case(config, process, end, folder):
    """Calibrate at one end, read at the other."""
    case = {"process": process, "calibrated": end, "read": OTHER[end]}
    try:
        calibration = calibrate(config, process, end, folder)
        case.update(code=calibration["cal_code"], fault=calibration["cal_fault"], clamp=calibration["cal_clamp"])
        reads = read_back(config, process, OTHER[end], calibration["cal_code"], folder)
        case.update(errors=int(reads["errors"]), margin=reads["bl_margin_mv"])
        case["pass"] = passes(case)
    except (CheckError, OSError, KeyError, ValueError) as error:
        case.update(error=str(error), **{"pass": False})
    return case


def passes(case):
    """A pinned or failed calibration leaves the code range, so it fails the case even when the
    reads at its code hold."""
    return not case["fault"] and not case["clamp"] and case["errors"] == 0 and case["margin"] >= MARGIN_MV


def describe(end):
    vdd, temp = ENDS[end]
    return f"{vdd} V, {temp} C"


def table(cases):
    lines = ["| process | calibrated at | code | read at | errors | bl margin (mV) | result |",
             "|---|---|---|---|---|---|---|"]
    for case in cases:
        if "error" in case:
            lines.append(f"| {case['process']} | {describe(case['calibrated'])} | {case.get('code', '-')} | "
                         f"{describe(case['read'])} | - | - | did not run: {case['error']} |")
            continue
        flags = "".join([" FAULT" * case["fault"], " CLAMP" * case["clamp"]])
        lines.append(f"| {case['process']} | {describe(case['calibrated'])} | {case['code']}{flags} | "
                     f"{describe(case['read'])} | {case['errors']} | {case['margin']:.0f} | "
                     f"{'pass' if case['pass'] else 'FAIL'} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/tulse.toml")
    parser.add_argument("--out", default="build/cross", type=pathlib.Path)
    parser.add_argument("--process", default=",".join(PROCESSES))
    parser.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("SIGNOFF_JOBS", "4")))
    args = parser.parse_args()
    folder = (ROOT / args.out).resolve()
    work = [(process, end) for process in args.process.split(",") for end in ENDS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        cases = list(pool.map(lambda item: run_case(args.config, item[0], item[1], folder), work))
    text = table(cases)
    print(text)
    (folder / "results.md").write_text(text + "\n")
    failed = [case for case in cases if not case["pass"]]
    print(f"cross: {len(cases) - len(failed)} of {len(cases)} cases pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
