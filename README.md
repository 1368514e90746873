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

A calibration that stops at its first failing code takes 11 or 12 clock
cycles after reset at the five corners, and 14 when no code fails, so the
benches that calibrate wait 14 cycles before their first user edge. The
table gives the first failing code and the chosen code at each corner from
the macro bench (CI run of a291ea8, transistors with the extracted
replica, 100 mV ripple running through the calibration).

| corner | first failing code | chosen code |
|---|---|---|
| tt | 5 | 3 |
| ss | 5 | 3 |
| ff | 5 | 3 |
| sf | 4 | 2 |
| fs | 5 | 3 |

## Files

| file | block |
|---|---|
| `cells/tulse_cell.sch`, `tulse_ccell.sch`, `tulse_rcell.sch` | bitcell, weak calibration cell, replica cell (hand-drawn xschem schematics) |
| `netlist/tulse_dff.spice`, `tulse_senseinv.spice` | register, skewed sense inverter |
| `netlist/tulse_col.spice`, `tulse_rowdec.spice`, `tulse_ctrl.spice`, `tulse_gates.spice` | column, row decoder, control and their gates |
| `netlist/tulse_replica.spice` | replica bitline and SAE (the schematic that LVS compares) |
| `layout/tulse_replica.tcl` | the replica path drawn in Magic from the kit's device generators |
| `netlist/tulse_array.spice` | array, the schematic that LVS compares (written by `scripts/gen_array.py`) |
| `layout/tulse_array.tcl` | the array drawn in Magic: tulse_cell and tulse_ccell from the kit's device generators, 16 x 17 |
| `netlist/tulse_core.spice` | the core |
| `rtl/tulse_cal.sv` | calibration logic and port mux |
| `benches/*.sp` | ngspice benches; `benches/stim/` is written by `scripts/gen_stimulus.py` |
| `benches/cal/tulse_cal_cosim.v` | tulse_cal behind the vectors that d_cosim takes |
| `benches/caltb/` | cocotb testbench and reset test of tulse_cal, with the behavioural macro |
| `flow/` | OpenROAD flow configuration, constraints, corner report and figures of tulse_cal |
| `model/` | error model: firing equation, draws, calibration rule, histograms, `python -m model` |
| `benches/errormodel.py`, `benches/model/*.sp` | the model bench (block decks, the model's draws and its transistor read) and the draws bench (the same without the read) |

ngspice's Verilator shim sets input bits with a C int shift, so no input
vector may be wider than 32 bits. tulse_cal's 41 input bits therefore reach
it through two input vectors (control and data) and leave through one
output vector.

## Results

Unless a line says otherwise, every figure below comes from the CI run of
commit a291ea8 (`.ci/run` on a clean clone, which runs `signoff run -j 6`
on each configuration on a machine of 8 cores and 24 GB): transistor
benches of the whole core with the extracted replica path (capacitance
only) and the kit's standard cells, cell benches on the schematic, the
model and draws benches, and the logic's bench and flow. Every whole-core
bench calibrates first and then reads at the code it chose, with the
100 mV ripple on VDD. Rows hold at all five corners unless the corner
column names fewer. The datasheet (`doc/datasheet.md`, written by `make
datasheet` from that run) gives every row per corner.

That CI run passed in 70 minutes: both configurations ended SIGNOFF PASS,
the spec step of `signoff/tulse.toml` passed all 20 items in 49 minutes
(275 CPU minutes) and its faults step caught the three planted faults that
CI runs in 17 minutes. The CI run of 614be06 just before it, the same
tree but for the order of two rows, took 86 minutes (spec step 64
minutes, 342 CPU minutes). Its macro runs took 26-31 minutes against
22-26, with the same decks, so most of the difference is the machine's
speed on the day and the rest the row order. Both are less
than the 95 minutes of the CI run of 38d5452, because the calibration-row
fault's entry now reruns the draws bench (block runs and the model's
draws) instead of the model bench with its whole-core read, and the
ripple window's two long runs now start before the draws runs. They are
inside the 120 minutes at which CI is cut, but 10 and 26 minutes over
the hour aimed at, and far over the 30 minute aim. The seven macro runs
of 22-31 minutes on six slots, which the memory of a whole-core run (up
to 3.75 GB) sets, hold the spec step at 49-64 minutes, and neither starting the
decks from `.ic` with `uic` nor ngspice's device bypass kept the figures
(design notes, "Levers tried for the CI time"). Every row at every corner
gave the same figure in both runs, and the figure of the CI run of
38d5452 to the four digits of the datasheet. The fault entry aimed at
bl_margin_model is a listed miss (`signoff/pending`) and runs only with
`make release`, which was not run.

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
| read_access | 6 ns | 3.79 ns (ss) | 1.53-3.79 ns | whole core |
| read_access_stretch | 4 ns | 3.79 ns (ss), met | 1.53-3.79 ns | whole core |
| bl_margin | 150 mV | 608 mV (sf) | 608-756 mV | whole core |
| read timing margin (printed, no row) | | 37 ps, 9.2 % of WL to SAE (sf) | 37-177 ps | model, 1000 dies with mismatch and ripple |
| pattern_errors_1v5 (stretch) | 0 bits | 0, met | ss and sf at 1.5 V, access 5.17 ns at ss | whole core |
| bl_margin_ripple_window (own row) | 150 mV | 617 mV (sf) | 617-627 mV, ss and sf | whole core |
| rsnm | 220 mV | 303 mV (sf) | 303-396 mV | cell schematic |
| rsnm_mc (3 sigma, 40 samples) | 150 mV | 218 mV (sf) | | cell schematic |
| wm1_mc (3 sigma, 40 samples) | 100 mV | 121 mV (ss) | | cell schematic |
| leakage (array) | 1 uA | 0.041 uA (ff, 85 C) | ff only; periphery 0.042 uA beside it | whole core |
| active_power | 0.5 mW | 0.268 mW (tt) | tt only | whole core |
| model_access | 10 % | 3.9 % (ss) | 1.9-3.9 % | model against the model bench's own transistor read |
| bl_margin_model | 150 mV | 620 mV (sf) | 620-779 mV | model, 1000 dies with mismatch and ripple |
| cal_clamp_model (own row) | 0 dies | 0 | 0 at all five | model, 1000 dies |
| cal_bench | 0 tests | 0 of 14 cases missed | no corner | logic bench, Icarus |
| cal_reset | 0 outputs | 0 unknown after reset | no corner | logic, Icarus |
| flow_violations | 0 | 0 (DRC plus antenna) | | routed logic |
| flow_setup_slack | 0 ns | 2.319 ns (slow) | 2.319-4.753 ns | routed logic, 5 % derate |
| flow_hold_slack | 0 ns | 0.113 ns (fast) | 0.113-0.565 ns | routed logic, 5 % derate |

The read access of the slowest read in each macro run splits as follows.

| corner | CLK to WL (ns) | WL to SAE (ns) | SAE to Q (ns) | access (ns) |
|---|---|---|---|---|
| tt, 1.8 V, 25 C | 1.25 | 0.52 | 0.36 | 2.13 |
| ss, 1.62 V, -20 C | 2.15 | 0.95 | 0.69 | 3.79 |

At tt a cycle of the power bench takes 5.37 pJ (0.268 mW at 50 MHz): 1.09 pJ
in the array (VDDA, measured), 0.58 pJ to recharge the replica bitline
(C_RBL of 353 fF from the extracted MIM and wiring, worked out by
`benches/energysplit.py`) and 3.69 pJ in the rest of the periphery. The
first cut's 0.6 pF replica load took about 2 pJ of 5.6 pJ.

### Standby leakage

The leak bench stops the clock after calibration and averages the supply
currents over two whole ripple periods (274 ns), with every cell at 0 and
then at 1. An ECG patch writes a sample every 2-4 ms, so the macro idles
almost all the time and its standby current sets its average power. The
table sets it against 500 writes a second at the power bench's 5.37 pJ a
cycle (tt, alternating read and write), which is 2.68 nW. The ff rows come
from the CI run of a291ea8, the tt rows from `make leak CORNER=tt TEMP=37`
(signoff sim of the leak bench on 214e700). Both are transistors with the
extracted replica.

| corner | data | array (nA) | periphery (nA) | macro (nA) | standby power (nW) | standby / 500 writes a second |
|---|---|---|---|---|---|---|
| ff, 1.98 V, 85 C | 0s | 41.3 | 41.6 | 82.9 | 164 | 61 |
| ff, 1.98 V, 85 C | 1s | 20.9 | 41.6 | 62.5 | 124 | 46 |
| tt, 1.8 V, 37 C | 0s | 4.6 | 3.8 | 8.5 | 15.2 | 5.7 |
| tt, 1.8 V, 37 C | 1s | 5.5 | 8.6 | 14.1 | 25.3 | 9.4 |

Even at body temperature the macro's leakage costs six to ten times the
energy of its writes. The retention mode planned after the drawn array
starts from these figures. At tt the window holds only 1.0-2.4 fC of
charge, and 0.5 fC of it is 1.8 nA, so the tt figures are coarse. The
difference between the two periphery figures at tt (3.8 and 8.6 nA), whose
stored data does not reach the periphery, was not looked into.

### Calibration logic

The testbench runs 14 cases around a behavioural macro
whose calibration row fails from a given first failing code on, and the
planted fault of one code of back-off makes 9 of them miss (CI run of
a291ea8). The routed
block, timed at ss -40 C 1.60 V and ff -40 C 1.95 V with a 5 % derate at
50 MHz, has the following size.

| figure | value |
|---|---|
| standard cells (96 of them tap cells, no fill) | 321 |
| standard-cell area | 2429 um² |
| die | 86 x 86 um (7403 um²) |

The design notes list the cases and the failures met on the way.

### Replica path as drawn

The replica path (`layout/tulse_replica.tcl`, `doc/replica_layout.png`)
takes 1343 um² (signoff's area figure) and passes DRC and netgen LVS
(`signoff run signoff/replica.toml` in the CI run of a291ea8, SIGNOFF PASS, with the
planted fault of two swapped code wires failing LVS). On its
capacitance-only extraction every code fires SAE sooner than the one
before it at the five corners. The least step is 3.47 % (tt), 3.38 % (ss),
2.99 % (ff), 2.47 % (sf) and 3.89 % (fs) against the project's 2 %.

### Cross runs and crossings (outside CI)

`make cross` keeps the process corner fixed, calibrates at 1.98 V and 85 C
or at 1.62 V and -20 C, and reads with that code at the other end (cal and
sim benches, run on 509ac3d, extracted replica). Each case is held to zero
errors and 150 mV of bitline margin, and all ten pass.

| process | calibrated hot, read cold: code, errors, margin | calibrated cold, read hot: code, errors, margin | result |
|---|---|---|---|
| tt | 3, 0, 625 mV | 2, 0, 844 mV | pass |
| ss | 4, 0, 617 mV | 3, 0, 820 mV | pass |
| ff | 3, 0, 640 mV | 4, 0, 669 mV | pass |
| sf | 3, 0, 585 mV | 2, 0, 835 mV | pass |
| fs | 3, 0, 669 mV | 3, 0, 762 mV | pass |

A first `make cross` on 2d6436b, with the sim and cal benches at the
default truncation tolerance, failed two cases (ff calibrated cold and read
hot lost 8 bits, sf calibrated hot and read cold lost 26) with their
bitlines far below the trip at SAE. The solver stepped over the sense
register's capture, and the benches now run at trtol=1. The design notes
give the diagnosis.

At the crossings of the ranges (ss at 1.98 V and -20 C, ff at 1.62 V and
85 C) every block's shortest bench works and meets its rows: calibration
chooses code 4 and 3 with neither FAULT nor CLAMP and the sim bench reads
with 0 errors (access 2.21 and 2.42 ns, margin 660 and 609 mV, extracted
replica), the replica's least code step is 3.33 and 3.14 %, and rsnm_mc
and wm1_mc are at least 213 and 496 mV (schematic). The design notes hold
the full table.

### Error model

The model (`model/`, bench `model`) works the read's firing equation over
1000 dies at each corner, with every cell's, detector's and sense
inverter's mismatch and one ripple edge drawn across each read, on
parameters from block runs that the bench makes at that corner. Its
access is CLK to WL and SAE to Q from block runs plus its own WL to SAE,
against one 90 ns whole-core read at the code that most dies chose. The
draws bench is the same script without that read (`benches/errormodel.py
--no-read`), and the project's row cal_clamp_model is judged on it. The
figures below come from the model except the transistor column (CI run
of a291ea8).

The bitline margin does not say how close a read is to failing, because
a read fails on the sense register's capture time while its bitline may
already be hundreds of millivolts below the trip. The timing margin is
how much earlier SAE could fire before the weakest normal cell of the
draws fails, sense register capture included: the least, over every die
and row 0-15 at the die's chosen code, of SAE's time less the time the
bitline crosses its column's trip less the register's capture time. Its
share is of WL to SAE in the read that holds it.

| corner | chosen code (most dies) | bit-error rate | least margin (mV) | timing margin (ps, % of WL to SAE) | access, model / transistors (ns) |
|---|---|---|---|---|---|
| tt | 3 | 0 | 720 | 92, 23.0 | 1.99 / 2.04 |
| ss | 4 | 0 | 689 | 112, 18.5 | 3.33 / 3.46 |
| ff | 3 | 0 | 779 | 66, 23.7 | 1.45 / 1.49 |
| sf | 3 | 0 | 620 | 37, 9.2 | 2.79 / 2.85 |
| fs | 2 | 0 | 735 | 177, 28.7 | 2.65 / 2.75 |

At sf the weakest read of the 1000 dies captures its 0 with 37 ps to
spare while its bitline margin is 620 mV, so the timing margin, not the
bitline margin, is the figure to watch.

The model's first failing code is the macro bench's at tt and ff and one
code off at ss, sf and fs. With the planted fault that builds the
calibration row of normal cells, every die ends its calibration at code 7
with CLAMP (clamp_dies of 999-1000 at the five corners in the CI run of
a291ea8, draws bench), which the project's row cal_clamp_model catches.
The specification's margin row does not catch it, because the failing
reads fail on the sense register's capture time while their bitline is
still 317-530 mV below the trip at SAE. The timing margin does go negative
under the fault (-14 ps at tt, draws bench on a patched copy, design
notes). That fault entry stays in `signoff/pending` as a listed miss, and
runs only with `--release`. `make model` runs the bench and then the
model again with other ripple or draw counts, and the datasheet plots its
bit-error rate against ripple.

`signoff/pending` lists what is still open: the planted calibration-row
fault on the margin row. The CI time of 70-86 minutes is written down
above and in the design notes. On a machine of the same kind 1.5 times
slower it would come to 105-129 minutes, at or over the 120 minute cut.

## Use

A fresh clone is set up once with `make setup` (netlists from the xschem
cells, stimuli, the Python venv, the drawn layouts and the Verilator
model of tulse_cal). The targets below then run at one corner each. A bad
argument (an unknown corner, a code outside 0..7, a supply outside 1.2 to
1.98 V, a temperature outside -40 to 125 C, a draw count that is not a
positive whole number) stops with a message before any simulation. The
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
