# TULSE

TULSE is a 256-bit synchronous SRAM macro for SKY130: 16 words of 16 bits in
single-ended Schmitt-trigger 8T cells, with one read/write port. It holds the
sample buffer of a wearable ECG patch beside an always-on processor, so it is
built for low standby leakage, low energy per access and reads that stay
correct under supply ripple. Read timing comes from a replica bitline whose
strength is set by a 3-bit code, and a small logic block (tulse_cal)
calibrates that code at start-up against a row of deliberately weak cells.

This tree holds the whole circuit as transistors, the calibration logic in
SystemVerilog (run inside ngspice through d_cosim and Verilator), and the
drawn array and replica path, whose extracted netlists every whole-core
bench simulates. An error model in Python works the read's firing equation over
many dies, with mismatch, ripple and the calibration, on parameters from
block runs at the same corner. The calibration logic also has a cocotb
testbench and a reset test on Icarus, and goes through the stock OpenROAD
flow on sky130_fd_sc_hd. What is still open stands in
`signoff/pending`.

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
     |  tulse_array (drawn): rows 0-15 tulse_cell, row 16 tulse_ccell (weak)  |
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

A calibration that stops at its first failing code takes 10 to 12 clock
cycles after reset in the benches, and 14 when no code fails, so the
benches that calibrate wait 14 cycles before their first user edge. The
table gives the first failing code and the chosen code at each corner from
the macro bench (CI run of 1187266, transistors with the drawn array and
replica extracted, 100 mV ripple running through the calibration).

| corner | first failing code | chosen code |
|---|---|---|
| tt | 4 | 2 |
| ss | 5 | 3 |
| ff | 4 | 2 |
| sf | 4 | 2 |
| fs | 5 | 3 |

At fs the first failing code was 4 in the CI run of 30cd307, before the
sense register of its own (design notes, "Read access at ss against the
stretch row").

## Files

| file | block |
|---|---|
| `cells/tulse_cell.sch`, `tulse_ccell.sch`, `tulse_rcell.sch` | bitcell, weak calibration cell, replica cell (hand-drawn xschem schematics) |
| `netlist/tulse_dff.spice`, `tulse_sreg.spice`, `tulse_senseinv.spice` | register, sense register, skewed sense inverter |
| `netlist/tulse_col.spice`, `tulse_rowdec.spice`, `tulse_ctrl.spice`, `tulse_gates.spice` | column, row decoder, control and their gates |
| `netlist/tulse_replica.spice` | replica bitline and SAE (the schematic that LVS compares) |
| `layout/tulse_replica.tcl` | the replica path drawn in Magic from the kit's device generators |
| `netlist/tulse_array.spice` | array, the schematic that LVS compares (written by `scripts/gen_array.py`) |
| `layout/tulse_array.tcl` | the array drawn in Magic: tulse_cell and tulse_ccell from the kit's device generators, 16 x 17 |
| `layout/draw.tcl` | set-up and drawing helpers that both layout scripts share |
| `scripts/lump_coupling.py` | the array's extraction with its coupling capacitors lumped to ground, for the whole-core benches (`make lumped`) |
| `netlist/tulse_core.spice` | the core |
| `rtl/tulse_cal.sv` | calibration logic and port mux |
| `benches/*.sp` | ngspice benches; `benches/stim/` is written by `scripts/gen_stimulus.py` |
| `benches/cal/tulse_cal_cosim.v` | tulse_cal behind the vectors that d_cosim takes |
| `benches/caltb/` | cocotb testbench and reset test of tulse_cal, with the behavioural macro |
| `flow/` | OpenROAD flow configuration, constraints, corner report and figures of tulse_cal |
| `model/` | error model: firing equation, draws, calibration rule, histograms, `python -m model` |
| `benches/errormodel.py`, `benches/model/*.sp` | the model bench (block decks, the model's draws and its transistor read) and the draws bench (the same without the read) |
| `dies/dies.toml`, `scripts/dies.py` | whole-core dies with mismatch through the macro bench, beside the model's codes (`make dies`, outside CI); `doc/dies/*.json` holds what it recorded |

ngspice's Verilator shim sets input bits with a C int shift, so no input
vector may be wider than 32 bits. tulse_cal's 41 input bits therefore reach
it through two input vectors (control and data) and leave through one
output vector.

## Results

Unless a line says otherwise, every figure below comes from the CI run of
commit 4f1fc70 (`.ci/run` on a clean clone, which runs `signoff run -j 6`
on each configuration on a machine of 8 cores and 24 GB): transistor
benches of the whole core with the drawn array and replica path extracted
(capacitance only, the array's coupling capacitors lumped to ground) and
the kit's standard cells, cell benches on the schematic, the model and
draws benches, and the logic's bench and flow. Every whole-core bench
calibrates first and then reads at the code it chose, with the 100 mV
ripple on VDD. Rows hold at all five corners unless the corner column
names fewer. The datasheet (`doc/datasheet.md`, written by `make
datasheet` from that run) gives every row per corner.

That CI run passed in 101 minutes (485 CPU minutes of user and system
time): the three configurations ended SIGNOFF PASS, the spec step of
`signoff/tulse.toml` passed all 20 items in 64 minutes and its faults
step caught the three planted faults that CI runs in 31 minutes. That is
19 minutes under the 120 minutes at which CI is cut, and over three times
the 30 minute aim. The faults step reruns the draws bench at the five
corners one after another on one slot (330-430 s each), and the capture
runs that the model's block runs now include add about 70 CPU seconds to
every draws and model run. The fault entry aimed at bl_margin_model is a
listed miss (`signoff/pending`) and runs only with `make release`, which
was not run. The CI-time history is in the design notes.

The sim and cal benches run at `.options trtol=1`, because at ngspice's
default truncation tolerance the sim bench lost bits in two of the cross
runs below. The other whole-core benches keep the default tolerance. The
macro decks at sf and ss, rerun at trtol=1, gave the same figures within
0.02 ns and 1 mV, and the leak, power and ripple-window benches were not
rerun at trtol=1.

| row | limit | worst (corner) | range over its corners | source |
|---|---|---|---|---|
| func_typ_errors | 0 bits | 0 (tt) | tt only, fixed code 3 | whole core |
| pattern_errors | 0 bits | 0 | 0 at all five | whole core |
| cal_startup (FAULT) | 0 | 0 | 0 at all five | whole core with tulse_cal |
| cal_clamp (own row) | 0 | 0 | 0 at all five | whole core with tulse_cal |
| read_access | 6 ns | 3.85 ns (ss) | 1.62-3.85 ns | whole core |
| read_access_stretch | 4 ns | 3.85 ns (ss), met | 1.62-3.85 ns | whole core |
| bl_margin | 150 mV | 602 mV (sf) | 602-800 mV | whole core |
| read timing margin (printed, no row) | | -3.6 ps, -0.6 % of WL to SAE (sf), missed | -3.6 to 150 ps | model, 1000 dies with mismatch and ripple |
| pattern_errors_1v5 (stretch) | 0 bits | 0, met | ss and sf at 1.5 V, access 5.41 ns at ss | whole core |
| bl_margin_ripple_window (own row) | 150 mV | 614 mV (sf) | 614-663 mV, ss and sf | whole core |
| rsnm | 220 mV | 303 mV (sf) | 303-396 mV | cell schematic |
| rsnm_mc (3 sigma, 40 samples) | 150 mV | 218 mV (sf) | | cell schematic |
| wm1_mc (3 sigma, 40 samples) | 100 mV | 121 mV (ss) | | cell schematic |
| leakage (array) | 1 uA | 0.040 uA (ff, 85 C) | ff only; periphery 0.042 uA beside it | whole core |
| active_power | 0.5 mW | 0.300 mW (tt) | tt only | whole core |
| model_access | 10 % | 3.8 % (ss) | 1.6-3.8 % | model against the model bench's own transistor read |
| bl_margin_model | 150 mV | 511 mV (sf) | 511-736 mV | model, 1000 dies with mismatch and ripple |
| cal_clamp_model (own row) | 0 dies | 0 | 0 at all five | model, 1000 dies |
| cal_bench | 0 tests | 0 of 14 cases missed | no corner | logic bench, Icarus |
| cal_reset | 0 outputs | 0 unknown after reset | no corner | logic, Icarus |
| flow_violations | 0 | 0 (DRC plus antenna) | | routed logic |
| flow_setup_slack | 0 ns | 2.319 ns (slow) | 2.319-4.753 ns | routed logic, 5 % derate |
| flow_hold_slack | 0 ns | 0.113 ns (fast) | 0.113-0.565 ns | routed logic, 5 % derate |

The read access of the slowest read in each macro run splits as follows.

| corner | CLK to WL (ns) | WL to SAE (ns) | SAE to Q (ns) | access (ns) |
|---|---|---|---|---|
| tt, 1.8 V, 25 C | 1.28 | 0.70 | 0.28 | 2.26 |
| ss, 1.62 V, -20 C | 2.20 | 1.15 | 0.50 | 3.85 |

WL to SAE grew by 0.18 ns at tt and 0.20 ns at ss against the CI run of
a291ea8 (estimated bitline wire, 0.52 and 0.95 ns), because the drawn
bitline is slower and the calibration keeps SAE two codes after the
calibration row's read (design notes, "Array as drawn"). That put the
access at ss at 4.03 ns in the CI run of 30cd307, over the 4 ns stretch
row. The sense register of its own, with a faster slave, took SAE to Q
from 0.69 to 0.50 ns at ss and from 0.36 to 0.28 ns at tt (design notes,
"Read access at ss against the stretch row").

At tt a cycle of the power bench takes 6.01 pJ (0.300 mW at 50 MHz): 1.47 pJ
in the array (VDDA, measured), 0.74 pJ to recharge the replica bitline
(C_RBL of 464 fF from the extracted 14 x 14 um MIM and wiring, worked out
by `benches/energysplit.py`) and 3.79 pJ in the rest of the periphery.
The sense register of its own added about 0.1 pJ to the periphery (3.70
pJ in the CI run of 30cd307). With the estimated bitline wire and the
12 x 12 um MIM it was 5.37 pJ (1.09, 0.58 and 3.69 pJ, CI run of
a291ea8). The first cut's 0.6 pF
replica load took about 2 pJ of 5.6 pJ.

### Standby leakage

The leak bench stops the clock after calibration and averages the supply
currents over two whole ripple periods (274 ns), with every cell at 0 and
then at 1. An ECG patch writes a sample every 2-4 ms, so the macro idles
almost all the time and its standby current sets its average power. The
table sets it against 500 writes a second at the power bench's 6.01 pJ a
cycle (tt, alternating read and write), which is 3.00 nW. The ff rows come
from the CI run of 1187266 (drawn array and replica extracted). The tt
rows come from `make leak CORNER=tt TEMP=37` (signoff sim of the leak
bench on 214e700), with the estimated-wire array and the 12 x 12 um MIM.
The same run on 1187266, with the drawn array, gave an array figure of
-4.4 nA with 0s and 3.2 nA with 1s (periphery 2.9 and 6.9 nA), so the
bench does not resolve the array's leakage at tt (design notes, "Whole
core"), and no tt figure of the drawn array is given.

| corner | data | array (nA) | periphery (nA) | macro (nA) | standby power (nW) | standby / 500 writes a second |
|---|---|---|---|---|---|---|
| ff, 1.98 V, 85 C | 0s | 40.3 | 42.3 | 82.6 | 164 | 54 |
| ff, 1.98 V, 85 C | 1s | 20.0 | 42.3 | 62.3 | 123 | 41 |
| tt, 1.8 V, 37 C | 0s | 4.6 | 3.8 | 8.5 | 15.2 | 5.1 |
| tt, 1.8 V, 37 C | 1s | 5.5 | 8.6 | 14.1 | 25.3 | 8.4 |

Even at body temperature the macro's leakage costs five to nine times the
energy of its writes. The retention mode planned after the drawn array
starts from these figures. At tt the window holds only 1.0-2.4 fC of
charge, and 0.5 fC of it is 1.8 nA, so the tt figures are coarse. With
the drawn array the ff figures with 1s fell from 20.9 to 11.4 nA (array)
and from 41.6 to 37.3 nA (periphery) in the CI run of 30cd307, and with
the sense register of its own they are back at 20.0 and 42.3 nA, while
those with 0s moved by 1 nA at most. None of these moves, nor the
difference between the two periphery figures at tt, whose stored data
does not reach the periphery, was looked into.

### Calibration logic

The testbench runs 14 cases around a behavioural macro
whose calibration row fails from a given first failing code on, and the
planted fault of one code of back-off makes 9 of them miss (CI run of
1187266). The routed
block, timed at ss -40 C 1.60 V and ff -40 C 1.95 V with a 5 % derate at
50 MHz, has the following size.

| figure | value |
|---|---|
| standard cells (96 of them tap cells, no fill) | 321 |
| standard-cell area | 2429 um² |
| die | 86 x 86 um (7403 um²) |

The design notes list the cases and the failures met on the way.

### Array as drawn

The array (`layout/tulse_array.tcl`, `doc/array_layout.png`) is drawn from
the kit's device generators with the replica cells' generator calls and
orientation. tulse_cell and tulse_ccell are each drawn once on a pitch of
3.6 x 6.2 um (22.3 um², the script's pitch, not a signoff figure) and
placed 16 columns by 17 rows, mirrored in row pairs so that neighbouring
rows share their VSS and VDDA rails. BL runs down each column on metal2,
WL and WWL cross each row on metal3, and row 16 is the row farthest from
the columns. The figures below come from `signoff run signoff/array.toml`
in the CI run of 1187266 (SIGNOFF PASS, with the planted fault of two
exchanged wordlines failing LVS) and from the extraction, capacitance
only.

| figure | value |
|---|---|
| array area (signoff) | 6353.4 um² |
| area per user bit (area / 256) | 24.8 um² |
| DRC (Magic and the kit's KLayout deck), LVS (netgen) | pass |
| wiring of the whole array | 2150 fF |
| wiring of one bitline (BL0), every capacitor touching it | 23.6 fF, against the 10 fF estimated before |
| wiring of one wordline (WL0) | 16.7 fF, against 10 fF |
| C_BL, wire and junctions (model's block run at tt) | 44.7 fF, against about 31 fF on the estimate |

The array configuration has one row of its own: the far cell's read of
'0' (row 16, column 0) into the drawn bitline precharged to the supply,
with the column's other 16 cells holding '1', from WL16 at half the supply
to the bitline 150 mV below the sense trip. Its limit at each corner is
WL to SAE at the calibrated code in the read-access budget of the CI run
of a291ea8 (estimated wire, 12 x 12 um MIM), which is tighter than the
budget of the drawn design below. The bench also prints the far user
cell's read (row 15) without a row.

| corner | far read, row 16 (ns) | limit (ns) | far user cell, row 15 (ns) |
|---|---|---|---|
| tt | 0.415 | 0.521 | 0.295 |
| ss | 0.662 | 0.952 | 0.463 |
| ff | 0.279 | 0.343 | 0.203 |
| sf | 0.463 | 0.718 | 0.348 |
| fs | 0.616 | 0.729 | 0.417 |

The drawn bitline carries 2.4 times the wire that the replica's load was
sized on, so the replica's MIM was resized from 12 x 12 to 14 x 14 um.
The first failing code of the calibration per corner was 5, 5, 5, 4, 5 (tt,
ss, ff, sf, fs) with the estimated wire, 3, 3, 2, 2, 2 with the drawn
array and the old MIM, and is 4, 5, 4, 4, 4 with the new one (cal bench,
scratch runs, design notes "Array as drawn"). The whole-core benches
simulate the array's extraction with its coupling capacitors lumped to
ground (`scripts/lump_coupling.py`), because the coupled extraction made
their transient 31 % longer; the array's own configuration keeps the
coupled one.

### Replica path as drawn

The replica path (`layout/tulse_replica.tcl`, `doc/replica_layout.png`)
takes 1378.4 um² with its 14 x 14 um MIM (signoff's area figure) and passes
DRC and netgen LVS (`signoff run signoff/replica.toml` in the CI run of
1187266, SIGNOFF PASS, with the planted fault of two swapped code wires
failing LVS). On its capacitance-only extraction every code fires SAE
sooner than the one before it at the five corners. The least step is
3.92 % (tt), 3.88 % (ss), 3.42 % (ff), 2.99 % (sf) and 4.29 % (fs) against
the project's 2 %.

### Cross runs and crossings (outside CI)

`make cross` keeps the process corner fixed, calibrates at 1.98 V and 85 C
or at 1.62 V and -20 C, and reads with that code at the other end (cal and
sim benches, whole core with the drawn array and replica extracted, run on
db045d4 with five jobs, 79 minutes of wall time). Each case is held to
zero errors and 150 mV of bitline margin, and all ten pass.

| process | calibrated hot, read cold: code, errors, margin | calibrated cold, read hot: code, errors, margin | result |
|---|---|---|---|
| tt | 2, 0, 657 mV | 2, 0, 821 mV | pass |
| ss | 3, 0, 652 mV | 3, 0, 804 mV | pass |
| ff | 2, 0, 663 mV | 3, 0, 681 mV | pass |
| sf | 2, 0, 604 mV | 2, 0, 805 mV | pass |
| fs | 2, 0, 717 mV | 2, 0, 845 mV | pass |

With the estimated bitline wire and the 12 x 12 um MIM (run on 509ac3d)
the codes were one higher in six of the ten cases and the same in the
rest, and the least margin was 585 mV (sf, calibrated hot and read cold).

A first `make cross` on 2d6436b, with the sim and cal benches at the
default truncation tolerance, failed two cases (ff calibrated cold and read
hot lost 8 bits, sf calibrated hot and read cold lost 26) with their
bitlines far below the trip at SAE. The solver stepped over the sense
register's capture, and the benches now run at trtol=1. The design notes
give the diagnosis.

At the crossings of the ranges (ss at 1.98 V and -20 C, ff at 1.62 V and
85 C) every block's shortest bench works and meets its rows. With both
drawn blocks extracted (cal and sim benches on 1187266) calibration
chooses code 3 and 2 with neither FAULT nor CLAMP, and the sim bench reads
with 0 errors at that code (access 2.17 and 2.39 ns, margin 777 and
674 mV). The replica's least code step is 3.33 and 3.14 % and rsnm_mc and
wm1_mc are at least 213 and 496 mV (schematic), from runs on 2d6436b
that predate the drawn array. The design notes hold the full table.

### Error model

The model (`model/`, bench `model`) works the read's firing equation over
1000 dies at each corner, with every cell's, detector's and sense
inverter's mismatch, each column's sense-register capture time and one
ripple edge drawn across each read, on parameters from block runs that
the bench makes at that corner. The block
runs read the drawn array's wiring from its extraction, drive each
wordline through the decoder's own last stage under the array's load, and
give the bit cells the devices of the drawn array (without the
schematic's nrd and nrs). Its access is CLK to WL and SAE to Q from block
runs plus its own WL to SAE, against one 90 ns whole-core read at the
code that most dies chose. The draws bench is the same script without
that read (`benches/errormodel.py --no-read`), and the project's row
cal_clamp_model is judged on it. The figures below come from the model
except the transistor column (CI run of 4f1fc70).

The bitline margin does not say how close a read is to failing, because
a read fails on the sense register's capture time while its bitline may
already be hundreds of millivolts below the trip. The timing margin is
how much earlier SAE could fire before the weakest normal cell of the
draws fails, sense register capture included: the least, over every die
and row 0-15 at the die's chosen code, of SAE's time less the time the
bitline crosses its column's trip less the register's capture time. Its
share is of WL to SAE in the read that holds it. The access over dies is
each die's CLK to Q at its own chosen code, with its own replica cells and
detector, at the ripple's low level.

| corner | chosen code (most dies) | bit-error rate | least margin (mV) | timing margin (ps, % of WL to SAE) | access, model / transistors (ns) | access over dies, least / median / greatest (ns) |
|---|---|---|---|---|---|---|
| tt | 2 | 0 | 723 | 143, 23.1 | 2.19 / 2.25 | 2.17 / 2.19 / 2.29 |
| ss | 2 | 0 | 671 | 150, 16.4 | 3.83 / 3.97 | 3.66 / 3.83 / 3.97 |
| ff | 1 | 0 | 736 | 82, 20.1 | 1.63 / 1.67 | 1.57 / 1.63 / 1.64 |
| sf | 1 | 7.8e-6 | 511 | -3.6, -0.6 | 3.15 / 3.20 | 2.95 / 3.14 / 3.28 |
| fs | 1 | 0 | 595 | 112, 14.6 | 2.96 / 3.05 | 2.71 / 2.94 / 3.15 |

The model was mended against transistor dies (next section) in three
recorded steps. Its block runs read the calibration row as the core
does, and a capture run of 40 sense paths with their own mismatch gives
the spread of the sense registers' capture time (sigma 6-16 ps over the
corners), which the model draws for each column. At sf the weakest read
of the 1000 dies now misses its capture by 3.6 ps, and one die reads two
bits wrong, while its bitline margin is 511 mV. So the timing margin, not
the bitline margin, is the figure to watch. No transistor run has shown
an error: the nominal die and the six sf dies below read without one.
The miss stands in `signoff/pending` (model_timing_margin_sf) until the
code step and the sense register's capture are reworked.

With the planted fault that builds the calibration row of normal cells
(in the schematic and in the drawn array alike), dies end their
calibration with CLAMP, which the project's row cal_clamp_model catches
(clamp_dies of 4 at tt, 966 at ss and 115 at fs, and 0 at ff and sf, in the CI run of 4f1fc70, draws bench). The specification's margin row does not catch it, because
the failing reads fail on the sense register's capture time while their
bitline is still 174-380 mV below the trip at SAE. The timing margin does go negative under the fault (-31 to -205 ps in the same runs). That fault entry stays in
`signoff/pending` as a listed miss, and runs only with `--release`.
`make model` runs the bench and then the model again with other ripple or
draw counts, and the datasheet plots its bit-error rate against ripple.

### Transistor dies (outside CI)

`make dies CORNER=C N=n` runs the draws bench and then n whole-core dies
with mismatch in every transistor through the macro bench (seeds 1 to n,
both drawn blocks extracted), and prints each die's calibration and reads
beside the share of the model's draws that chose the same codes. Every die
shares the bench's ripple, so the share is given with each draw at its own
ripple phase and with all draws at the dies' phase. The runs below were
made on bf1381c, six whole-core runs at a time on 8 cores (transistors,
except the last column, which is the model of the draws bench in the CI
run of 4f1fc70, judged against the recorded dies by `scripts/dies.py
--record`).

| corner | dies | chosen codes | first failing codes | access (ns) | least margin (mV) | errors | model's draws at the dies' codes, own / dies' phase |
|---|---|---|---|---|---|---|---|
| ss | 6 | 2 2 2 2 2 2 | 4 4 4 4 4 4 | 3.990-4.082 | 640.7 | 0 | code 2: 97.9 / 99.6 % |
| sf | 6 | 0 1 1 1 1 1 | 2 3 3 3 3 3 | 3.272-3.373 | 591.4 | 0 | code 0: 0.3 / 0.0 %, code 1: 68.6 / 83.5 % |
| tt | 4 | 2 2 2 2 | 4 4 4 4 | 2.253-2.309 | 688.9 | 0 | code 2: 85.6 / 84.3 % |

The ss dies ran on 064156e (the circuits of 1187266), the third of them
again alone after the kernel's OOM killer had ended it. The tt dies ran
on 927433a.

Mismatch takes the dies below the nominal die's code at ss and sf (3 and 2), while at tt they keep it (2),
and so the dies read later than the nominal die. At ss every die read at
code 2 in 3.99-4.08 ns, so five of the six miss the 4 ns of the read-access
stretch row, which the nominal die meets with 3.85 ns. Every die read its
checkerboard and inverse without an error and with at least 591 mV of
bitline margin. The model gives the dies' main code most of its draws
at every corner, but at sf it gives code 0, which one die chose, 3 draws
of 1000 at their own phase and none at the dies' phase. Its dies still
spread less than the transistors' there, after three recorded attempts
(`signoff/pending`, model_code_spread; design notes, "Calibration against
transistor dies").

`signoff/pending` lists what is still open: the planted calibration-row
fault on the margin row, the model's narrower spread of codes at sf, and
the model's timing margin at sf.

## Use

A fresh clone is set up once with `make setup` (netlists from the xschem
cells, stimuli, the Python venv, the drawn layouts and the Verilator
model of tulse_cal). The targets below then run at one corner each. A bad
argument (an unknown corner, a code outside 0..7, a supply outside 1.2 to
1.98 V, a temperature outside -40 to 125 C, a draw or die count that is
not a positive whole number) stops with a message before any simulation. The
supply's top is the specification's 1.98 V, the 1.8 V devices' nominal
plus 10 %.

```
make setup               # once, on a fresh clone
make sim                 # whole macro, tt 1.8 V 25 C, code 3
make sim CORNER=ss VDD=1.62 TEMP=-20 CODE=4
make cal CORNER=ss VDD=1.62 TEMP=-20   # start-up calibration alone, with every calibration read
make leak CORNER=tt TEMP=37   # standby leakage after calibration, array and periphery apart
make margins CORNER=sf   # read SNM and write '1' margin, 40 fixed-seed samples
make layout extract      # array and replica layouts, DRC, LVS and extraction through signoff extract
make cross               # calibrate at one end of the range, read at the other (about 40 min)
make caltb               # cocotb testbench and reset test of tulse_cal on Icarus
make flow                # tulse_cal through the stock OpenROAD flow (about 80 s, work folder build/flow)
make datasheet           # doc/datasheet.md from the signoff runs of make test (RUN=COMMIT names a run made otherwise)
make release             # signoff run --release: the release bars, and the fault entries too long for CI
make model CORNER=ss ARGS='--ripple 0.1 --draws 1000'   # model bench, then the model on its parameters
make dies CORNER=sf N=6  # draws bench, then six whole-core dies with mismatch (about an hour on 8 cores)
make test                # own tests, then signoff run on every configuration
```

`make test` is the test command that CI runs. It gives `signoff run` one
job for each core and for each 3.8 GB of memory, whichever is fewer (six
on a machine of 8 cores and 24 GB, two on one of 2 cores), because a
whole-core ngspice run holds up to 3.75 GB. It needs the `signoff`
sign-off command installed on the machine, with ngspice 45 (and its
vlnggen), Verilator, Icarus Verilog 13, xschem, Magic, netgen, KLayout, the
OpenROAD flow scripts under `$FLOW_HOME` and the SKY130 kit under
`$PDK_ROOT`. The Python packages go into `.venv`. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which `make test`
prints.
