# TULSE

TULSE is a 256-bit synchronous SRAM macro for SKY130: 16 words of 16 bits in
single-ended Schmitt-trigger 8T cells, with one read/write port. It holds the
sample buffer of a wearable ECG patch beside an always-on processor, so it is
built for low standby leakage, low energy per access and reads that stay
correct under supply ripple. Read timing comes from a replica bitline whose
strength is set by a 3-bit code, and a small logic block (tulse_cal)
calibrates that code at start-up against a row of deliberately weak cells.

This tree holds the whole circuit as transistors, the calibration logic in
SystemVerilog (run inside ngspice through d_cosim and Verilator) and the
drawn replica path, whose extracted netlist every whole-core bench
simulates. The error model, the calibration logic's cocotb bench, reset
test and OpenROAD flow, and the datasheet are not built yet (see
`signoff/pending`).

## Block diagram

```
        CLK RST_N CAL_REQ CEN WEN A[3:0] D[15:0]     Q[15:0] READY FAULT CLAMP
         |    |     |      |   |    |      |            ^       ^     ^     ^
     +---v----v-----v------v---v----v------v------------|-------|-----|-----|-+
     | tulse_cal (SystemVerilog): port mux, calibration FSM, code register    |
     +--+---------+-------+---------+----------+--------^---------------------+
        | A,CALSEL| CEN   | WEN     | D        | CODE   | Q
     +--v---------v-------v---------v----------v--------|---------------------+
     | tulse_core (transistors)                         |                     |
     |  tulse_ctrl: input registers, PRE_N, WLEN, RWL (from the read enable,  |
     |              ahead of WLEN), WE, dummy wordline, read end from SAE     |
     |  tulse_rowdec: 2 x (2:4) NAND predecode, 17 WL + 17 WWL drivers        |
     |  tulse_array: rows 0-15 tulse_cell, row 16 tulse_ccell (weak)          |
     |  tulse_col x16: precharge, write driver, skewed-inverter sense,        |
     |              sense register on SAE, Q driver, D register               |
     |  tulse_replica (drawn): RBL, N0 + 1/2/4 replica cells by CODE, MIM     |
     |              load, detector (the column's skewed inverter), SAE driver |
     +------------------------------------------------------------------------+
       VDD (periphery, replica)     VDDA (cells, precharge, WWL drivers)    VSS
```

A read raises RWL first. RWL is one inverter on the read enable, while the
wordline path adds two delay stages, WLEN, the predecoder and the row
driver, so RWL leads WL by about the replica's own gates, detector and SAE
driver (0.45 ns at tt, 0.7-0.9 ns at ss). The selected WL then rises and a
cell holding '0' discharges its bitline, while N(code) = 6 + code replica
cells discharge the replica bitline. When the replica bitline crosses the
detector's trip, SAE rises and every column captures its skewed inverter in
a register, so Q changes only at that edge. SAE falls with RWL, and PRE_N
falls after SAE. A write pulls the row's WWL low (footer and Schmitt
feedback cut), raises WL and drives the bitlines. It ends at the CLK falling
edge with WL first (watched on a dummy wordline), then WWL, then the drivers
and PRE_N.

## Calibration

After RST_N rises, or on a rising edge of CAL_REQ sampled on CLK, tulse_cal
writes 1s into the calibration row and reads them at code 0, then writes 0s
and reads them at codes 0, 1, ... until a read returns a 1 in any bit. The
code kept is two below that first failing code k. FAULT rises if the 1s do
not read back or code 0 fails, and CLAMP rises if k is 1 or no code fails.
CAL_REQ is ignored until it has been low again, and user rows are never
touched. The user port is passed straight through once READY rises.

| port | direction | meaning |
|---|---|---|
| clk, rst_n, cal_req | in | clock, asynchronous reset (low), calibration request |
| cen, wen, a[3:0], d[15:0] | in | user port |
| q[15:0] | in | macro output, sampled on the rising edge after a calibration read |
| mem_cen, mem_wen, mem_a[3:0], mem_d[15:0], mem_calsel, mem_code[2:0] | out | to the macro, launched on the falling edge |
| ready, fault, clamp | out | calibration status |

A calibration that stops at its first failing code takes 12 or 13 cycles
after reset at the five corners (cal bench), and 14 when no code fails.
The benches that calibrate wait 14 cycles before their first user edge.

| corner | first failing code | chosen code |
|---|---|---|
@CALTABLE@

## Files

| file | block |
|---|---|
| `cells/tulse_cell.sch`, `tulse_ccell.sch`, `tulse_rcell.sch` | bitcell, weak calibration cell, replica cell (hand-drawn xschem schematics) |
| `netlist/tulse_dff.spice`, `tulse_senseinv.spice` | register, skewed sense inverter |
| `netlist/tulse_col.spice`, `tulse_rowdec.spice`, `tulse_ctrl.spice`, `tulse_gates.spice` | column, row decoder, control and their gates |
| `netlist/tulse_replica.spice` | replica bitline and SAE (the schematic that LVS compares) |
| `layout/tulse_replica.tcl` | the replica path drawn in Magic from the kit's device generators |
| `netlist/tulse_array.spice` | array (written by `scripts/gen_array.py`) |
| `netlist/tulse_core.spice` | the core |
| `rtl/tulse_cal.sv` | calibration logic and port mux |
| `benches/*.sp` | ngspice benches; `benches/stim/` is written by `scripts/gen_stimulus.py` |
| `benches/cal/tulse_cal_cosim.v` | tulse_cal behind the vectors that d_cosim takes |

ngspice's Verilator shim sets input bits with a C int shift, so no input
vector may be wider than 32 bits. tulse_cal's 41 input bits therefore reach
it through two input vectors (control and data) and leave through one
output vector.

## Results

@RESULTS@

## Use

```
make sim                 # whole macro, tt 1.8 V 25 C, code 3
make sim CORNER=ss VDD=1.62 TEMP=-20 CODE=4
make cal CORNER=ss VDD=1.62 TEMP=-20   # start-up calibration alone, with every calibration read
make margins CORNER=sf   # read SNM and write '1' margin, 40 fixed-seed samples
make layout extract      # replica layout, DRC, LVS and extraction through signoff extract
make cross               # calibrate at one end of the range, read at the other (about 50 min)
make test                # own tests, then signoff run on every configuration
```

`make test` is the test command that CI runs. It needs the `signoff`
sign-off command installed on the machine, with ngspice 45 (and its
vlnggen), Verilator, xschem, Magic, netgen, KLayout and the SKY130 kit under
`$PDK_ROOT`. The Python packages go into `.venv`. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which `make test`
prints.
