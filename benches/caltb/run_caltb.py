"""Runs the tulse_cal testbench and reset test on Icarus and prints the caltb figures."""

import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

BENCH_DIR = Path(__file__).resolve().parent
ROOT = BENCH_DIR.parents[1]

CAL_CASES = [f"normal_calibration/first_failing_code={code}" for code in range(2, 8)] + [
    "code_zero_fails",
    "first_failure_at_code_one",
    "no_code_fails",
    "read_never_reaches_q",
    "stale_q",
    "recalibration_keeps_data",
    "request_held_past_ready",
    "request_high_through_reset",
]
RESET_CASES = ["outputs_known_after_reset"]


class BenchError(Exception):
    """The bench could not run, or its results can't be read."""


def read_results(path, expected):
    """Names of the expected cases that did not pass, from a cocotb xUnit file.

    A case missing from the file, a file that is missing or unreadable, or a
    case that ran but is not expected raises BenchError.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file {path}: {error}") from error

    outcomes = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"a test case without a name in {path}")
        if name in outcomes:
            raise BenchError(f"case {name} appears twice in {path}")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcomes[name] = not failed

    missing = [name for name in expected if name not in outcomes]
    if missing:
        raise BenchError(f"cases that did not run: {', '.join(missing)}")
    unexpected = [name for name in outcomes if name not in expected]
    if unexpected:
        raise BenchError(f"cases that the runner does not know: {', '.join(unexpected)}")
    return [name for name in expected if not outcomes[name]]


def read_reset_record(path, reset_misses):
    """Count of outputs unknown after reset, from the reset test's record."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the reset test wrote no record {path}")
    try:
        record = json.loads(path.read_text())
        unknown = list(record["unknown"])
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"unreadable reset record {path}: {error}") from error
    if bool(unknown) != bool(reset_misses):
        raise BenchError("the reset test failed with every output known, or passed with some unknown")
    return len(unknown)


def simulate(build_dir):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    reset_record = build_dir / "reset_record.json"
    reset_record.unlink(missing_ok=True)
    environment = {"PYTHONPATH": os.pathsep.join([str(BENCH_DIR), os.environ.get("PYTHONPATH", "")])}
    environment["CALTB_RESET_RECORD"] = str(reset_record)

    try:
        runner = get_runner("icarus")
        runner.build(sources=[ROOT / "rtl" / "tulse_cal.sv"], hdl_toplevel="tulse_cal",
                     build_dir=build_dir, timescale=("1ns", "1ps"), always=True,
                     log_file=build_dir / "build.log")
        results = {}
        for module, cases in (("test_calibration", CAL_CASES), ("test_reset", RESET_CASES)):
            xml = runner.test(test_module=module, hdl_toplevel="tulse_cal", build_dir=build_dir,
                              test_dir=build_dir, results_xml=f"{module}.xml", extra_env=environment,
                              seed=1, log_file=build_dir / f"{module}.log")
            results[module] = read_results(xml, cases)
    except SystemExit as error:
        raise BenchError(f"the simulation did not run: {error}") from error
    except Exception as error:  # the runner raises many kinds; each means no result
        if isinstance(error, BenchError):
            raise
        raise BenchError(f"the simulation did not run: {error!r}") from error

    reset_x = read_reset_record(reset_record, results["test_reset"])
    return results["test_calibration"], reset_x


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=os.path.join(os.environ.get("SIGNOFF_DIR", "build"), "caltb"),
                        help="build and log folder")
    arguments = parser.parse_args()

    build_dir = Path(arguments.build).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    try:
        misses, reset_x = simulate(build_dir)
    except BenchError as error:
        print(f"caltb: {error} (logs in {build_dir})", file=sys.stderr)
        return 1

    print(f"caltb: {len(CAL_CASES)} cases, {len(misses)} missed")
    for name in misses:
        print(f"miss: {name}")
    print(f"failures = {len(misses)}")
    print(f"reset_x = {reset_x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
