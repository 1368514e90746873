#!/usr/bin/env python3
"""Model bench: block runs at the corner, the error model over many draws, and one transistor read
(benches model and draws; draws runs with --no-read and leaves the read out)."""

import argparse
import json
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import readcheck  # noqa: E402
from model import blocks, firing, report  # noqa: E402

RIPPLE_V = 0.1
DRAWS = 1000
SEED = 1
# tulse_array comes from $SIGNOFF_NETLIST, as drawn
CORE = ["netlist/tulse_core.spice", "benches/core_common.spice", "benches/core_drive.spice",
        "benches/stim/model.spice", "benches/stim/init.spice"]
EXPECT = ROOT / "benches" / "stim" / "model.expect"


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="benches/errormodel.py", allow_abbrev=False,
                                     description="TULSE error model bench, run through signoff")
    parser.add_argument("--no-read", action="store_true",
                        help="block runs and the model's draws only, without the whole-core transistor read")
    return parser.parse_args(argv)


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in
                ("dir", "header", "netlist", "vdd", "corner", "process", "temp")}
    except KeyError as error:
        raise blocks.BlockError(f"{error.args[0]} is not set: run this bench through signoff") from error


def transistor_read(corner, code, vdd):
    """The whole core at the code: errors, access and margin of the read of 0s."""
    includes = [corner.kit_cells] + corner.periphery + [ROOT / path for path in CORE]
    text = blocks.render(blocks.DECKS / "read.sp", corner.header, corner.core_netlist, {"code": code}, includes=includes)
    blocks.run(corner.directory, "read", text)
    vectors = blocks.raw(corner.directory, "read.raw")
    try:
        ops = readcheck.read_expect(EXPECT)
        simulated = float(vectors["time"][-1])
        figures, reads = readcheck.check(vectors, ops, vdd, 20e-9)
        figures["bl_margin_mv"] = readcheck.margin(vectors, reads, vdd, RIPPLE_V)
    except readcheck.NoAccess as error:
        # The simulation ran but the circuit did not read: a result, printed as such, not a failed run.
        return {"failed": f"transistor read: {error}"}, simulated
    except (readcheck.CheckError, KeyError) as error:
        raise blocks.BlockError(f"transistor read: {error}") from error
    return figures, simulated


def access_error_pct(access_model, access_tran):
    """Model access against the transistor read's, in % of the latter."""
    return abs(access_model - access_tran) / access_tran * 100


def transistor_figures(tran, access_model):
    """The transistor read's figures beside the model's access. A read that moved no output gives
    none, so that the rows on them get no value."""
    if "failed" in tran:
        return {}
    return {
        "access_tran_ns": tran["access_ns"],
        "access_err_pct": access_error_pct(access_model, tran["access_ns"]),
        "tran_errors": tran["errors"],
        "tran_bl_margin_mv": tran["bl_margin_mv"],
    }


def model_figures(result, summary, values, code, access_model):
    """The lines that come from the model alone, printed by both benches."""
    return {
        "access_model_ns": access_model,
        "bl_margin_min_mv": summary["least_margin_mv"]["min"],
        "timing_margin_ps": summary["timing_margin_ps"],
        "timing_margin_pct": summary["timing_margin_pct"],
        "ber": result.ber,
        "chosen_code": code,
        "first_fail_code": int(np.argmax(summary["first_failing_code_histogram"])),
        "access_dies_min_ns": summary["access_over_dies_ns"]["min"],
        "access_dies_median_ns": summary["access_over_dies_ns"]["median"],
        "access_dies_max_ns": summary["access_over_dies_ns"]["max"],
        "fault_dies": summary["fault_dies"],
        "clamp_dies": summary["clamp_dies"],
        "c_bl_ff": values["c_bl_f"] * 1e15,
        "c_bl_wire_ff": values["c_bl_wire_f"] * 1e15,
        "c_wl_wire_ff": values["c_wl_wire_f"] * 1e15,
        "c_rbl_ff": sum(values["c_rbl_mean_f"]) / len(values["c_rbl_mean_f"]) * 1e15,
        "trip_v": values["trip_v"][1],
        "cell_sigma_pct": values["cell_sigma_rel"] * 100,
    }


def figure_lines(figures):
    """The bench's "name = value" lines."""
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def main(argv=None):
    args = arguments(argv)
    started = time.monotonic()
    env = environment()
    directory = pathlib.Path(env["dir"])
    vdd = float(env["vdd"])
    corner = blocks.Corner(directory, env["header"], env["netlist"], vdd, RIPPLE_V)

    values = blocks.parameters(corner, env["corner"], env["process"], float(env["temp"]))
    (directory / "params.json").write_text(json.dumps(values, indent=1) + "\n")
    blocks_done = time.monotonic()

    model = firing.Model(firing.Parameters(values))
    result = model.run(DRAWS, SEED)
    code = result.mode_code()
    # the transistor read falls in the ripple's low phase, so the model is timed there too
    access_model = model.access(code, vdd - RIPPLE_V / 2) * 1e9

    summary = result.summary()
    summary.update({
        "source": "model (numpy draws on block-run parameters)",
        "corner": env["corner"], "ripple_v": RIPPLE_V, "seed": SEED,
        "code_for_access": code,
        "access_model_ns": access_model,
    })
    figures = model_figures(result, summary, values, code, access_model)
    header = [f"# {'draws' if args.no_read else 'model'} bench at {env['corner']}: figures from the model "
              f"({DRAWS} draws, seed {SEED}) on block-run parameters",
              "# timing_margin_pct is a share of WL to SAE of the read that holds the least slack"]

    if args.no_read:
        header.append("# no transistor read in this bench (bench model has it)")
    else:
        tran, simulated = transistor_read(corner, code, vdd)
        tran_figures = transistor_figures(tran, access_model)
        summary["source"] += ", except the entries marked transistors"
        summary["transistors"] = dict(tran, simulated_ns=simulated * 1e9)
        summary.update({name: tran_figures[name] for name in ("access_tran_ns", "access_err_pct")
                        if name in tran_figures})
        header.append("# access_tran_ns, access_err_pct and the tran_ lines come from the whole-core transistor read")
        if "failed" in tran:
            header.append(f"# {tran['failed']} at code {code}: access_tran_ns, access_err_pct and the tran_ lines "
                          "are not printed")
        figures.update({**tran_figures, "tran_simulated_ns": simulated * 1e9})

    summary["wall_s"] = {"blocks": blocks_done - started, "total": time.monotonic() - started}
    (directory / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    report.histograms(result, directory, f"model, {env['corner']}, {RIPPLE_V * 1e3:.0f} mV ripple")

    for line in header + figure_lines(figures):
        print(line)
    print(f"wall_s = {time.monotonic() - started:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, firing.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
