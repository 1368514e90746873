#!/usr/bin/env python3
"""Write the drawn array's capacitance-only extraction with its coupling capacitors lumped to ground,
for the whole-core benches (make layout)."""

import argparse
import collections
import pathlib
import sys

SUPPLIES = ("VSS", "VDDA")
GROUND = "VSS"


class LumpError(Exception):
    pass


def value(text, line):
    try:
        farads = float(text)
    except ValueError:
        raise LumpError(f"capacitor value '{text}' is not a number in '{line}'") from None
    if farads < 0:
        raise LumpError(f"negative capacitor in '{line}'")
    return farads


def lump(text, supplies=SUPPLIES, ground=GROUND):
    """The netlist with every capacitor between two signal nets replaced by one from each of them to
    ground, and the capacitors of each net to each supply merged into one. Devices stay as they are."""
    supply_names = {name.lower(): name for name in supplies}
    ground_name = supply_names.get(ground.lower())
    if ground_name is None:
        raise LumpError(f"the ground {ground} is not one of the supplies {', '.join(supplies)}")

    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1 or not any(line.lower().startswith(".subckt") for line in lines):
        raise LumpError("expected exactly one subcircuit")

    totals = collections.OrderedDict()
    kept, count = [], 0
    for line in lines[:ends[0]]:
        if line[:1] not in ("C", "c"):
            kept.append(line)
            continue
        words = line.split()
        if len(words) != 4:
            raise LumpError(f"capacitor line '{line}' is not 'name node node value'")
        farads = value(words[3], line)
        count += 1
        first, second = words[1], words[2]
        first_supply, second_supply = supply_names.get(first.lower()), supply_names.get(second.lower())
        if first_supply and second_supply:
            pairs = [((first_supply, second_supply), farads)] if first_supply != second_supply else []
        elif first_supply:
            pairs = [((second, first_supply), farads)]
        elif second_supply:
            pairs = [((first, second_supply), farads)]
        else:
            # coupling: each side sees the whole capacitor, as if the other side were quiet
            pairs = [((first, ground_name), farads), ((second, ground_name), farads)]
        for key, amount in pairs:
            totals[key] = totals.get(key, 0.0) + amount
    if not count:
        raise LumpError("the subcircuit has no capacitor")

    lumped = [f"Cl{index} {net} {supply} {farads:.6g}" for index, ((net, supply), farads) in enumerate(totals.items())]
    header = ["* coupling capacitors lumped to ground by scripts/lump_coupling.py"]
    return "\n".join(header + kept + lumped + lines[ends[0]:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    try:
        text = lump(arguments.extracted.read_text())
    except (OSError, LumpError) as error:
        print(f"lump_coupling: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
