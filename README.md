# TULSE

TULSE is a 256-bit synchronous SRAM macro for SKY130: 16 words of 16 bits in
single-ended Schmitt-trigger 8T cells, with one read/write port. It holds the
sample buffer of a wearable ECG patch beside an always-on processor, so it is
built for low standby leakage, low energy per access and reads that stay
correct under supply ripple. Read timing comes from a replica bitline whose
strength is set by a 3-bit code; a small logic block will calibrate that code
at start-up against a row of deliberately weak cells.

This tree holds the first cut of the whole circuit: every analog block as
transistors, working at the typical corner with a fixed replica code. The
calibration logic, the model and the drawn replica path are not built yet
(see `signoff/pending`).

## Block diagram

```
   CLK CEN WEN A[3:0] CALSEL D[15:0]          CODE[2:0]           Q[15:0]
    |   |   |    |      |      |                  |                  ^
 +--v---v---v----v------v------|------------------|------------------|--+
 | tulse_ctrl: input registers, PRE_N, WLEN, WE, RWL (dummy decoder   |  |
 |             path), dummy wordline for the write end, read end      |  |
 |             from SAE                                               |  |
 | tulse_rowdec: 2 x (2:4) NAND predecode, 17 WL + 17 WWL drivers     |  |
 | tulse_array: rows 0-15 tulse_cell, row 16 tulse_ccell (weak)       |  |
 | tulse_col x16: precharge, write driver, skewed-inverter sense,     |  |
 |             sense register on SAE, Q driver, D register -----------+  |
 | tulse_replica: RBL, N0 + 1/2/4 replica cells by CODE, MIM load,     |
 |             detector (the column's skewed inverter), SAE driver     |
 +---------------------------------------------------------------------+
   VDD (periphery, replica)     VDDA (cells, precharge, WWL drivers)    VSS
```

A read raises PRE_N (precharge off), the addressed WL and the replica
wordline RWL together. When the replica bitline crosses the detector's trip,
SAE rises and every column captures its skewed inverter in a register, so Q
changes only at that edge. WL and RWL then fall, SAE falls with RWL, and
PRE_N falls after SAE. A write pulls the row's WWL low (footer and Schmitt
feedback cut), raises WL and drives the bitlines. It ends at the CLK falling
edge with WL first (watched on a dummy wordline), then WWL, then the drivers
and PRE_N.

| file | block |
|---|---|
| `cells/tulse_cell.sch`, `tulse_ccell.sch`, `tulse_rcell.sch` | bitcell, weak calibration cell, replica cell (xschem, written by `scripts/gen_cells.py`) |
| `netlist/tulse_dff.spice`, `tulse_senseinv.spice` | register, skewed sense inverter |
| `netlist/tulse_col.spice`, `tulse_rowdec.spice`, `tulse_ctrl.spice`, `tulse_gates.spice` | column, row decoder, control and their gates |
| `netlist/tulse_replica.spice` | replica bitline and SAE |
| `netlist/tulse_array.spice` | array (written by `scripts/gen_array.py`) |
| `netlist/tulse_core.spice` | the core |
| `benches/*.sp` | ngspice benches; `benches/stim/` is written by `scripts/gen_stimulus.py` |

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of
commit a276f85 on 2026-12-25 (`signoff run signoff/tulse.toml`, its
spec/table.md and spec/values.csv). All are schematic figures (hand-written
netlists with estimated wire loads, no layout extracted) at a fixed replica
code of 3: the calibration logic, the model and the replica layout are not
built, so no figure is "after calibration" or extracted yet, and none comes
from the model. Corners are those of the specification (tt 1.8 V 25 C,
ss 1.62 V -20 C, ff 1.98 V 85 C, sf 1.62 V -20 C, fs 1.62 V 85 C).

| row | limit | worst (corner) | status |
|---|---|---|---|
| func_typ_errors | 0 bits | 0 (tt) | met |
| pattern_errors | 0 bits | 0 (all five) | met at code 3, not calibrated |
| cal_startup | 0 | not measured | pending: no calibration logic |
| read_access | 6 ns | 4.42 ns (ss); tt 2.47, ff 1.78, sf 3.51, fs 3.12 | met on the schematic, replica not extracted |
| read_access_stretch | 4 ns | 4.42 ns (ss) | missed (stretch) |
| bl_margin | 150 mV | 635 mV (sf); ss 681 | met |
| bl_margin_ripple_window (own row) | 150 mV | 656 mV (sf); ss 716 | met |
| pattern_errors_1v5 (stretch) | 0 bits | 0 (ss and sf at 1.5 V) | met |
| rsnm | 220 mV | 303 mV (sf) | met |
| rsnm_mc, mean - 3 sigma of 40 | 150 mV | 218 mV (sf) | met |
| wm1_mc, mean - 3 sigma of 40 | 100 mV | 121 mV (ss) | met |
| leakage (array, ff) | 1 uA | 0.038 uA | met |
| active_power (tt) | 0.5 mW | 0.280 mW (5.6 pJ a cycle) | met |
| model_access, bl_margin_model | | not measured | pending: no model |
| cal_bench, cal_reset | | not measured | pending: no calibration logic |
| flow_violations, flow_setup_slack, flow_hold_slack | | not measured | pending: no calibration logic |

The periphery draws 0.090 uA more in standby at ff (leak bench, same run).
The planted fault (N5's drain on VDD) fails wm1_mc in the same run.

Replica: N0 = 6 always-on replica cells plus groups of 1, 2 and 4 switched
by CODE, so N(code) = 6 + code. The load ratio C_RBL/C_BL is 20 at tt (618 fF
against 31 fF; 18.3 at ff, 21.3 at ss, from scratch constant-current
discharge runs of the schematic, not a committed bench). The calibration cell reads r = 0.656 of the normal
cell current at tt and 0.635-0.675 over the five corners (`make cellread`).
The code used is 3, chosen by hand; no calibration has run.

## Use

Two commands do all the set-up on a fresh machine (they install the Python
packages into `.venv`):

```
make sim                 # whole macro, tt 1.8 V 25 C, code 3
make sim CORNER=ss VDD=1.62 TEMP=-20 CODE=5
make margins CORNER=sf   # read SNM and write '1' margin, 40 fixed-seed samples
make test                # own tests, then signoff run on every configuration
```

`make test` is the test command that CI runs. It needs the `signoff`
sign-off command installed on the machine, with ngspice 45, xschem and the
SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which `make test` prints.
