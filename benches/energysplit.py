#!/usr/bin/env python3
"""Energy per cycle of the power bench, split into array, replica and the rest.

The array is everything on VDDA and is measured. The replica shares VDD with
the periphery, so its part is worked out from the run: every rise of the
replica bitline recharges C_RBL from VDD, and C_RBL is the MIM load and the
wiring of the extracted replica (the cells' drain junctions are left out, so
the figure is a little low). The rest is VDD's measured energy less that.
Prints `name = number`; exits non-zero when a figure can't be made.
"""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

from readcheck import CheckError, read_raw

# kit MIM (sky130_fd_pr__cap_mim_m3_1) at the typical corner: area capacitance and width bias
MIM_F_PER_UM2 = 2.0e-15
MIM_BIAS_UM = 0.15
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    """A SPICE number, with an optional scale letter."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)", text.lower())
    if not match:
        raise CheckError(f"can't read the number {text!r}")
    value, scale = match.groups()
    return float(value) * (1e6 if scale == "meg" else SCALE[scale])


def subcircuit(netlist, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt") and line.split()[1].lower() == name:
            inside = True
            continue
        if inside and line.lower().startswith(".ends"):
            return lines
        if inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise CheckError(f"no complete subcircuit {name} in the netlist")


def bitline_capacitance(netlist, net="rbl", cell="tulse_replica"):
    """C_RBL in F: capacitors on the net (wiring, to any other net) and MIMs with a plate on it."""
    total, mims = 0.0, 0
    for line in subcircuit(netlist, cell):
        fields = line.split()
        nodes = [node.lower() for node in fields[1:3]]
        if fields[0][0].lower() == "c" and net in nodes and len(fields) >= 4:
            total += number(fields[3])
        elif "sky130_fd_pr__cap_mim_m3_1" in line.lower() and net in nodes:
            sizes = dict(re.findall(r"\b([wl])=([^\s]+)", line.lower()))
            if set(sizes) != {"w", "l"}:
                raise CheckError(f"MIM without w and l: {line}")
            total += MIM_F_PER_UM2 * (number(sizes["w"]) + MIM_BIAS_UM) * (number(sizes["l"]) + MIM_BIAS_UM)
            mims += 1
    if mims == 0:
        raise CheckError(f"no MIM on {net} in {cell}")
    return total


def recharge_energy(time, bitline, supply, start, stop, capacitance):
    """Energy in J drawn from the supply to recharge the bitline between two times."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise CheckError("no samples in the window")
    rise = np.diff(bitline[inside])
    level = supply[inside][1:]
    return capacitance * float(np.sum(np.where(rise > 0, rise, 0.0) * level))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", required=True, help="raw file, relative to SIGNOFF_DIR if set")
    parser.add_argument("--netlist", default="cells.spice", help="extracted cells, relative to SIGNOFF_DIR if set")
    parser.add_argument("--log", default="run.log", help="the deck's output, relative to SIGNOFF_DIR if set")
    parser.add_argument("--cycles", type=int, default=20)
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        printed = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", (folder / args.log).read_text(), re.M))
        needed = ["energy_periph_j", "energy_array_j", "window_from_s", "window_to_s"]
        missing = [name for name in needed if name not in printed]
        if missing:
            raise CheckError(f"the deck printed no {', '.join(missing)}")
        vectors = read_raw(folder / args.raw)
        capacitance = bitline_capacitance((folder / args.netlist).read_text())
        replica = recharge_energy(vectors["time"], vectors["v(xcore.xreplica.rbl)"], vectors["v(vdd)"],
                                  float(printed["window_from_s"]), float(printed["window_to_s"]), capacitance)
    except (CheckError, OSError, KeyError, ValueError) as error:
        print(f"energysplit: {error}", file=sys.stderr)
        return 1
    periph = float(printed["energy_periph_j"])
    array = float(printed["energy_array_j"])
    figures = {
        "c_rbl_ff": capacitance * 1e15,
        "energy_array_pj": array / args.cycles * 1e12,
        "energy_replica_pj": replica / args.cycles * 1e12,
        "energy_rest_pj": (periph - replica) / args.cycles * 1e12,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
