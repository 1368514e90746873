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

Figures are from the schematic (estimated wire loads, no layout yet), at a
fixed replica code of 3, from the `signoff run signoff/tulse.toml` of the CI
run recorded in `doc/design_notes.md`. No figure here comes from the model
or an extracted layout yet.

RESULTS_TABLE

Replica: N0 = 6 always-on replica cells plus groups of 1, 2 and 4 switched
by CODE, so N(code) = 6 + code. The load ratio C_RBL/C_BL is 20 at tt (618 fF
against 31 fF; 18.3 at ff, 21.3 at ss, measured by a constant-current
discharge in a block run). The calibration cell reads r = 0.656 of the normal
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
