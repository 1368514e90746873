#!/usr/bin/env python3
"""Type out the three cell schematics (cell, calibration cell, replica cell) from one size table.

The schematics in cells/ are this script's output; rerun it after changing a size.
"""
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]

def fet(name, kind, x, y, w, l, d, g, s, b, why):
    model = {"n": "nfet_01v8", "nl": "nfet_01v8_lvt", "p": "pfet_01v8_hvt"}[kind]
    sym = f"sky130_fd_pr/{model}.sym"
    lines = [
        f"C {{{sym}}} {x} {y} 0 0 {{name={name} L={l} W={w} nf=1 mult=1 "
        f"ad=\"'{w}*0.29'\" as=\"'{w}*0.29'\" pd=\"'2*({w}+0.29)'\" ps=\"'2*({w}+0.29)'\" "
        f"nrd=\"'0.29/{w}'\" nrs=\"'0.29/{w}'\" sa=0 sb=0 sd=0 model={model} spiceprefix=X}}"
    ]
    # nfet: D top, S bottom; pfet_01v8_hvt: S top, D bottom
    top, bot = (s, d) if kind == "p" else (d, s)
    pins = [(x + 20, y - 30, 0, 1, top), (x - 20, y, 0, 0, g),
            (x + 20, y + 30, 0, 1, bot), (x + 20, y, 0, 1, b)]
    for px, py, rot, flip, lab in pins:
        lines.append(f"C {{devices/lab_pin.sym}} {px} {py} {rot} {flip} {{name=l_{name}_{px}_{py} lab={lab}}}")
    lines.append(f"T {{{why}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}")
    return lines

def sch(title, ports, devices):
    out = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{title}}} 0 -420 0 0 0.3 0.3 {{}}",
           "T {written by scripts/gen_cells.py} 0 -380 0 0 0.2 0.2 {}"]
    for i, p in enumerate(ports):
        out.append(f"C {{devices/iopin.sym}} -300 {-300 + 40 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    for i, dev in enumerate(devices):
        x, y = (i % 4) * 320, (i // 4) * 200
        out += fet(dev[0], dev[1], x, y, *dev[2:])
    return "\n".join(out) + "\n"


def cell(n6, n2, n1, p1, p2, n3, n4, n5):
    return [
        ("N6", "n", n6[0], n6[1], "BL", "WL", "Q", "VSS", n6[2]),
        ("N2", "n", n2[0], n2[1], "Q", "QB", "F", "VSS", n2[2]),
        ("N1", "n", n1[0], n1[1], "F", "WWL", "VSS", "VSS", n1[2]),
        ("P1", "p", p1[0], p1[1], "Q", "QB", "VDDA", "VDDA", p1[2]),
        ("P2", "p", p2[0], p2[1], "QB", "Q", "VDDA", "VDDA", p2[2]),
        ("N3", N3_KIND, n3[0], n3[1], "QB", "Q", "X", "VSS", n3[2]),
        ("N4", "n", n4[0], n4[1], "X", "Q", "VSS", "VSS", n4[2]),
        ("N5", "n", n5[0], n5[1], "WWL", "QB", "X", "VSS", n5[2]),
    ]

# sizes, W and L in um, with the reason shown beside each device
S = dict(
    n6=(1.26, 0.15, "wide access lifts Q in write 1 at ss"),
    n2=(0.84, 0.15, "pull-down, read 0 stack"),
    n1=(0.84, 0.15, "footer, read 0 stack"),
    p1=(0.64, 0.15, "hvt, wide for write 1, within leak budget"),
    p2=(0.42, 0.30, "hvt, long so the write trip falls"),
    n3=(1.26, 0.15, "lvt lowers write trip, no standby leak"),
    n4=(0.42, 0.15, "Schmitt stack, min width"),
    n5=(0.42, 0.15, "feedback, raises read trip"),
)
N3_KIND = "nl"
CC = dict(n2=(0.57, 0.15, "narrow pull-down, read ratio 0.65"),
          n1=(0.57, 0.15, "narrow footer, read ratio 0.65"))

open(ROOT / "cells/tulse_cell.sch", "w").write(
    sch("Schmitt-trigger 8T bitcell", ["BL", "WL", "WWL", "VDDA", "VSS"], cell(**S)))

C = dict(S)
C.update(CC)
open(ROOT / "cells/tulse_ccell.sch", "w").write(
    sch("Calibration bitcell, weak read stack", ["BL", "WL", "WWL", "VDDA", "VSS"], cell(**C)))

R = [
    ("N6", "n", S["n6"][0], S["n6"][1], "RBL", "RWL", "Q", "VSS", "as cell access"),
    ("N2", "n", S["n2"][0], S["n2"][1], "Q", "VDD", "F", "VSS", "as cell pull-down"),
    ("N1", "n", S["n1"][0], S["n1"][1], "F", "VDD", "VSS", "VSS", "as cell footer"),
    ("P1", "p", S["p1"][0], S["p1"][1], "Q", "VDD", "VDD", "VDD", "off, drain load as cell"),
    ("P2", "p", S["p2"][0], S["p2"][1], "QB", "Q", "VDD", "VDD", "gate load as cell"),
    ("N3", N3_KIND, S["n3"][0], S["n3"][1], "QB", "Q", "VSS", "VSS", "gate load as cell"),
    ("N4", "n", S["n4"][0], S["n4"][1], "VSS", "Q", "VSS", "VSS", "gate load as cell"),
]
open(ROOT / "cells/tulse_rcell.sch", "w").write(
    sch("Replica cell, storage tied to 0", ["RBL", "RWL", "VDD", "VSS"], R))
