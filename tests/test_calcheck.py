import sys
import pathlib

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import calcheck  # noqa: E402
from rawfile import write_raw  # noqa: E402

VDD = 1.8
STEP = 20e-12
RELEASE = 20e-9


def edge_time(number):
    return 10e-9 + 20e-9 * number


def level(time, start, stop, high=True):
    """VDD between start and stop (or from start on, with stop None), 0 elsewhere."""
    inside = (time >= start) & (time < (stop if stop is not None else np.inf))
    return np.where(inside == high, VDD, 0.0)


def bench(reads, code, fault=0, clamp=0, ready_edge=None, end_edge=None):
    """Synthetic calibrated run. reads is a list of (edge number, code, Q word): the read is
    captured at that edge and its word appears 2.5 ns later. READY, FAULT, CLAMP and the final
    code change at the falling edge after ready_edge."""
    ready_edge = ready_edge if ready_edge is not None else reads[-1][0] + 1
    end_edge = end_edge if end_edge is not None else ready_edge + 3
    time = np.arange(0, edge_time(end_edge) + 10e-9, STEP)
    ready_at = edge_time(ready_edge) + 10e-9
    phase = np.mod(time - 10e-9, 20e-9)
    vectors = {
        "time": time,
        "v(clk)": np.where((time >= 10e-9) & (phase < 10e-9), VDD, 0.0),
        "v(in_rst_n)": level(time, RELEASE, None),
        "v(ready)": level(time, ready_at, None),
        "v(fault)": level(time, ready_at, None) * fault,
        "v(clamp)": level(time, ready_at, None) * clamp,
        "v(cen)": np.full_like(time, VDD),
        "v(wen)": np.full_like(time, VDD),
        "v(calsel)": level(time, 0, ready_at),
    }
    codes = np.zeros_like(time, dtype=int)
    words = np.full_like(time, 0xFFFF, dtype=int)
    for number, read_code, word in reads:
        start, stop = edge_time(number) - 10e-9, edge_time(number) + 10e-9
        vectors["v(cen)"] = np.where((time >= start) & (time < stop), 0.0, vectors["v(cen)"])
        codes = np.where((time >= start) & (time < stop), read_code, codes)
        words = np.where(time >= edge_time(number) + 2.5e-9, word, words)
    codes = np.where(time >= ready_at, code, codes)
    for bit in range(3):
        vectors[f"v(code{bit})"] = ((codes >> bit) & 1) * VDD
    for bit in range(16):
        vectors[f"v(q{bit})"] = ((words >> bit) & 1) * VDD
    return vectors


def zeros_reads(first_failing, last=7, failing_word=0x0100):
    """Read of 1s at edge 4, reads of 0s from edge 6 at codes 0.. up to the first failing
    code and one more, as the logic issues them."""
    reads = [(4, 0, 0xFFFF)]
    for code in range(0, last + 1):
        reads.append((6 + code, code, failing_word if first_failing is not None and code >= first_failing else 0))
        if first_failing is not None and code > first_failing:
            break
    return reads


def run(tmp_path, capsys, vectors, extra=()):
    write_raw(tmp_path / "t.raw", vectors)
    code = calcheck.main(["--raw", str(tmp_path / "t.raw"), "--vdd", str(VDD), *extra])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}


def test_known_outcome_and_reads(tmp_path, capsys):
    reads = zeros_reads(6)
    code, figures = run(tmp_path, capsys, bench(reads, code=4, ready_edge=13), ["--reads"])
    assert code == 0
    assert figures["cal_code"] == 4
    assert figures["cal_fault"] == 0 and figures["cal_clamp"] == 0
    assert figures["cal_mismatch"] == 0
    assert figures["cal_reads"] == 9
    # edges 1 to 13 lie between the release at 20 ns and READY at 270 ns
    assert figures["cal_cycles"] == 13
    assert figures["cal_read0_q"] == 0xFFFF
    assert figures["cal_read1_code"] == 0 and figures["cal_read1_q"] == 0
    assert figures["cal_read7_code"] == 6 and figures["cal_read7_q"] == 0x0100
    assert figures["cal_read7_ns"] == pytest.approx(250, abs=0.05)


def test_code_that_breaks_the_rule_is_flagged(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, bench(zeros_reads(6), code=5, ready_edge=13))
    assert code == 0
    assert figures["cal_code"] == 5
    assert figures["cal_mismatch"] == 1


def test_no_failing_code_clamps_at_seven(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, bench(zeros_reads(None), code=7, clamp=1, ready_edge=14))
    assert code == 0
    assert (figures["cal_code"], figures["cal_fault"], figures["cal_clamp"]) == (7, 0, 1)
    assert figures["cal_mismatch"] == 0
    assert figures["cal_cycles"] == 14


@pytest.mark.parametrize("first, outcome", [(0, (0, 1, 0)), (1, (0, 0, 1)), (2, (0, 0, 0)), (7, (5, 0, 0))])
def test_rule_at_each_end(tmp_path, capsys, first, outcome):
    reads = zeros_reads(first)
    vectors = bench(reads, code=outcome[0], fault=outcome[1], clamp=outcome[2], ready_edge=reads[-1][0] + 1)
    code, figures = run(tmp_path, capsys, vectors)
    assert code == 0
    assert figures["cal_mismatch"] == 0


@pytest.mark.parametrize("words", [(0x0001, 0x8000), (0x8000, 0x0001)])
def test_first_failing_read_counts_whichever_bit(tmp_path, capsys, words):
    reads = [(4, 0, 0xFFFF), (6, 0, 0), (7, 1, 0), (8, 2, 0), (9, 3, words[0]), (10, 4, words[1])]
    code, figures = run(tmp_path, capsys, bench(reads, code=1, ready_edge=11), ["--reads"])
    assert code == 0
    assert figures["cal_mismatch"] == 0
    assert figures["cal_read4_q"] == words[0] and figures["cal_read5_q"] == words[1]


def test_ones_read_that_loses_a_bit_is_a_fault(tmp_path, capsys):
    reads = [(4, 0, 0xFFFE), (6, 0, 0)]
    code, figures = run(tmp_path, capsys, bench(reads, code=0, fault=1, ready_edge=6))
    assert code == 0
    assert figures["cal_mismatch"] == 0
    code, figures = run(tmp_path, capsys, bench(reads, code=0, fault=0, ready_edge=6))
    assert figures["cal_mismatch"] == 1


def test_ready_never_rising_fails(tmp_path, capsys):
    vectors = bench(zeros_reads(6), code=4, ready_edge=13)
    vectors["v(ready)"] = np.zeros_like(vectors["time"])
    code, figures = run(tmp_path, capsys, vectors)
    assert code != 0
    assert figures == {}


def test_missing_code_vector_fails(tmp_path, capsys):
    vectors = bench(zeros_reads(6), code=4, ready_edge=13)
    del vectors["v(code1)"]
    code, figures = run(tmp_path, capsys, vectors)
    assert code != 0
    assert figures == {}


def test_cut_raw_file_fails(tmp_path, capsys):
    write_raw(tmp_path / "t.raw", bench(zeros_reads(6), code=4, ready_edge=13))
    data = (tmp_path / "t.raw").read_bytes()
    (tmp_path / "t.raw").write_bytes(data[: len(data) // 2])
    assert calcheck.main(["--raw", str(tmp_path / "t.raw"), "--vdd", str(VDD)]) != 0
    assert capsys.readouterr().out == ""


def test_user_operation_before_ready_fails(tmp_path, capsys):
    (tmp_path / "t.expect").write_text(f"read {edge_time(12) * 1e9:.2f} 0 5555\n")
    code, figures = run(tmp_path, capsys, bench(zeros_reads(6), code=4, ready_edge=13),
                        ["--expect", str(tmp_path / "t.expect")])
    assert code != 0


def test_operations_after_ready_find_it_high(tmp_path, capsys):
    (tmp_path / "t.expect").write_text(f"read {edge_time(14) * 1e9:.2f} 0 5555\nread {edge_time(15) * 1e9:.2f} 1 aaaa\n")
    code, figures = run(tmp_path, capsys, bench(zeros_reads(6), code=4, ready_edge=13, end_edge=17),
                        ["--expect", str(tmp_path / "t.expect")])
    assert code == 0
    assert figures["cal_ready_low_ops"] == 0


def with_sense(vectors, reads, so_delays, sae_delay=1.5e-9):
    """Adds SAE, rising sae_delay after every read's edge, and each column's SO, rising
    so_delays[column] after the edge (None: it stays low) and falling at the next edge."""
    time = vectors["time"]
    sae = np.zeros_like(time)
    so = {column: np.zeros_like(time) for column in range(16)}
    for number, _, _ in reads:
        edge = edge_time(number)
        sae = np.where((time >= edge + sae_delay) & (time < edge + 5e-9), VDD, sae)
        for column, delay in enumerate(so_delays):
            if delay is not None:
                so[column] = np.where((time >= edge + delay) & (time < edge + 20e-9), VDD, so[column])
    vectors["v(xcore.sae)"] = sae
    for column in range(16):
        vectors[f"v(xcore.xcol{column}.so)"] = so[column]
    return vectors


def test_column_leads_known_values(tmp_path, capsys):
    reads = zeros_reads(6)
    # column 3 switches 200 ps after SAE, column 9 never, column 12 earliest; the rest 500 ps ahead
    delays = [1.0e-9] * 16
    delays[3], delays[9], delays[12] = 1.7e-9, None, 0.4e-9
    vectors = with_sense(bench(reads, code=4, ready_edge=13), reads, delays)
    code, figures = run(tmp_path, capsys, vectors, ["--reads", "--leads"])
    assert code == 0
    for number in range(len(reads)):
        assert figures[f"cal_read{number}_lead0_ps"] == pytest.approx(500, abs=STEP * 1e12)
        assert figures[f"cal_read{number}_lead3_ps"] == pytest.approx(-200, abs=STEP * 1e12)
        assert figures[f"cal_read{number}_lead_min_ps"] == pytest.approx(-200, abs=STEP * 1e12)
        assert figures[f"cal_read{number}_lead_max_ps"] == pytest.approx(1100, abs=STEP * 1e12)
        assert f"cal_read{number}_lead9_ps" not in figures
        assert figures[f"cal_read{number}_so_late"] == 1


def test_column_leads_least_and_most_in_either_column_order(tmp_path, capsys):
    reads = zeros_reads(6)
    for early, late in ((2, 14), (14, 2)):
        delays = [1.0e-9] * 16
        delays[early], delays[late] = 0.3e-9, 1.45e-9
        vectors = with_sense(bench(reads, code=4, ready_edge=13), reads, delays)
        code, figures = run(tmp_path, capsys, vectors, ["--leads"])
        assert code == 0
        assert figures["cal_read2_lead_min_ps"] == pytest.approx(50, abs=STEP * 1e12)
        assert figures["cal_read2_lead_max_ps"] == pytest.approx(1200, abs=STEP * 1e12)


def test_column_leads_need_the_sense_vectors(tmp_path, capsys):
    reads = zeros_reads(6)
    vectors = with_sense(bench(reads, code=4, ready_edge=13), reads, [1.0e-9] * 16)
    del vectors["v(xcore.xcol7.so)"]
    code, figures = run(tmp_path, capsys, vectors, ["--leads"])
    assert code != 0 and figures == {}
    vectors = with_sense(bench(reads, code=4, ready_edge=13), reads, [1.0e-9] * 16)
    vectors["v(xcore.sae)"] = np.zeros_like(vectors["time"])
    code, figures = run(tmp_path, capsys, vectors, ["--leads"])
    assert code != 0 and figures == {}
