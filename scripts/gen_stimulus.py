#!/usr/bin/env python3
"""Type out the input waveforms and expected reads of the whole-core benches.

Each bench gets benches/stim/NAME.spice (PWL sources on the bench inputs,
ahead of the kit input buffers or the calibration logic) and
benches/stim/NAME.expect (one line an operation: kind, cycle, row, data word
in hex).
"""

import argparse
import pathlib
import random

PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
EDGE_NS = 0.1
WORD_BITS = 16
CALIBRATION_ROW = 16

# Cycles from the release of RST_N to the first user operation when no code fails: two to
# synchronise the reset, eleven commands (write 1s, read, write 0s, reads at codes 0 to 7) and
# one to sample the last read. READY rises at the falling edge before the first user edge.
RESET_SYNC_CYCLES = 2
CALIBRATION_COMMANDS = 3 + 8
CALIBRATION_CYCLES = RESET_SYNC_CYCLES + CALIBRATION_COMMANDS + 1


def checkerboard(row):
    return 0x5555 if row % 2 == 0 else 0xAAAA


def mixed_word(row):
    # neighbouring rows differ in at least six bits, and every column holds both values
    return ((row * 0x2F1B) ^ 0x5A3C ^ (row << 11) ^ (row << 4)) & 0xFFFF


def sequence_sim():
    ops = [("write", row, mixed_word(row)) for row in range(16)]
    ops += [("read", row, mixed_word(row)) for row in range(16)]
    return ops


def sequence_macro():
    ops = []
    for invert in (False, True):
        words = [checkerboard(row) ^ (0xFFFF if invert else 0) for row in range(16)]
        ops += [("write", row, words[row]) for row in range(16)]
        ops += [("read", row, words[row]) for row in range(16)]
    return ops


def sequence_leak():
    # the clock stops at once; the stored data is set by leak_init.spice
    return [("stop", 0, 0)]


def sequence_power():
    ops = []
    for row in range(12):
        word = mixed_word(row)
        ops += [("write", row, word), ("read", row, word)]
    return ops


def sequence_cal():
    return []


def sequence_model():
    # the model bench's transistor read: every bit of the output falls from its power-up 1
    return [("write", 0, 0x0000), ("read", 0, 0x0000)]


def sequence_ripple():
    # the read one cycle after the first user edge finds the window on a steady supply, and the read
    # two cycles later, after a write of 1s, is the one whose window the ripple edge is put in
    return [("write", 0, 0x0000), ("read", 0, 0x0000), ("write", 1, 0xFFFF),
            ("read", 0, 0x0000), ("read", 1, 0xFFFF), ("read", 0, 0x0000)]


SEQUENCES = {
    "sim": sequence_sim,
    "macro": sequence_macro,
    "leak": sequence_leak,
    "power": sequence_power,
    "ripple": sequence_ripple,
    "cal": sequence_cal,
    "model": sequence_model,
}

# benches whose inputs pass through the calibration logic, which calibrates first
CALIBRATED = {"macro", "leak", "power", "cal", "ripple"}

# a stopped clock stays low for this long: 50 ns settling plus two ripple periods
STOP_NS = 50.0 + 2 * 137.0 + 16.0


class Waveform:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time_ns, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        self.points.append((time_ns, last_level))
        self.points.append((time_ns + EDGE_NS, level))

    def pwl(self, name, node):
        body = " ".join(f"{t:.2f}n {'{vdd}' if v else '0'}" for t, v in self.points)
        return f"v{name} {node} 0 pwl({body})"


def build(ops, calibrated=False):
    """Return the input waveforms, the expected operations, the stop windows, the end
    and the first user edge."""
    names = ["clk", "cen", "wen"] + ["calsel"] * (not calibrated) + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(WORD_BITS)]
    names += ["rst_n", "cal_req"] * calibrated
    waves = {name: Waveform(0) for name in names}
    waves["cen"] = Waveform(1)
    waves["wen"] = Waveform(1)
    expect = []
    stops = []
    time = 0.0
    cycle = 0

    # one idle cycle first
    edge = FIRST_EDGE_NS
    waves["clk"].set(edge, 1)
    waves["clk"].set(edge + PERIOD_NS / 2, 0)
    time = edge + PERIOD_NS / 2

    # The logic resets on that first edge, since a model that starts with RST_N low sees no
    # falling edge of it. RST_N rises at the falling edge, and the calibration runs idle cycles.
    if calibrated:
        waves["rst_n"].set(time, 1)
        for _ in range(CALIBRATION_CYCLES):
            edge = time + PERIOD_NS / 2
            waves["clk"].set(edge, 1)
            waves["clk"].set(edge + PERIOD_NS / 2, 0)
            time = edge + PERIOD_NS / 2
    first_edge = time + PERIOD_NS / 2

    for kind, row, word in ops:
        if kind == "stop":
            # inputs go idle and the clock stays low
            waves["cen"].set(time, 1)
            stops.append((time, time + STOP_NS))
            time += STOP_NS
            continue
        cycle += 1
        # inputs change at the falling edge ahead of their capturing edge
        waves["cen"].set(time, 0)
        waves["wen"].set(time, 0 if kind == "write" else 1)
        if not calibrated:
            waves["calsel"].set(time, 1 if row == CALIBRATION_ROW else 0)
        for bit in range(4):
            waves[f"a{bit}"].set(time, (row >> bit) & 1 if row < 16 else 0)
        if kind == "write":
            for bit in range(WORD_BITS):
                waves[f"d{bit}"].set(time, (word >> bit) & 1)
        edge = time + PERIOD_NS / 2
        waves["clk"].set(edge, 1)
        waves["clk"].set(edge + PERIOD_NS / 2, 0)
        expect.append((kind, edge, row, word))
        time = edge + PERIOD_NS / 2
    # one idle cycle last
    waves["cen"].set(time, 1)
    edge = time + PERIOD_NS / 2
    waves["clk"].set(edge, 1)
    waves["clk"].set(edge + PERIOD_NS / 2, 0)
    end = edge + PERIOD_NS
    return waves, expect, stops, end, first_edge


def write_bench(name, directory):
    calibrated = name in CALIBRATED
    waves, expect, stops, end, first_edge = build(SEQUENCES[name](), calibrated)
    lines = [f"* stimulus for bench {name}: written by scripts/gen_stimulus.py, do not edit"]
    for signal, wave in waves.items():
        lines.append(wave.pwl(signal, f"in_{signal}"))
    lines.append(f".param t_end={end:.2f}n")
    if calibrated:
        lines.append(f".param t_first_edge={first_edge:.2f}n")
    for index, (start, stop) in enumerate(stops):
        lines.append(f".param t_stop{index}={start:.2f}n")
    (directory / f"{name}.spice").write_text("\n".join(lines) + "\n")

    lines = [f"# expected operations of bench {name}: written by scripts/gen_stimulus.py",
             "# kind edge_ns row word"]
    lines += [f"{kind} {edge:.2f} {row} {word:04x}" for kind, edge, row, word in expect]
    (directory / f"{name}.expect").write_text("\n".join(lines) + "\n")


def state_lines(cell_value):
    """.ic lines that set every cell of the 17 rows, cell_value(row) giving the
    (Q, QB) levels, and every sense register to an output of 1."""
    lines = []
    for row in range(CALIBRATION_ROW + 1):
        for column in range(WORD_BITS):
            # the extracted array is flat, its cell nets named xrRcC_q
            cell = f"xcore.xarray.xr{row}c{column}"
            high, low = cell_value(row)
            lines.append(f".ic v({cell}_q)={high} v({cell}_qb)={low}")
    for column in range(WORD_BITS):
        # slave node high gives a register output of 0, so the macro output reads 1
        lines.append(f".ic v(xcore.xcol{column}.xsense.s)={{vdd}}")
    return lines


def write_initial_state(directory):
    """Power-up state: a fixed pseudo-random pattern in the user rows, 1s in the
    calibration row, and every sense register holding an output of 1.

    The DC operating point otherwise leaves symmetric cells metastable, and a
    transient with silent devices never resolves them.
    """
    generator = random.Random(7)

    def value(row):
        one = row == CALIBRATION_ROW or generator.randint(0, 1)
        return ("{vdd}", "0") if one else ("0", "{vdd}")

    lines = ["* power-up state: written by scripts/gen_stimulus.py, do not edit"]
    lines += state_lines(value)
    (directory / "init.spice").write_text("\n".join(lines) + "\n")


def write_leak_state(directory):
    """Standby state for the leak bench: every cell of the 17 rows holds the
    bench parameter data (0 or 1), and every sense register gives an output of 1."""
    lines = ["* standby state of bench leak: written by scripts/gen_stimulus.py, do not edit"]
    lines += state_lines(lambda row: ("{data*vdd}", "{(1-data)*vdd}"))
    (directory / "leak_init.spice").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="benches/stim", type=pathlib.Path)
    parser.add_argument("benches", nargs="*", default=sorted(SEQUENCES))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.benches:
        write_bench(name, args.out)
    write_initial_state(args.out)
    write_leak_state(args.out)


if __name__ == "__main__":
    main()
