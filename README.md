# TULSE

TULSE is a 256-bit synchronous SRAM macro for SKY130: 16 words of 16 bits in
single-ended Schmitt-trigger 8T cells, with one read/write port. It holds the
sample buffer of a wearable ECG patch beside an always-on processor, so it is
built for low standby leakage, low energy per access and reads that stay
correct under supply ripple. Read timing comes from a replica bitline whose
strength is set by a 3-bit code, and a small logic block (tulse_cal) calibrates
that code at start-up against a row of deliberately weak cells.

The tree holds the whole circuit as transistors, the calibration logic in
SystemVerilog (run inside ngspice through d_cosim and Verilator), and the drawn
array and replica path, whose extracted netlists every whole-core bench
simulates. An error model in Python works the read's firing equation over many
dies on parameters from block runs at the same corner. The calibration logic
also has a cocotb testbench and a reset test on Icarus, and it goes through the
stock OpenROAD flow on sky130_fd_sc_hd.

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
wordline path adds two delay stages, WLEN, the predecoder and the row driver,
so RWL leads WL by about the replica's own gates, detector and SAE driver (0.45
ns at tt, 0.7-0.9 ns at ss). The selected WL then rises and a cell holding '0'
discharges its bitline, while N(code) = 6 + code replica cells discharge the
replica bitline. When the replica bitline crosses the detector's trip, SAE
rises and every column captures its skewed inverter in a register, so Q changes
only at that edge. SAE falls with RWL, and PRE_N falls after SAE. A write pulls
the row's WWL low (footer and Schmitt feedback cut), raises WL and drives the
bitlines. It ends at the CLK falling edge with WL first (watched on a dummy
wordline), then WWL, then the drivers and PRE_N.

## Calibration

After RST_N rises, or on a rising edge of CAL_REQ sampled on CLK, tulse_cal
writes 1s into the calibration row and reads them at code 0. It then writes 0s
and reads them at codes 0, 1, ... until a read returns a 1 in any bit, and
keeps the code two below that first failing code k. FAULT rises if the 1s do
not read back or code 0 fails, and CLAMP rises if k is 1 or no code fails.
CAL_REQ is ignored until it has been low again, and user rows are never
touched. Once READY rises, the user port is passed straight through.

| port | direction | meaning |
|---|---|---|
| clk, rst_n, cal_req | in | clock, asynchronous reset (low), calibration request |
| cen, wen, a[3:0], d[15:0] | in | user port |
| q[15:0] | in | macro output, sampled on the rising edge after a calibration read |
| mem_cen, mem_wen, mem_a[3:0], mem_d[15:0], mem_calsel, mem_code[2:0] | out | to the macro, launched on the falling edge |
| ready, fault, clamp | out | calibration status |

A calibration that stops at its first failing code takes 11 to 13 clock cycles
after reset in the benches, and 14 when no code fails, so the benches that
calibrate wait 14 cycles before their first user edge. The codes below come
from the macro bench in the CI run of beece24 (whole core with the drawn array
and replica extracted, 100 mV ripple running through the calibration).

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| first failing code | 5 | 6 | 5 | 4 | 5 |
| chosen code | 3 | 4 | 3 | 2 | 3 |

## Results

Unless a line says otherwise, every figure here comes from the CI run of
beece24 (`.ci/run` on a clean clone, `signoff run -j 6` on each configuration,
a machine of 8 cores and 24 GB), which exited 0 in 90 minutes. The array and
replica configurations ended SIGNOFF PASS, and `signoff/tulse.toml` ended
SIGNOFF OPEN, with its two open rows (capture_held_difference and
timing_margin_model) in `signoff/pending`. The whole-core benches simulate the transistors
with the drawn array and replica path extracted (capacitance only, the array's
coupling lumped to ground) and the kit's standard cells. Each calibrates first
and then reads at the code it chose, with 100 mV of ripple on VDD. Rows hold at
all five corners unless the range names fewer, and the datasheet gives every
row at every corner (`make datasheet`).

| row | limit | worst (corner) | range over its corners | source |
|---|---|---|---|---|
| func_typ_errors | 0 bits | 0 (tt) | tt only, fixed code 3 | whole core, extracted |
| pattern_errors | 0 bits | 0 | 0 at all five | whole core, extracted |
| cal_startup (FAULT) | 0 | 0 | 0 at all five | whole core, extracted, with tulse_cal |
| cal_clamp (own row) | 0 | 0 | 0 at all five | whole core, extracted, with tulse_cal |
| read_access | 6 ns | 3.95 ns (ss) | 1.68-3.95 ns | whole core, extracted |
| read_access_stretch | 4 ns | 3.95 ns (ss), met | 1.68-3.95 ns | whole core, extracted |
| bl_margin | 150 mV | 615 mV (sf) | 615-802 mV | whole core, extracted |
| timing_margin_model (own row) | 10 % of WL to SAE | 6.0 % (sf, 39.5 ps), missed | 6.0-22.4 % | model, 1000 dies with mismatch and ripple |
| capture_held_difference (own row) | 5 ps | 16.4 ps (ss), missed | 3.1-16.4 ps | one column's sense path, schematic |
| pattern_errors_1v5 (stretch) | 0 bits | 0, met | ss and sf at 1.5 V, access 5.58 ns at ss | whole core, extracted |
| bl_margin_ripple_window (own row) | 150 mV | 624 mV (sf) | 624-645 mV, ss and sf | whole core, extracted |
| rsnm | 220 mV | 303 mV (sf) | 303-396 mV | cell schematic |
| rsnm_mc (3 sigma, 40 samples) | 150 mV | 218 mV (sf) | | cell schematic |
| wm1_mc (3 sigma, 40 samples) | 100 mV | 121 mV (ss) | | cell schematic |
| leakage (array) | 1 uA | 0.033 uA (ff, 85 C) | ff only, periphery 0.043 uA beside it | whole core, extracted |
| active_power | 0.5 mW | 0.312 mW (tt) | tt only | whole core, extracted |
| model_access | 10 % | 3.6 % (ss) | 2.0-3.6 % | model against the model bench's own transistor read |
| bl_margin_model | 150 mV | 567 mV (sf) | 567-738 mV | model, 1000 dies with mismatch and ripple |
| cal_clamp_model (own row) | 0 dies | 0 | 0 at all five | model, 1000 dies |
| cal_bench | 0 tests | 0 of 14 cases missed | no corner | logic bench, Icarus |
| cal_reset | 0 outputs | 0 unknown after reset | no corner | logic, Icarus |
| flow_violations | 0 | 0 (DRC plus antenna) | | routed logic |
| flow_setup_slack | 0 ns | 2.319 ns (slow) | 2.319-4.753 ns | routed logic, 5 % derate |
| flow_hold_slack | 0 ns | 0.113 ns (fast) | 0.113-0.565 ns | routed logic, 5 % derate |
| array: area, DRC (Magic, KLayout), LVS | pass | 6353.4 um² (24.8 um² a user bit), pass | | drawn array, CI run of 1187266 |
| array: far read of row 16 | 0.343-0.952 ns by corner | met at all five | 0.279-0.662 ns | array's coupled extraction, CI run of 1187266 |
| replica: area, DRC, LVS, code_step | 2 % | 1378.4 um² with the 14 x 14 um MIM, pass, 2.86 % (sf) | 2.86-4.15 % | replica extraction |
| cross runs (`make cross`, ten cases) | 0 bits, 150 mV | 0 bits, 604 mV (sf, calibrated hot, read cold) | all ten pass, codes 2-3 | whole core, extracted, first sense register, run on db045d4 |

The routed tulse_cal has 321 standard cells (96 of them tap cells) of 2429 um²
on a die of 86 x 86 um. In the CI run of 1187266 the planted fault of one code
of back-off made 9 of the testbench's 14 cases miss. At the crossings of the
ranges every block meets its rows (design notes, "Crossings of the ranges").
The sim and cal benches run at `.options trtol=1`, because at the default
tolerance the sim bench lost bits in two cross runs, and the leak, power and
ripple-window benches were not rerun at trtol=1 (design notes, "Cross runs").

The slowest read of each macro run splits as follows (whole core, extracted).

| corner | CLK to WL (ns) | WL to SAE (ns) | SAE to Q (ns) | access (ns) |
|---|---|---|---|---|
| tt, 1.8 V, 25 C | 1.27 | 0.67 | 0.38 | 2.31 |
| ss, 1.62 V, -20 C | 2.20 | 1.07 | 0.68 | 3.95 |

Against the first sense register, SAE to Q grew by 0.10-0.18 ns, and WL to SAE
fell by 0.04-0.08 ns because calibration chose one code higher (design notes,
"Capture from one state").

At tt a cycle of the power bench takes 6.25 pJ (0.313 mW at 50 MHz): 1.47 pJ in
the array (VDDA, measured), 0.76 pJ to recharge the replica bitline (C_RBL of
464 fF from the extracted MIM and wiring, `benches/energysplit.py`) and 4.02 pJ
in the rest of the periphery.

### Standby leakage

The leak bench stops the clock after calibration and averages the supply
currents over two ripple periods (274 ns), with every cell at 0 and then at 1.
An ECG patch writes a sample every 2-4 ms and idles in between, so the last
column sets standby power against 500 writes a second at 6.25 pJ (3.13 nW). The
ff rows come from the CI run of beece24 (extracted), the tt rows from `make
leak CORNER=tt TEMP=37` on 214e700 (schematic array with estimated wire, 12 x
12 um MIM).

| corner | data | array (nA) | periphery (nA) | macro (nA) | standby power (nW) | standby / 500 writes a second |
|---|---|---|---|---|---|---|
| ff, 1.98 V, 85 C | 0s | 33.1 | 43.2 | 76.3 | 151 | 48 |
| ff, 1.98 V, 85 C | 1s | 12.7 | 43.2 | 55.9 | 111 | 35 |
| tt, 1.8 V, 37 C | 0s | 4.6 | 3.8 | 8.5 | 15.2 | 4.9 |
| tt, 1.8 V, 37 C | 1s | 5.5 | 8.6 | 14.1 | 25.3 | 8.1 |

Even at body temperature the leakage costs five to eight times the energy of the
writes, and the planned retention mode starts from these figures. The tt figures are coarse (1.0-2.4 fC in the window, where 0.5 fC is
1.8 nA), and with the drawn array the bench does not resolve the array's
leakage at tt at all (design notes, "Whole core").

## What is still open

`signoff/pending` lists the open items, and `make test` prints it.

| item | best figure | source |
|---|---|---|
| capture_held_difference | the sense register's least lead of SAE with 1 held and with 0 held differ by 16.4 ps at ss (3.1-16.4 ps over the corners) against 5 ps, down from 24-54 ps with the first register | capture bench, schematic, CI runs of 3cd2939, 7ee6c45 and beece24 |
| timing_margin_model | the weakest read of the model's 1000 dies at sf keeps 39.5 ps, 6.0 % of its WL to SAE, against the 10 % aim (11.9-22.4 % at the other corners) | model, draws bench, CI runs of 3cd2939, 7ee6c45 and beece24 |
| model_code_spread | one of six sf transistor dies of the first register chose code 0, which the model then gave 0.3 % of its draws, and the model's nominal first failing code at fs was 4 against the macro bench's 5 | model against `make dies` on bf1381c and the CI run of 1187266 |
| calibration_row_normal_margin | under the planted calibration-row fault the model's least margin stays 195-352 mV, above the 150 mV of bl_margin_model, so that row misses the fault | model, draws bench, CI runs of 3cd2939, 7ee6c45 and beece24 |

The model's timing margin (how much earlier SAE could fire before the weakest
normal cell fails) is the figure to watch, because a read fails on the sense
register's capture time while its bitline may be far below the trip. At sf the
falling ripple edge that the model draws across every read takes about 190 ps
of it, while the two-code back-off is already 21-28 % of WL to SAE at every
corner (design notes, "Capture from one state"). No transistor run has shown a
miss. Whole-core dies with mismatch in every transistor (`make dies`) read
without an error and with at least 591.4 mV of margin, six at sf (bf1381c), six
at ss (064156e) and four at tt (927433a), all with the first sense register.

The calibration-row fault is caught by cal_clamp_model (CLAMP on 41 to 992 of
1000 dies by corner, CI runs of 3cd2939, 7ee6c45 and beece24). Its entry on bl_margin_model runs only
with `make release`, which was not run. The ss dies of the first register read
in 3.990-4.082 ns, and the model's slowest ss die now in 4.18 ns, over the 4 ns
stretch that the nominal die meets with 3.95 ns. The CI run of beece24 took 90
minutes (498 CPU minutes), against 123 for that of 7ee6c45. The replica
configuration now runs beside the array's, the ripple window in one run, and
each Q load as the system flop's two input stages, but most of the gain was a
faster machine on the day: at the speed of the run of 7ee6c45 it would take
about 120 minutes, because six whole-core runs fit in memory and the locked
rows' first eight runs make two waves (design notes, "CI run of beece24").
The leak bench does not resolve the drawn array's standby leakage at tt.

## Files

The cells are hand-drawn xschem schematics in `cells/`, the netlists that LVS
compares are in `netlist/` (the array's from `scripts/gen_array.py`), and
`layout/` draws the array and replica path in Magic. `rtl/tulse_cal.sv` is the
calibration logic, `benches/` holds the ngspice benches, their stimuli, the
cosim wrapper, the cocotb testbench and the model's decks, `model/` is the
error model and `flow/` the logic's OpenROAD flow.

## Use

A fresh clone is set up once with `make setup` (netlists from the xschem cells,
stimuli, the Python venv, the drawn layouts and the Verilator model of
tulse_cal). The targets below then run at one corner each. A bad argument (an
unknown corner, a code outside 0..7, a supply outside 1.2 to 1.98 V, a
temperature outside -40 to 125 C, a draw or die count that is not a positive
whole number) stops with a message before any simulation. The supply's top is
the specification's 1.98 V, the 1.8 V devices' nominal plus 10 %.

```
make setup               # once, on a fresh clone
make sim                 # whole macro, tt 1.8 V 25 C, code 3
make sim CORNER=ss VDD=1.62 TEMP=-20 CODE=4
make cal CORNER=ss VDD=1.62 TEMP=-20   # start-up calibration alone, with every calibration read
make leak CORNER=tt TEMP=37   # standby leakage after calibration, array and periphery apart
make margins CORNER=sf   # read SNM and write '1' margin, 40 fixed-seed samples
make layout extract      # array and replica layouts, DRC, LVS and extraction through signoff extract
make cross               # calibrate at one end of the range, read at the other; FAULT or CLAMP fails a case (about 40 min)
make caltb               # cocotb testbench and reset test of tulse_cal on Icarus
make flow                # tulse_cal through the stock OpenROAD flow (about 80 s, work folder build/flow)
make datasheet           # doc/datasheet.md from the signoff runs of make test (RUN=COMMIT names a run made otherwise)
make release             # signoff run --release: the release bars, and the fault entries too long for CI
make model CORNER=ss ARGS='--ripple 0.1 --draws 1000'   # model bench, then the model again with these ripple and draw counts
make dies CORNER=sf N=5  # draws bench, then five whole-core dies with mismatch at trtol=1 and die 1 again without the option, which ngspice also runs at trtol=1 because of the logic's XSPICE devices (about an hour on 8 cores)
make test                # own tests, then signoff run on every configuration
```

`make test` is the test command that CI runs. It gives `signoff run` one job
for each core and for each 3.8 GB of memory, whichever is fewer (six on a
machine of 8 cores and 24 GB, two on one of 2 cores), because a whole-core
ngspice run holds up to 3.75 GB. The replica configuration, whose runs hold
0.45 GB, runs beside the others on up to two of the cores and the memory
that those leave, and after them on a machine that has none left. It needs the `signoff` sign-off command
installed on the machine, with ngspice 45 (and its vlnggen), Verilator, Icarus
Verilog 13, xschem, Magic, netgen, KLayout, the OpenROAD flow scripts under
`$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`. The Python packages go into
`.venv`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
which `make test` prints.
