#!/usr/bin/env python3
"""Plot a read of '0' and a read of '1' of column 0 from a sim run's raw file."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import readcheck  # noqa: E402

COLUMN = 0


def main(raw_path, png_path, expect_path=ROOT / "benches/stim/sim.expect"):
    vectors = readcheck.read_raw(raw_path)
    reads = [op for op in readcheck.read_expect(expect_path) if op[0] == "read"]
    # reads whose value differs from the read before, so that Q moves
    chosen = {}
    for previous, (kind, edge, row, word) in zip(reads, reads[1:]):
        value = (word >> COLUMN) & 1
        if value != (previous[3] >> COLUMN) & 1:
            chosen.setdefault(value, (edge, row))
    if set(chosen) != {0, 1}:
        raise SystemExit("the sim pattern has no read of both values in column 0")

    time = vectors["time"] * 1e9
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, value in zip(axes, (0, 1)):
        edge, row = chosen[value]
        start, stop = edge * 1e9 - 0.5, edge * 1e9 + 6
        window = (time > start) & (time < stop)
        traces = [
            (f"v(xcore.wl{row})", "WL"),
            ("v(xcore.pre_n)", "PRE_N"),
            (f"v(xcore.bl{COLUMN})", f"BL{COLUMN}"),
            ("v(xcore.xreplica.rbl)", "RBL"),
            ("v(xcore.sae)", "SAE"),
            (f"v(q{COLUMN})", f"Q{COLUMN}"),
        ]
        for name, label in traces:
            axis.plot(time[window], vectors[name][window], label=label, linewidth=1.2)
        axis.set_title(f"read '{value}', row {row}")
        axis.set_xlabel("time (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(loc="center right", fontsize=8)
    figure.suptitle("TULSE sim bench, tt 1.8 V 25 C, code 3 (transistors, extracted replica)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
