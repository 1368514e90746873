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
