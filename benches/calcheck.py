#!/usr/bin/env python3
"""Outcome of the start-up calibration in a whole-core run through the calibration logic.

Reads the binary raw file of a calibrated bench and prints, as `name = number`,
the code that the logic chose, its FAULT and CLAMP pins, the length of the
calibration in clock cycles and, with --reads, the code and Q word of every
calibration read. With --leads it also prints, for every calibration read, each
column's lead of SAE over its sense inverter's switch (SAE's rise less SO's,
both through half the supply, in the read's cycle) and how many columns' SO had
not switched by the next clock edge. Exits non-zero when a figure can't be made.
"""

import argparse
import os
import pathlib
import sys

from readcheck import CheckError, crossings, read_expect, read_raw, value_at

WORD_BITS = 16
CODE_BITS = 3
LAST_CODE = 7


def levels(vectors, names, when, vdd):
    """Logic levels of the named vectors at one time."""
    return [value_at(vectors["time"], vectors[name], when) > vdd / 2 for name in names]


def calibration_reads(vectors, edges, vdd):
    """(edge, code, word) of every read of the calibration row between the given clock edges,
    the word being Q at the next edge, where the logic samples it."""
    reads = []
    for edge, following in zip(edges[:-1], edges[1:]):
        enable_n, write_n, calsel = levels(vectors, ["v(cen)", "v(wen)", "v(calsel)"], edge, vdd)
        if enable_n or not write_n or not calsel:
            continue
        code = sum(bit << index for index, bit in enumerate(levels(vectors, [f"v(code{i})" for i in range(CODE_BITS)], edge, vdd)))
        word = sum(bit << index for index, bit in enumerate(levels(vectors, [f"v(q{i})" for i in range(WORD_BITS)], following, vdd)))
        reads.append((edge, code, word))
    return reads


def column_leads(vectors, edge, following, vdd):
    """Each column's lead of SAE over its SO in the cycle from edge to following (s), None for a
    column whose SO did not rise in that cycle. SAE must rise once in the cycle."""
    time = vectors["time"]
    inside = lambda times: times[(times > edge) & (times < following)]  # noqa: E731
    sae = inside(crossings(time, vectors["v(xcore.sae)"], vdd / 2, rising=True))
    if len(sae) != 1:
        raise CheckError(f"SAE rises {len(sae)} times in the read at {edge * 1e9:.2f} ns, expected once")
    leads = []
    for column in range(WORD_BITS):
        switched = inside(crossings(time, vectors[f"v(xcore.xcol{column}.so)"], vdd / 2, rising=True))
        leads.append(float(sae[0] - switched[0]) if len(switched) else None)
    return leads


def expected_outcome(reads):
    """(code, fault, clamp) that the calibration rule gives for these reads: first the read of 1s,
    then the reads of 0s by rising code."""
    if not reads:
        return None
    ones, *zeros = reads
    if ones[2] != (1 << WORD_BITS) - 1:
        return 0, 1, 0
    for _, code, word in zeros:
        if word:
            if code == 0:
                return 0, 1, 0
            if code == 1:
                return 0, 0, 1
            return code - 2, 0, 0
    if zeros and zeros[-1][1] == LAST_CODE:
        return LAST_CODE, 0, 1
    return None


def check(vectors, vdd, first_op_edge=None):
    """Figures of the calibration and the list of its reads."""
    try:
        time = vectors["time"]
        edges = crossings(time, vectors["v(clk)"], vdd / 2, rising=True)
        releases = crossings(time, vectors["v(in_rst_n)"], vdd / 2, rising=True)
        readies = crossings(time, vectors["v(ready)"], vdd / 2, rising=True)
    except KeyError as error:
        raise CheckError(f"vector {error} missing") from error
    if len(releases) != 1:
        raise CheckError(f"RST_N rises {len(releases)} times, expected once")
    release = releases[0]
    readies = readies[readies > release]
    if len(readies) == 0:
        raise CheckError("READY never rose after reset, so the calibration did not finish")
    ready = readies[0]
    later = edges[edges > ready]
    if len(later) == 0:
        raise CheckError("the run ends before a clock edge after READY")
    if first_op_edge is not None and ready > first_op_edge - 1e-9:
        raise CheckError(f"READY rose at {ready * 1e9:.2f} ns, after the first user operation at {first_op_edge * 1e9:.2f} ns")

    # the outcome as the first user edge sees it
    try:
        settled = later[0]
        code_bits = levels(vectors, [f"v(code{i})" for i in range(CODE_BITS)], settled, vdd)
        fault, clamp = levels(vectors, ["v(fault)", "v(clamp)"], settled, vdd)
        during = edges[(edges > release) & (edges < ready)]
        reads = calibration_reads(vectors, list(during) + [settled], vdd)
    except KeyError as error:
        raise CheckError(f"vector {error} missing") from error
    code = sum(bit << index for index, bit in enumerate(code_bits))
    figures = {
        "cal_code": code,
        "cal_fault": int(fault),
        "cal_clamp": int(clamp),
        "cal_cycles": len(during),
        "cal_reads": len(reads),
        "cal_mismatch": int(expected_outcome(reads) != (code, int(fault), int(clamp))),
    }
    return figures, reads


def ready_low(vectors, vdd, times):
    """How many of the given times find READY low."""
    return sum(value_at(vectors["time"], vectors["v(ready)"], when) < vdd / 2 for when in times)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", required=True, help="raw file, relative to SIGNOFF_DIR if set")
    parser.add_argument("--expect", help="user operations, which must all find READY high")
    parser.add_argument("--vdd", type=float, default=None, help="default: SIGNOFF_VDD")
    parser.add_argument("--reads", action="store_true", help="also print the code and Q word of every calibration read")
    parser.add_argument("--leads", action="store_true",
                        help="also print each column's lead of SAE over its SO in every calibration read")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        vectors = read_raw(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / args.raw)
        operations = read_expect(args.expect) if args.expect else []
        first = min(edge for _, edge, _, _ in operations) if operations else None
        figures, reads = check(vectors, vdd, first)
        leads = []
        if args.leads:
            edges = crossings(vectors["time"], vectors["v(clk)"], vdd / 2, rising=True)
            for edge, _, _ in reads:
                later = edges[edges > edge + 1e-9]
                if len(later) == 0:
                    raise CheckError(f"the run ends in the calibration read at {edge * 1e9:.2f} ns")
                leads.append(column_leads(vectors, edge, later[0], vdd))
        if operations:
            try:
                figures["cal_ready_low_ops"] = ready_low(vectors, vdd, [edge for _, edge, _, _ in operations])
            except KeyError as error:
                raise CheckError(f"vector {error} missing") from error
    except (CheckError, OSError, KeyError, ValueError) as error:
        print(f"calcheck: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    if args.reads:
        for number, (edge, code, word) in enumerate(reads):
            print(f"cal_read{number}_ns = {edge * 1e9:.2f}")
            print(f"cal_read{number}_code = {code}")
            print(f"cal_read{number}_q = {word}")
    for number, columns in enumerate(leads):
        switched = [lead for lead in columns if lead is not None]
        print(f"cal_read{number}_so_late = {len(columns) - len(switched)}")
        if switched:
            print(f"cal_read{number}_lead_min_ps = {min(switched) * 1e12:.2f}")
            print(f"cal_read{number}_lead_max_ps = {max(switched) * 1e12:.2f}")
        for column, lead in enumerate(columns):
            if lead is not None:
                print(f"cal_read{number}_lead{column}_ps = {lead * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
