"""Reset test of tulse_cal: every output known after reset, with the user port and q left floating."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

OUTPUTS = ["mem_cen", "mem_wen", "mem_a", "mem_calsel", "mem_d", "mem_code", "ready", "fault", "clamp"]
PERIOD_NS = 20


def unknown_outputs(dut):
    return {name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}


@cocotb.test()
async def outputs_known_after_reset(dut):
    unknown = set()

    # asynchronous reset with the clock still stopped
    dut.cal_req.value = 0
    dut.clk.value = 0
    dut.rst_n.value = 1
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    unknown |= unknown_outputs(dut)

    # clocked while held in reset
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    for _ in range(3):
        await FallingEdge(dut.clk)
        unknown |= unknown_outputs(dut)

    # released, until the calibration has started
    dut.rst_n.value = 1
    for _ in range(4):
        await FallingEdge(dut.clk)
        unknown |= unknown_outputs(dut)

    record = os.environ.get("CALTB_RESET_RECORD")
    if record:
        with open(record, "w") as handle:
            json.dump({"unknown": sorted(unknown), "outputs": OUTPUTS}, handle)
    assert not unknown, f"unknown after reset: {sorted(unknown)}"
