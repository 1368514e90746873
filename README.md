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

A calibration that stops at its first failing code takes 10 to 12 clock cycles
after reset in the benches, and 14 when no code fails, so the benches that
calibrate wait 14 cycles before their first user edge. The codes below come
from the macro bench in the CI run of 1187266 (whole core with the drawn array
and replica extracted, 100 mV ripple running through the calibration).

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| first failing code | 4 | 5 | 4 | 4 | 5 |
| chosen code | 2 | 3 | 2 | 2 | 3 |

## Results

Unless a line says otherwise, every figure here comes from the CI run of
4f1fc70 (`.ci/run` on a clean clone, `signoff run -j 6` on each configuration,
a machine of 8 cores and 24 GB), in which all three configurations ended
SIGNOFF PASS in 101 minutes. The whole-core benches simulate the transistors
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
| read_access | 6 ns | 3.85 ns (ss) | 1.62-3.85 ns | whole core, extracted |
| read_access_stretch | 4 ns | 3.85 ns (ss), met | 1.62-3.85 ns | whole core, extracted |
| bl_margin | 150 mV | 602 mV (sf) | 602-800 mV | whole core, extracted |
| read timing margin (printed, no row) | | -3.6 ps, -0.6 % of WL to SAE (sf), missed | -3.6 to 150 ps | model, 1000 dies with mismatch and ripple |
| pattern_errors_1v5 (stretch) | 0 bits | 0, met | ss and sf at 1.5 V, access 5.41 ns at ss | whole core, extracted |
| bl_margin_ripple_window (own row) | 150 mV | 614 mV (sf) | 614-663 mV, ss and sf | whole core, extracted |
| rsnm | 220 mV | 303 mV (sf) | 303-396 mV | cell schematic |
| rsnm_mc (3 sigma, 40 samples) | 150 mV | 218 mV (sf) | | cell schematic |
| wm1_mc (3 sigma, 40 samples) | 100 mV | 121 mV (ss) | | cell schematic |
| leakage (array) | 1 uA | 0.040 uA (ff, 85 C) | ff only, periphery 0.042 uA beside it | whole core, extracted |
| active_power | 0.5 mW | 0.300 mW (tt) | tt only | whole core, extracted |
| model_access | 10 % | 3.8 % (ss) | 1.6-3.8 % | model against the model bench's own transistor read |
| bl_margin_model | 150 mV | 511 mV (sf) | 511-736 mV | model, 1000 dies with mismatch and ripple |
| cal_clamp_model (own row) | 0 dies | 0 | 0 at all five | model, 1000 dies |
| cal_bench | 0 tests | 0 of 14 cases missed | no corner | logic bench, Icarus |
| cal_reset | 0 outputs | 0 unknown after reset | no corner | logic, Icarus |
| flow_violations | 0 | 0 (DRC plus antenna) | | routed logic |
| flow_setup_slack | 0 ns | 2.319 ns (slow) | 2.319-4.753 ns | routed logic, 5 % derate |
| flow_hold_slack | 0 ns | 0.113 ns (fast) | 0.113-0.565 ns | routed logic, 5 % derate |
| array: area, DRC (Magic, KLayout), LVS | pass | 6353.4 um² (24.8 um² a user bit), pass | | drawn array, CI run of 1187266 |
| array: far read of row 16 | 0.343-0.952 ns by corner | met at all five | 0.279-0.662 ns | array's coupled extraction, CI run of 1187266 |
| replica: area, DRC, LVS, code_step | 2 % | 1378.4 um² with the 14 x 14 um MIM, pass, 2.99 % (sf) | 2.99-4.29 % | replica extraction, CI run of 1187266 |
| cross runs (`make cross`, ten cases) | 0 bits, 150 mV | 0 bits, 604 mV (sf, calibrated hot, read cold) | all ten pass, codes 2-3 | whole core, extracted, run on db045d4 |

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
| tt, 1.8 V, 25 C | 1.28 | 0.70 | 0.28 | 2.26 |
| ss, 1.62 V, -20 C | 2.20 | 1.15 | 0.50 | 3.85 |

With the estimated bitline wire and the first sense register (CI runs of
a291ea8 and 30cd307), WL to SAE was 0.52 and 0.95 ns and SAE to Q 0.36 and 0.69
ns at tt and ss (design notes, "Read access at ss against the stretch row").

At tt a cycle of the power bench takes 6.01 pJ (0.300 mW at 50 MHz): 1.47 pJ in
the array (VDDA, measured), 0.74 pJ to recharge the replica bitline (C_RBL of
464 fF from the extracted MIM and wiring, `benches/energysplit.py`) and 3.79 pJ
in the rest of the periphery.

### Standby leakage

The leak bench stops the clock after calibration and averages the supply
currents over two ripple periods (274 ns), with every cell at 0 and then at 1.
An ECG patch writes a sample every 2-4 ms and idles in between, so the last
column sets standby power against 500 writes a second at 6.01 pJ (3.00 nW). The
ff rows come from the CI run of 1187266 (extracted), the tt rows from `make
leak CORNER=tt TEMP=37` on 214e700 (schematic array with estimated wire, 12 x
12 um MIM).

| corner | data | array (nA) | periphery (nA) | macro (nA) | standby power (nW) | standby / 500 writes a second |
|---|---|---|---|---|---|---|
| ff, 1.98 V, 85 C | 0s | 40.3 | 42.3 | 82.6 | 164 | 54 |
| ff, 1.98 V, 85 C | 1s | 20.0 | 42.3 | 62.3 | 123 | 41 |
| tt, 1.8 V, 37 C | 0s | 4.6 | 3.8 | 8.5 | 15.2 | 5.1 |
| tt, 1.8 V, 37 C | 1s | 5.5 | 8.6 | 14.1 | 25.3 | 8.4 |

Even at body temperature the leakage costs five to nine times the energy of the
writes, and the retention mode planned after the drawn array starts from these
figures. The tt figures are coarse (1.0-2.4 fC in the window, where 0.5 fC is
1.8 nA), and with the drawn array the bench does not resolve the array's
leakage at tt at all (design notes, "Whole core").

## What is still open

`signoff/pending` lists the open items, and `make test` prints it.

| item | best figure | source |
|---|---|---|
| model_timing_margin_sf | the weakest read at sf misses its capture by 3.6 ps (-0.6 % of WL to SAE), and 1 die of 1000 reads 2 bits wrong (BER 7.8e-6) | model, draws bench, CI run of 4f1fc70 |
| model_code_spread | one of six sf transistor dies chose code 0, which the model gives 0.3 % of its draws (none at the dies' ripple phase), and the model's nominal first failing code at fs is 4 against the macro bench's 5 | model against `make dies` on bf1381c and the CI run of 1187266 |
| calibration_row_normal_margin | under the planted calibration-row fault the model's least margin stays 174-380 mV, above the 150 mV of bl_margin_model, so that row misses the fault | model, draws bench, CI run of 4f1fc70 |

The model's timing margin (how much earlier SAE could fire before the weakest
normal cell fails) is the figure to watch, because a read fails on the sense
register's capture time while its bitline may already be far below the trip. No
transistor run has shown the miss. Whole-core dies with mismatch in every
transistor (`make dies`, extracted) read without an error and with at least
591.4 mV of margin, six at sf (bf1381c), six at ss (064156e) and four at tt
(927433a). The item stays open until the code step and the sense register's
capture are reworked (design notes, "Calibration against transistor dies").

The calibration-row fault is caught by cal_clamp_model instead (CLAMP on 4, 966
and 115 of 1000 dies at tt, ss and fs, draws bench in the CI run of 4f1fc70).
Its entry on bl_margin_model runs only with `make release`, which was not run.
Three other figures fall short or are missing. The ss transistor dies read at
code 2 in 3.990-4.082 ns, so five of six miss the 4 ns stretch row that the
nominal die meets with 3.85 ns. The CI run of 4f1fc70 took 101 minutes, under
the 120 at which CI is cut but over three times the 30 minute aim (design
notes, "Run times"). The leak bench does not resolve the drawn array's standby
leakage at tt, and the longer window that would was not run.

## Files

The cells are hand-drawn xschem schematics in `cells/`, and the netlists that
LVS compares are in `netlist/` (the array's from `scripts/gen_array.py`).
`layout/` draws the array and replica path in Magic. `rtl/tulse_cal.sv` is the
calibration logic, and `benches/` holds the ngspice benches, their stimuli, the
cosim wrapper, the cocotb testbench and the model's decks. `model/` is the
error model, `flow/` the logic's OpenROAD flow, and `scripts/lump_coupling.py`
lumps the array's coupling to ground for the whole-core benches.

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
make dies CORNER=sf N=5  # draws bench, then five whole-core dies with mismatch at trtol=1 and die 1 again at the default tolerance (about an hour on 8 cores)
make test                # own tests, then signoff run on every configuration
```

`make test` is the test command that CI runs. It gives `signoff run` one job
for each core and for each 3.8 GB of memory, whichever is fewer (six on a
machine of 8 cores and 24 GB, two on one of 2 cores), because a whole-core
ngspice run holds up to 3.75 GB. It needs the `signoff` sign-off command
installed on the machine, with ngspice 45 (and its vlnggen), Verilator, Icarus
Verilog 13, xschem, Magic, netgen, KLayout, the OpenROAD flow scripts under
`$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`. The Python packages go into
`.venv`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
which `make test` prints.
