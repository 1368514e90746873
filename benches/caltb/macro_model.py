"""Behavioural TULSE macro for the tulse_cal testbench."""

import random
from dataclasses import dataclass

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

ROWS = 16
CAL_ROW = 16
ALL_ONES = 0xFFFF
NO_FAILURE = 8


@dataclass
class Access:
    time_ns: float
    write: bool
    row: int
    stored: int
    word: int
    code: int


class BehaviouralMacro:
    """Rows 0-15, the weak calibration row 16 and the sense registers behind Q.

    Inputs are captured on the rising edge of CLK, as in the macro. A read of the
    calibration row holding all 0s fails at code c when c >= first_failing_code(),
    and the failing bit then reads 1. Every other read returns the stored word.

    read_path selects how a read reaches Q:
      "normal"  Q changes access_ns after the edge
      "never"   Q keeps its old value (a read that never reaches the sense registers)
      "stale"   Q changes one clock period late, so every check sees the read before
    """

    def __init__(self, dut, first_failing_code, read_path="normal", access_ns=3.0,
                 period_ns=20.0, q_start=0x0000, cal_row_start=ALL_ONES, seed=1):
        self.dut = dut
        self.first_failing_code = first_failing_code
        self.read_path = read_path
        self.access_ns = access_ns
        self.period_ns = period_ns
        generator = random.Random(seed)
        self.rows = [generator.getrandbits(16) for _ in range(ROWS)] + [cal_row_start]
        self.accesses = []
        self.dut.q.value = q_start

    def start(self):
        cocotb.start_soon(self._run())

    @staticmethod
    def failing_bit(code):
        # a different column fails at each code, so a check of one column alone misses most
        return 1 << ((5 * code + 3) % 16)

    def read_word(self, row, code):
        word = self.rows[row]
        if row == CAL_ROW and word == 0 and code >= self.first_failing_code():
            return word | self.failing_bit(code)
        return word

    def reads(self, row=CAL_ROW, stored=None):
        return [access for access in self.accesses
                if not access.write and access.row == row
                and (stored is None or access.stored == stored)]

    def writes(self, row=None):
        return [access for access in self.accesses
                if access.write and (row is None or access.row == row)]

    async def _drive_q(self, word, delay_ns):
        await Timer(delay_ns, unit="ns")
        self.dut.q.value = word

    async def _run(self):
        while True:
            await RisingEdge(self.dut.clk)
            time_ns = get_sim_time("ns")
            controls = [self.dut.mem_cen.value, self.dut.mem_wen.value, self.dut.mem_calsel.value,
                        self.dut.mem_a.value, self.dut.mem_d.value, self.dut.mem_code.value]
            if not all(value.is_resolvable for value in controls):
                if str(self.dut.mem_cen.value) != "1":
                    raise AssertionError(f"macro inputs unknown at {time_ns} ns while enabled")
                continue
            cen, wen, calsel, address, data, code = (int(value) for value in controls)
            if cen:
                continue

            row = CAL_ROW if calsel else address
            if not wen:
                self.rows[row] = data
                self.accesses.append(Access(time_ns, True, row, data, data, code))
                continue

            word = self.read_word(row, code)
            self.accesses.append(Access(time_ns, False, row, self.rows[row], word, code))
            if self.read_path == "normal":
                cocotb.start_soon(self._drive_q(word, self.access_ns))
            elif self.read_path == "stale":
                cocotb.start_soon(self._drive_q(word, self.period_ns + self.access_ns))
