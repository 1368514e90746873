#!/usr/bin/env python3
"""Read errors, clock-to-output access and read '0' bitline margin from a whole-core run.

Reads the binary raw file that a whole-core deck writes and the expected
operations from scripts/gen_stimulus.py, and prints the figures as
`name = number`. Exits non-zero when a figure can't be made.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

WORD_BITS = 16


class CheckError(Exception):
    pass


class NoAccess(CheckError):
    """The run was read, but no read moved an output: the circuit failed to read."""


# raw file

def read_raw(path):
    """Return {vector name: array} from an ngspice binary raw file of real vectors."""
    data = pathlib.Path(path).read_bytes()
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise CheckError(f"{path}: no binary section")
    header = data[:split].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise CheckError(f"{path}: header lacks variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise CheckError(f"{path}: complex data, expected a transient")
    if len(names) != count:
        raise CheckError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[split + len(marker):]
    if len(body) < count * points * 8:
        raise CheckError(f"{path}: data cut short")
    values = np.frombuffer(body[: count * points * 8], dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def read_expect(path):
    """Return a list of (kind, edge_s, row, word) from an .expect file."""
    ops = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        try:
            kind, edge, row, word = parts[0], float(parts[1]) * 1e-9, int(parts[2]), int(parts[3], 16)
        except (IndexError, ValueError) as error:
            raise CheckError(f"{path}:{number}: cannot read '{line}'") from error
        if kind not in ("read", "write") or len(parts) != 4:
            raise CheckError(f"{path}:{number}: cannot read '{line}'")
        ops.append((kind, edge, row, word))
    if not any(kind == "read" for kind, *_ in ops):
        raise CheckError(f"{path}: no reads")
    return ops


# waveform helpers

def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def trip_voltage(time, trip_in, trip_out):
    """Input level where a ramped inverter's output equals its input."""
    difference = trip_out - trip_in
    found = crossings(time, difference, 0.0, rising=False)
    if len(found) != 1:
        raise CheckError(f"trip reference crosses {len(found)} times, expected once")
    return value_at(time, trip_in, found[0])


# figures

def check(vectors, ops, vdd, period, slowest=None):
    """Errors and access of the reads. A dict given as slowest gets the clock edge, row and
    output time of the slowest read."""
    try:
        time = vectors["time"]
        clock = vectors["v(clk)"]
        supply = vectors["v(vdd)"]
        outputs = [vectors[f"v(q{bit})"] for bit in range(WORD_BITS)]
    except KeyError as error:
        raise CheckError(f"vector {error} missing") from error
    half = vdd / 2

    clock_edges = crossings(time, clock, half, rising=True)
    errors = 0
    access = []
    previous = None
    reads = []
    for kind, edge, row, word in ops:
        if kind != "read":
            continue
        after = clock_edges[(clock_edges > edge - 1e-9) & (clock_edges < edge + period / 2)]
        if len(after) == 0:
            raise CheckError(f"no clock edge for the read at {edge * 1e9:.2f} ns")
        clock_edge = after[0]
        sample = clock_edge + period - 0.5e-9
        if sample > time[-1]:
            raise CheckError(f"run ends before the read at {edge * 1e9:.2f} ns is sampled")
        for bit in range(WORD_BITS):
            expected = (word >> bit) & 1
            seen = value_at(time, outputs[bit], sample) > half
            errors += int(seen != expected)
            before = value_at(time, outputs[bit], clock_edge) > half
            if before != expected:
                window = (time > clock_edge) & (time < sample)
                moves = crossings(time[window], outputs[bit][window], half, rising=bool(expected))
                if len(moves):
                    access.append(moves[-1] - clock_edge)
                    if slowest is not None and access[-1] >= slowest.get("access", 0.0):
                        slowest.update(access=access[-1], clock_edge=clock_edge, row=row, output=moves[-1])
        reads.append((clock_edge, sample, word))
        previous = word
    figures = {"errors": errors}
    if access:
        figures["access_ns"] = max(access) * 1e9
    elif previous is not None:
        raise NoAccess("no output changed in any read, so access can't be measured")
    return figures, reads


def budget(vectors, slowest, vdd):
    """CLK to WL, WL to SAE and SAE to Q of the slowest read, in ns."""
    if "row" not in slowest:
        raise CheckError("no read changed an output, so there is no access to split")
    try:
        time = vectors["time"]
        wordline = vectors[f"v(xcore.wl{slowest['row']})"]
        sense = vectors["v(xcore.sae)"]
    except KeyError as error:
        raise CheckError(f"vector {error} missing") from error
    start, end = slowest["clock_edge"], slowest["output"]
    rises = crossings(time, wordline, vdd / 2, rising=True)
    rises = rises[(rises > start) & (rises < end)]
    senses = crossings(time, sense, vdd / 2, rising=True)
    senses = senses[(senses > start) & (senses < end)]
    if len(rises) != 1 or len(senses) != 1:
        raise CheckError(f"{len(rises)} WL and {len(senses)} SAE edges in the slowest read, expected one each")
    return {"budget_clk_wl_ns": (rises[0] - start) * 1e9,
            "budget_wl_sae_ns": (senses[0] - rises[0]) * 1e9,
            "budget_sae_q_ns": (end - senses[0]) * 1e9}


def selected(clock_edge, edges):
    """True if a measured clock edge belongs to one of the nominal edges (s), as check() pairs them."""
    return any(edge - 1e-9 < clock_edge < edge + 10e-9 for edge in edges)


def sense_times(time, sense, reads, vdd, edges=None):
    """(word, SAE rising edge) of each read, or of the reads at the given clock edges."""
    sense_edges = crossings(time, sense, vdd / 2, rising=True)
    found_all = []
    for clock_edge, sample, word in reads:
        if edges is not None and not selected(clock_edge, edges):
            continue
        found = sense_edges[(sense_edges > clock_edge) & (sense_edges < sample)]
        if len(found) != 1:
            raise CheckError(f"{len(found)} SAE edges in the read at {clock_edge * 1e9:.2f} ns")
        found_all.append((word, found[0]))
    return found_all


def margin(vectors, reads, vdd, ripple, edges=None):
    """Least read '0' bitline margin below the sense trip at the SAE rising edge, in mV.

    With edges (clock edge times in s), only the reads at those edges count.
    """
    try:
        time = vectors["time"]
        supply = vectors["v(vdd)"]
        sense = vectors["v(xcore.sae)"]
        bitlines = [vectors[f"v(xcore.bl{bit})"] for bit in range(WORD_BITS)]
        trip_low = trip_voltage(time, vectors["v(trip_in)"], vectors["v(trip_out_low)"])
        trip_high = trip_voltage(time, vectors["v(trip_in)"], vectors["v(trip_out_high)"])
    except KeyError as error:
        raise CheckError(f"vector {error} missing") from error
    worst = None
    for word, when in sense_times(time, sense, reads, vdd, edges):
        level = value_at(time, supply, when)
        share = (level - (vdd - ripple / 2)) / ripple
        trip = trip_low + share * (trip_high - trip_low)
        for bit in range(WORD_BITS):
            if (word >> bit) & 1:
                continue
            value = (trip - value_at(time, bitlines[bit], when)) * 1e3
            worst = value if worst is None else min(worst, value)
    if worst is None:
        raise CheckError("no read of '0' to take a margin from")
    return worst


def supply_at_sense(vectors, reads, vdd, edges):
    """VDD at the SAE rising edge of the reads at the given clock edges, in V (the least)."""
    try:
        time, supply, sense = vectors["time"], vectors["v(vdd)"], vectors["v(xcore.sae)"]
    except KeyError as error:
        raise CheckError(f"vector {error} missing") from error
    levels = [value_at(time, supply, when) for _, when in sense_times(time, sense, reads, vdd, edges)]
    if not levels:
        raise CheckError("no read at the window edge")
    return min(levels)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", required=True, help="raw file, relative to SIGNOFF_DIR if set")
    parser.add_argument("--expect", required=True)
    parser.add_argument("--vdd", type=float, default=None, help="default: SIGNOFF_VDD")
    parser.add_argument("--period", type=float, default=20e-9)
    parser.add_argument("--ripple", type=float, default=0.1)
    parser.add_argument("--margin", action="store_true", help="also print bl_margin_mv")
    parser.add_argument("--budget", action="store_true", help="also split the slowest read's access")
    parser.add_argument("--window-edge", type=float, action="append", default=None,
                        help="clock edge (ns) of a read whose margin is also printed as window_margin_mv")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        raw = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / args.raw
        vectors = read_raw(raw)
        ops = read_expect(args.expect)
        slowest = {}
        figures, reads = check(vectors, ops, vdd, args.period, slowest)
        if args.budget:
            figures.update(budget(vectors, slowest, vdd))
        if args.margin:
            figures["bl_margin_mv"] = margin(vectors, reads, vdd, args.ripple)
        if args.window_edge:
            edges = [edge * 1e-9 for edge in args.window_edge]
            figures["window_margin_mv"] = margin(vectors, reads, vdd, args.ripple, edges)
            figures["window_vdd_at_sae_v"] = supply_at_sense(vectors, reads, vdd, edges)
    except (CheckError, OSError, KeyError, ValueError) as error:
        print(f"readcheck: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
