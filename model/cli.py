"""Command line of the error model: python -m model --params PARAMS.json ..."""

import argparse
import json
import math
import pathlib
import sys

from . import firing, report


def positive_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"the draw count must be at least 1, not {value}")
    return value


def ripple_volts(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a ripple in volts (for example 0.1)") from None
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"the ripple must be a peak-to-peak value of 0 V or more, not {text}")
    return value


def parser():
    result = argparse.ArgumentParser(prog="python -m model", description="TULSE read error model")
    result.add_argument("--params", type=pathlib.Path, help="params.json of the model bench at one corner")
    result.add_argument("--ripple", type=ripple_volts, default=0.1, help="peak-to-peak supply ripple (V)")
    result.add_argument("--draws", type=positive_count, default=1000, help="dies drawn")
    result.add_argument("--seed", type=int, default=1)
    result.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/model"))
    result.add_argument("--check-args", action="store_true", help="check the arguments and stop")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    if args.check_args:
        return 0
    if args.params is None:
        parser().error("--params is required")
    try:
        model = firing.Model(firing.load(args.params), args.ripple)
        result = model.run(args.draws, args.seed)
    except firing.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    summary = result.summary()
    summary.update({"source": "model", "params": str(args.params), "ripple_v": args.ripple, "seed": args.seed})
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    paths = report.histograms(result, args.out, f"model, {model.p.data.get('corner', '?')}, "
                                                 f"{args.ripple * 1e3:.0f} mV ripple, {args.draws} dies")
    print("figures from the model")
    print(f"ber = {result.ber:.6g}")
    print(f"bl_margin_min_mv = {summary['least_margin_mv']['min']:.6g}")
    # the share is of WL to SAE of the read that holds the least slack
    print(f"timing_margin_ps = {summary['timing_margin_ps']:.6g}")
    print(f"timing_margin_pct = {summary['timing_margin_pct']:.6g}")
    print(f"chosen_code = {result.mode_code()}")
    print(f"chosen code histogram (codes 0-7): {summary['chosen_code_histogram']}")
    print(f"first failing code histogram (codes 0-7, none): {summary['first_failing_code_histogram']}")
    for path in [args.out / "summary.json", *paths]:
        print(f"wrote {path}")
    return 0
