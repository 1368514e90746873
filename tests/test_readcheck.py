import sys
import pathlib

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import readcheck  # noqa: E402
from rawfile import write_raw  # noqa: E402

VDD = 1.8
STEP = 10e-12


def step(time, at, low, high, edge=50e-12):
    """A ramp from low to high centred on at."""
    return low + (high - low) * np.clip((time - at) / edge + 0.5, 0, 1)


def bench(reads, sae_delay=1.5e-9, bitline_at_sae=0.9, trip=1.2, end=None):
    """Synthetic whole-core waveforms: reads is a list of (edge_s, word, access_s)."""
    end = end or reads[-1][0] + 25e-9
    time = np.arange(0, end, STEP)
    clock = np.zeros_like(time)
    sae = np.zeros_like(time)
    outputs = np.zeros((16, len(time)))
    bitlines = np.full((16, len(time)), VDD)
    previous = 0
    for index, (edge, word, access) in enumerate(reads):
        clock += step(time, edge, 0, VDD) - step(time, edge + 10e-9, 0, VDD)
        sae += step(time, edge + sae_delay, 0, VDD) - step(time, edge + sae_delay + 0.5e-9, 0, VDD)
        level = bitline_at_sae[index] if isinstance(bitline_at_sae, list) else bitline_at_sae
        for bit in range(16):
            if (word >> bit) & 1 != (previous >> bit) & 1:
                sign = 1 if (word >> bit) & 1 else -1
                outputs[bit] += sign * step(time, edge + access, 0, VDD)
            if not (word >> bit) & 1:
                # bitline falls linearly to the given level at SAE, then recovers
                fall = np.clip((time - edge) / sae_delay, 0, 1) * (VDD - level)
                window = (time > edge) & (time < edge + sae_delay + 0.2e-9)
                bitlines[bit] = np.where(window, VDD - fall, bitlines[bit])
        previous = word
    trip_in = np.linspace(0.45 * VDD, 0.95 * VDD, len(time))
    # inverters whose output equals the input exactly at the trip
    vectors = {
        "time": time,
        "v(clk)": clock,
        "v(vdd)": np.full_like(time, VDD),
        "v(xcore.sae)": sae,
        "v(trip_in)": trip_in,
        "v(trip_out_low)": trip - 4 * (trip_in - trip),
        "v(trip_out_high)": trip - 4 * (trip_in - trip),
    }
    for bit in range(16):
        vectors[f"v(q{bit})"] = outputs[bit]
        vectors[f"v(xcore.bl{bit})"] = bitlines[bit]
    return vectors


def expect_file(path, reads):
    lines = ["# kind edge_ns row word"]
    lines += [f"read {edge * 1e9:.2f} {row} {word:04x}" for row, (edge, word, _) in enumerate(reads)]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, vectors, reads, capsys, extra=()):
    write_raw(tmp_path / "t.raw", vectors)
    expect_file(tmp_path / "t.expect", reads)
    code = readcheck.main(["--raw", str(tmp_path / "t.raw"), "--expect", str(tmp_path / "t.expect"),
                           "--vdd", str(VDD), *extra])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}


def test_known_access_and_no_errors(tmp_path, capsys):
    reads = [(10e-9, 0x00FF, 2.5e-9), (30e-9, 0xFF00, 2.5e-9)]
    code, figures = run(tmp_path, bench(reads), reads, capsys)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(2.5, abs=0.02)


@pytest.mark.parametrize("order", [(2.0e-9, 3.0e-9), (3.0e-9, 2.0e-9)])
def test_slowest_read_is_taken_in_either_order(tmp_path, capsys, order):
    reads = [(10e-9, 0x00FF, order[0]), (30e-9, 0xFF00, order[1])]
    code, figures = run(tmp_path, bench(reads), reads, capsys)
    assert code == 0
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.02)


def test_wrong_bits_are_counted(tmp_path, capsys):
    reads = [(10e-9, 0x00FF, 2e-9), (30e-9, 0xFF00, 2e-9)]
    vectors = bench(reads)
    expected = [(10e-9, 0x00FF, 2e-9), (30e-9, 0xFF07, 2e-9)]
    code, figures = run(tmp_path, vectors, expected, capsys)
    assert code == 0
    assert figures["errors"] == 3


def test_known_margin_below_trip(tmp_path, capsys):
    reads = [(10e-9, 0x00FF, 2e-9), (30e-9, 0xFF00, 2e-9)]
    code, figures = run(tmp_path, bench(reads, bitline_at_sae=0.9, trip=1.2), reads, capsys, ["--margin"])
    assert code == 0
    assert figures["bl_margin_mv"] == pytest.approx(300, abs=5)


@pytest.mark.parametrize("levels", [[0.9, 1.1], [1.1, 0.9]])
def test_weakest_read_sets_margin_in_either_order(tmp_path, capsys, levels):
    reads = [(10e-9, 0x00FF, 2e-9), (30e-9, 0xFF00, 2e-9)]
    vectors = bench(reads, bitline_at_sae=levels, trip=1.2)
    code, figures = run(tmp_path, vectors, reads, capsys, ["--margin"])
    assert code == 0
    assert figures["bl_margin_mv"] == pytest.approx(100, abs=5)


def test_missing_vector_fails(tmp_path, capsys):
    reads = [(10e-9, 0x00FF, 2e-9)]
    vectors = bench(reads)
    del vectors["v(q7)"]
    code, figures = run(tmp_path, vectors, reads, capsys)
    assert code != 0
    assert figures == {}


def test_cut_raw_file_fails(tmp_path, capsys):
    reads = [(10e-9, 0x00FF, 2e-9)]
    write_raw(tmp_path / "t.raw", bench(reads))
    data = (tmp_path / "t.raw").read_bytes()
    (tmp_path / "t.raw").write_bytes(data[: len(data) // 2])
    expect_file(tmp_path / "t.expect", reads)
    code = readcheck.main(["--raw", str(tmp_path / "t.raw"), "--expect", str(tmp_path / "t.expect"),
                           "--vdd", str(VDD)])
    assert code != 0
    assert capsys.readouterr().out == ""


def test_garbled_expect_fails(tmp_path, capsys):
    reads = [(10e-9, 0x00FF, 2e-9)]
    write_raw(tmp_path / "t.raw", bench(reads))
    (tmp_path / "t.expect").write_text("read ten 0 00ff\n")
    code = readcheck.main(["--raw", str(tmp_path / "t.raw"), "--expect", str(tmp_path / "t.expect"),
                           "--vdd", str(VDD)])
    assert code != 0


def test_missing_sae_fails_margin(tmp_path, capsys):
    reads = [(10e-9, 0x00FF, 2e-9)]
    vectors = bench(reads)
    vectors["v(xcore.sae)"] = np.zeros_like(vectors["time"])
    code, figures = run(tmp_path, vectors, reads, capsys, ["--margin"])
    assert code != 0


@pytest.mark.parametrize("levels", [[0.9, 1.1], [1.1, 0.9]])
def test_window_margin_takes_only_the_named_read(tmp_path, capsys, levels):
    reads = [(10e-9, 0x00FF, 2e-9), (30e-9, 0xFF00, 2e-9)]
    vectors = bench(reads, bitline_at_sae=levels, trip=1.2)
    code, figures = run(tmp_path, vectors, reads, capsys, ["--margin", "--window-edge", "30"])
    assert code == 0
    assert figures["bl_margin_mv"] == pytest.approx(100, abs=5)
    assert figures["window_margin_mv"] == pytest.approx(1200 - 1000 * levels[1], abs=5)
    assert figures["window_vdd_at_sae_v"] == pytest.approx(VDD, abs=1e-3)


def test_window_edge_with_no_read_fails(tmp_path, capsys):
    reads = [(10e-9, 0x00FF, 2e-9), (30e-9, 0xFF00, 2e-9)]
    code, figures = run(tmp_path, bench(reads), reads, capsys, ["--margin", "--window-edge", "50"])
    assert code == 1
    assert "window_margin_mv" not in figures


def with_wordlines(vectors, rows, delay):
    """Add a wordline pulse for each (edge_s, row), rising delay after the edge."""
    time = vectors["time"]
    for row in range(17):
        vectors[f"v(xcore.wl{row})"] = np.zeros_like(time)
    for edge, row in rows:
        vectors[f"v(xcore.wl{row})"] += step(time, edge + delay, 0, VDD) - step(time, edge + delay + 1e-9, 0, VDD)
    return vectors


def two_reads(first_access, second_access):
    """Reads of row 3 at 30 ns and row 5 at 50 ns, wordlines 0.6 ns after the edge; returns the
    vectors and the slowest read that check() found."""
    vectors = with_wordlines(bench([(30e-9, 0x00FF, first_access), (50e-9, 0xFF00, second_access)]),
                             [(30e-9, 3), (50e-9, 5)], 0.6e-9)
    ops = [("read", 30e-9, 3, 0x00FF), ("read", 50e-9, 5, 0xFF00)]
    slowest = {}
    readcheck.check(vectors, ops, VDD, 20e-9, slowest)
    return vectors, slowest


def test_budget_splits_the_slowest_read():
    vectors, slowest = two_reads(2.4e-9, 2.1e-9)
    assert slowest["row"] == 3
    split = readcheck.budget(vectors, slowest, VDD)
    assert split["budget_clk_wl_ns"] == pytest.approx(0.6, abs=0.02)
    assert split["budget_wl_sae_ns"] == pytest.approx(0.9, abs=0.02)
    assert split["budget_sae_q_ns"] == pytest.approx(0.9, abs=0.02)


def test_budget_picks_the_slowest_in_either_order():
    vectors, slowest = two_reads(2.1e-9, 2.4e-9)
    assert slowest["row"] == 5
    assert readcheck.budget(vectors, slowest, VDD)["budget_sae_q_ns"] == pytest.approx(0.9, abs=0.02)


def test_budget_without_wordline_fails():
    vectors = bench([(30e-9, 0x00FF, 2.4e-9)])
    ops = [("read", 30e-9, 3, 0x00FF)]
    slowest = {}
    readcheck.check(vectors, ops, VDD, 20e-9, slowest)
    with pytest.raises(readcheck.CheckError):
        readcheck.budget(vectors, slowest, VDD)
