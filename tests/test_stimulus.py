import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import gen_stimulus  # noqa: E402


def test_sim_pattern_reads_both_values_in_every_column():
    words = [word for kind, row, word in gen_stimulus.sequence_sim() if kind == "read"]
    for bit in range(16):
        assert {(word >> bit) & 1 for word in words} == {0, 1}


def test_macro_reads_back_checkerboard_and_inverse():
    reads = [word for kind, row, word in gen_stimulus.sequence_macro() if kind == "read"]
    assert reads[:2] == [0x5555, 0xAAAA]
    assert reads[16:18] == [0xAAAA, 0x5555]


def rising_edges(wave):
    return [time for (time, level), (_, before) in zip(wave.points[1:], wave.points) if level and not before]


def test_calibrated_bench_waits_for_the_longest_calibration():
    waves, expect, stops, end, first_edge = gen_stimulus.build(gen_stimulus.sequence_macro(), calibrated=True)
    clock = rising_edges(waves["clk"])
    release = rising_edges(waves["rst_n"])
    # the logic must see a clock edge with RST_N low, then RST_N rises once
    assert len(release) == 1 and clock[0] < release[0] < clock[1]
    # two cycles of reset synchronisation, eleven commands, one to sample the last read
    between = [time for time in clock if release[0] < time < first_edge]
    assert len(between) == 14
    assert expect[0][1] == first_edge
    assert "calsel" not in waves and "cal_req" in waves


def test_plain_bench_keeps_its_timing():
    waves, expect, stops, end, first_edge = gen_stimulus.build(gen_stimulus.sequence_sim())
    assert expect[0][1] == 30.0
    assert "rst_n" not in waves and "calsel" in waves
