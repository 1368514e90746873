# Design notes

Each entry is a design failure met while building TULSE: what failed, its
cause and the fix. Figures are schematic figures from `signoff sim` block or
whole-core runs, named with the bench and corner that made them.

## Cell

- **Write '1' margin of 27-32 mV at ss and fs with the first sizes.** In a
  write '1', Q only rises to WL minus the body-affected threshold of N6
  (about 0.78 V at ss), while the Schmitt inverter's write trip sat near
  0.8 V, and the hvt P1 regenerates slowly at -20 C. We widened N6 to
  1.26 um, made N3 an nfet_01v8_lvt (1.26 um) and lengthened P2 to 0.30 um.
  Lengthening P2 further (0.5 um) left QB stuck mid-rail at ss, so it stays
  at 0.30 um.
- **wm1 mean minus 3 sigma of 67-98 mV at ss with a nominal near 200 mV.**
  Sigma is about 40 mV, set by N6 and P1 mismatch. The wider N6 and N3 above
  brought it to 121 mV (wm1, ss, 40 samples).
- **Cell leakage with Q = 0 of 0.158 nA at ff 85 C, over the 0.15 nA
  budget, with P1 at 0.84 um.** The hvt P1's off current dominates. P1 is
  0.64 um, giving 0.135 nA. Lengthening P1 instead cost write margin.
- **The first leakage deck missed the bitline's share.** With BL on its own
  source, the current from the bitline into Q through N6 was not counted.
  The deck ties BL and WWL to the cell's VDDA source.
- **Calibration ratio of 0.86-0.98 with a longer N6 alone.** A longer N6
  tracked poorly across corners. The calibration cell keeps N6 and narrows
  N2 and N1 to 0.57 um, giving r = 0.635-0.675 over the five corners
  (cellread).

## Column

- **Bitline stuck at 0.16 V after a write, against the precharge.** The
  write-enable delay chain of L = 1 um inverters released the driver 2.2 ns
  after WE fell at tt, so driver and precharge fought. The chain uses
  L = 0.5 um (0.6-1.3 ns release).
- **An hvt PMOS delay chain at L = 0.5 um never switched at ss.** The hvt
  threshold at long length and -20 C leaves it nearly off. The chain uses
  plain pfet_01v8 at L = 0.5 um, which leaks about as little as hvt.
- **The skewed inverter's trip is 0.41-0.56 VDD, not the 0.65-0.75 VDD of
  the plan.** At a 0.7 VDD input the PMOS has only 0.3 VDD (0.49-0.59 V) of
  gate drive, below the threshold of any 1.8 V PMOS allowed here, so the
  trip sits near VDD - |Vtp| however weak the NMOS is made (an NMOS of
  0.42/8 um moves it by less than 0.01 VDD; tripvar scratch runs at five
  corners). We keep the inverter (hvt PMOS 2/0.15, NMOS 0.42/1) and its
  lower trip. The replica detector is the same subcircuit, so it still
  tracks. The trip moves with the supply: by 66 mV for the 100 mV ripple
  step at tt and by 32 mV at ss (trip references of the ripplewin runs),
  which the model must carry.

## Decoder and control

- **A gate parameter named `ln` broke the deck.** ngspice reads it as the
  natural-log function. The gate lengths are `len_n` and `len_p`.
- **A possible WLEN and RWL pulse at the start of a write after a read.**
  The read select went through an inverter and a NOR after its register and
  changed only 48 ps before the delayed clock at tt. CEN and WEN are now
  also registered inverted, so the selects come straight from register
  outputs (0.17-0.26 ns of margin, ctrl block bench at tt, ss, ff).
- **RWL of the calibration row 0.11 ns behind its WL, against 0.03 ns for
  the other rows.** Row 16's predecode lines carried one row's load instead
  of four. They carry three dummy gate loads and matching wire.
- **RWL fell 0.75 ns after SAE.** The read-end latch and the WLEN buffer
  added six stages. A NOR latch now takes SAE directly and WLEN comes from
  one NAND (0.66 ns at tt).
- **PRE_N rose only 40 ps before WL in a read.** It was driven from the
  heavily loaded WLEN. It uses an unloaded copy and leads WL by 0.19 ns at
  tt.

## Whole core

- **Cells metastable at the operating point.** The first sim run started
  with every cell of rows 0-15 at Q = 0.86 V, QB = 0.76 V, drawing 0.7 mA
  from VDDA, and a transient with silent devices never resolves such a
  point. The benches start from a fixed power-up state
  (`benches/stim/init.spice`): a seeded pattern in rows 0-15, 1s in the
  calibration row and every sense register giving an output of 1.
- **A 690 ns sim run took over 25 minutes at tt.** `.tran 20p` sets the
  largest time step to 20 ps. With `.tran 0.5n` the step is left to the
  truncation-error control and the same run takes 9.5 minutes, with the
  same result (0 errors, access 2.23 ns, fast.sim scratch run at tt).
- **The first sim pattern left column 0 at 0 in every row**, so a stuck
  column could pass. The pattern is now checked by a test
  (`tests/test_stimulus.py`) to hold both values in every column.

- **The first leak bench never finished inside 30 minutes at ff, and its
  figures were empty.** It wrote 0s and then 1s into all 17 rows through
  the port (34 write cycles, 1.41 us) with `.tran 100p`, which caps the time
  step at 100 ps, and its control block used `.meas` results, which it
  can't see. With `.tran 0.5n` it ran in 19 minutes and its measures read
  0.134 uA of array current with 0s and -0.117 uA with 1s (leak, ff), a
  current flowing back into VDDA; the cause was not isolated, and the
  window began only 50 ns after the last write. The bench now starts the
  cells in the stored state by `.ic` (parameter `data`, a second run by
  alterparam and reset), stops the clock at 20 ns and measures in the
  control block. It runs in about 5 minutes and gives 0.038 uA with 0s and
  0.016 uA with 1s (leak, ff, schematic), which agrees with 272 cells times
  the cell bench's 0.135 and 0.063 nA.
- **Whole-core runs need about 3.3 GB each.** The kit's continuous models
  make a model per device instance ("Maximum ngspice program size =
  3282 MB", leak run at ff). Eight at once would exceed the 24 GB machine,
  so `make test` gives `signoff run` six cores (`SIGNOFF_JOBS`).

## Run times

- One whole-core transient: the sim bench at tt (690 ns, `.tran 0.5n`)
  took 8 min 20 s, and the macro bench at ss 15 min 11 s, each on one
  thread with six runs at once (CI run of a276f85, 2026-12-25).
- The whole CI run (`.ci/run` on a clean clone of a276f85, with empty HOME)
  took 29 min 38 s, ending SIGNOFF OPEN with every failure on the pending
  list.
  A second CI run, on a clean clone of f003775 (after readcheck and the
  stimulus script were reworked to share code), took 29 min 32 s and gave
  the same figures in every row.
- `doc/read_waveform.png` is `scripts/plot_read.py` on the sim raw file of
  that CI run (the same as `make plot`, which runs sim again).

## Ripple edge between the replica trip and SAE (second review, case 1)

- **The first ripplewin runs never put the edge in the window.** Stepping
  the falling edge in 0.5 ns steps gave the same margin at every step
  (713.33 mV at ss), because the margin was taken as the least over all
  reads and a later read at the steady low supply set it. The bench now
  prints `window_margin_mv` for the read at 70 ns alone.
- **A window found at the low supply was missed at the high one.** The
  first search ran with the supply already low, and at the high level
  before the edge the read is faster, so SAE came before the edge (VDD at
  SAE 1.67 V at ss). The search run now keeps the supply high through the
  read; the judged run then has the edge inside the window at tt, ss and
  fs (for example at ss: replica bitline through VDD/2 at 72.75 ns, edge
  72.94-73.14 ns, SAE at 73.35 ns, VDD at SAE 1.57 V).
- Result (ripplewin, schematic, code 3): window margin 843 mV at tt,
  716 mV at ss, 845 mV at fs, against 150 mV. The case does not bite in
  this design because every '0' bitline is within 20 mV of ground at SAE
  (see the next section), so the margin is the trip itself; the edge costs
  30 mV at ss against a read at the steady high supply (746 mV).

## Open design question for the calibration

The final cell reads 173 uA at tt (cellread), so a bitline of 31 fF
(cap scratch run at tt) reaches the sense trip in about 0.17 ns, and a
calibration cell (r = 0.66) in about 0.25 ns. The chain from the replica
detector to SAE and the sense register's setup take about 0.5 ns, so in
the sim run at code 3 every '0' bitline is at 6-27 mV when SAE rises (123
reads of '0', sim raw file of the CI run of a276f85).
Under the plan's firing equation a calibration row then passes at every
code, because the chain alone exceeds its time to trip, and the start-up
calibration would always end at code 7 with CLAMP raised. The calibration
work has to slow the read (for example a lower read wordline level, which
also helps read stability) or shorten the chain before r and the load
ratio can be chosen for the margin. This is listed in `signoff/pending`.
