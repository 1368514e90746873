"""Calibration cases of tulse_cal around the behavioural macro."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer, with_timeout

from macro_model import ALL_ONES, CAL_ROW, NO_FAILURE, ROWS, BehaviouralMacro

PERIOD_NS = 20
# a calibration that runs to code 7 takes 14 cycles from the reset edge; leave room
CAL_CYCLES = 30


class FirstFailure:
    """First failing code of the calibration row. A draw of the error model can stand in its place."""

    def __init__(self, code):
        self.code = code

    def __call__(self):
        return self.code


async def start(dut, first_failing_code, **options):
    dut.rst_n.value = 0
    dut.cal_req.value = 0
    dut.cen.value = 1
    dut.wen.value = 1
    dut.a.value = 0
    dut.d.value = 0
    macro = BehaviouralMacro(dut, first_failing_code, period_ns=PERIOD_NS, **options)

    # reset before the first clock edge, so the macro never sees the outputs' power-up X
    await Timer(5, unit="ns")
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    macro.start()
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    return macro


async def wait_ready(dut, value=1):
    async def until():
        while True:
            await RisingEdge(dut.clk)
            if dut.ready.value.is_resolvable and int(dut.ready.value) == value:
                return
    await with_timeout(until(), CAL_CYCLES * PERIOD_NS, "ns")


def status(dut):
    return {name: int(getattr(dut, name).value) for name in ("ready", "fault", "clamp", "mem_code")}


def expect_status(dut, code, fault=0, clamp=0):
    expected = {"ready": 1, "fault": fault, "clamp": clamp, "mem_code": code}
    assert status(dut) == expected, f"status {status(dut)}, expected {expected}"


# user port, driven on the falling edge so that the macro captures it on the next rising edge
async def user_write(dut, address, data):
    await FallingEdge(dut.clk)
    dut.cen.value = 0
    dut.wen.value = 0
    dut.a.value = address
    dut.d.value = data
    await FallingEdge(dut.clk)
    dut.cen.value = 1
    dut.wen.value = 1


async def user_read(dut, address):
    await FallingEdge(dut.clk)
    dut.cen.value = 0
    dut.wen.value = 1
    dut.a.value = address
    await FallingEdge(dut.clk)
    dut.cen.value = 1
    return int(dut.q.value)


async def check_user_port(dut, macro, code):
    """A user write and read back after READY, at the chosen code."""
    address, data = 9, 0x5AC3
    await user_write(dut, address, data)
    word = await user_read(dut, address)
    assert word == data, f"user read of row {address} gave {word:#06x}, wrote {data:#06x}"
    last = macro.accesses[-1]
    assert last.row == address and not last.write, "the user read did not reach the macro"
    assert last.code == code, f"user read at code {last.code}, chosen {code}"


def expect_sweep(macro, first_code, last_code):
    """Reads of the all-0 row covered exactly these codes, in order from 0."""
    codes = [access.code for access in macro.reads(stored=0)]
    expected = list(range(first_code, last_code + 1))
    # the read after the failing one is already issued when the check sees the failure
    assert codes[:len(expected)] == expected, f"zero reads at codes {codes}, expected {expected}"
    assert len(codes) <= len(expected) + 1, f"zero reads continued past the failure: {codes}"


def expect_no_user_write(macro):
    written = [access.row for access in macro.writes() if access.row != CAL_ROW]
    assert not written, f"calibration wrote user rows {written}"


# normal calibration
@cocotb.test()
@cocotb.parametrize(first_failing_code=[2, 3, 4, 5, 6, 7])
async def normal_calibration(dut, first_failing_code):
    macro = await start(dut, FirstFailure(first_failing_code))
    await wait_ready(dut)
    expect_status(dut, first_failing_code - 2)
    expect_sweep(macro, 0, first_failing_code)
    assert macro.reads(stored=ALL_ONES), "no read of the all-1s row"
    expect_no_user_write(macro)
    await check_user_port(dut, macro, first_failing_code - 2)


# ends of the code range
@cocotb.test()
async def code_zero_fails(dut):
    macro = await start(dut, FirstFailure(0))
    await wait_ready(dut)
    expect_status(dut, 0, fault=1)
    expect_sweep(macro, 0, 0)
    await check_user_port(dut, macro, 0)


@cocotb.test()
async def first_failure_at_code_one(dut):
    macro = await start(dut, FirstFailure(1))
    await wait_ready(dut)
    expect_status(dut, 0, clamp=1)
    expect_sweep(macro, 0, 1)
    await check_user_port(dut, macro, 0)


@cocotb.test()
async def no_code_fails(dut):
    macro = await start(dut, FirstFailure(NO_FAILURE))
    await wait_ready(dut)
    expect_status(dut, 7, clamp=1)
    expect_sweep(macro, 0, 7)
    await check_user_port(dut, macro, 7)


# broken read paths: both must end in FAULT at the all-1s read, before any zero read
async def broken_read(dut, read_path):
    macro = await start(dut, FirstFailure(5), read_path=read_path, q_start=0)
    await wait_ready(dut)
    expect_status(dut, 0, fault=1)
    assert macro.reads(stored=ALL_ONES), "no read of the all-1s row"
    zero_reads = [access.code for access in macro.reads(stored=0)]
    assert not zero_reads, f"FAULT came after zero reads at codes {zero_reads}"


@cocotb.test()
async def read_never_reaches_q(dut):
    await broken_read(dut, "never")


@cocotb.test()
async def stale_q(dut):
    await broken_read(dut, "stale")


# recalibration and requests
async def request_pulse(dut, cycles=2):
    await FallingEdge(dut.clk)
    dut.cal_req.value = 1
    await ClockCycles(dut.clk, cycles)
    await FallingEdge(dut.clk)
    dut.cal_req.value = 0


@cocotb.test()
async def recalibration_keeps_data(dut):
    first_failure = FirstFailure(5)
    macro = await start(dut, first_failure)
    await wait_ready(dut)
    expect_status(dut, 3)

    pattern = [(0x1111 * row) ^ (0xA5A5 if row % 2 else 0x5A5A) for row in range(ROWS)]
    for row, data in enumerate(pattern):
        await user_write(dut, row, data)

    # the supply has drifted: one more code now passes
    first_failure.code = 6
    writes_before = len(macro.writes())
    await request_pulse(dut)
    await wait_ready(dut, 0)
    await wait_ready(dut)
    expect_status(dut, 4)
    recalibration_writes = macro.writes()[writes_before:]
    assert recalibration_writes, "the request started no calibration"
    assert all(access.row == CAL_ROW for access in recalibration_writes), \
        "recalibration wrote a user row"

    for row, data in enumerate(pattern):
        word = await user_read(dut, row)
        assert word == data, f"row {row} read {word:#06x} after recalibration, held {data:#06x}"
        assert macro.accesses[-1].code == 4


@cocotb.test()
async def request_held_past_ready(dut):
    macro = await start(dut, FirstFailure(4))
    await wait_ready(dut)
    expect_status(dut, 2)

    # held high through a whole recalibration and beyond
    await FallingEdge(dut.clk)
    dut.cal_req.value = 1
    await wait_ready(dut, 0)
    await wait_ready(dut)
    expect_status(dut, 2)
    cal_reads = len(macro.reads())

    await ClockCycles(dut.clk, 4)
    address, data = 3, 0xC0DE
    await user_write(dut, address, data)
    word = await user_read(dut, address)
    assert int(dut.ready.value) == 1, "a request held high started a second calibration"
    assert len(macro.reads()) == cal_reads, "calibration reads after READY"
    assert macro.rows[address] == data, "the write after READY did not land"
    assert word == data, f"read {word:#06x} after the write of {data:#06x}"

    await FallingEdge(dut.clk)
    dut.cal_req.value = 0


@cocotb.test()
async def request_high_through_reset(dut):
    dut.cal_req.value = 1
    macro = await start(dut, FirstFailure(5))
    dut.cal_req.value = 1
    await wait_ready(dut)
    expect_status(dut, 3)
    await ClockCycles(dut.clk, 20)
    assert int(dut.ready.value) == 1, "a request high since reset started a calibration"
    assert len(macro.writes(CAL_ROW)) == 2, \
        f"{len(macro.writes(CAL_ROW))} calibration writes, expected one of 1s and one of 0s"
    dut.cal_req.value = 0
