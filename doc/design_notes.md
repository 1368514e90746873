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
- **The butterfly's falling sweep showed no hysteresis.** In the snm
  bench the Schmitt inverter's falling DC sweep gave the same curve as its
  rising one, to 1e-10 V (signoff run of 2d6436b, tt), because ngspice's
  dc analysis does not keep the state across the snap. A transient ramp of
  one cell at tt (100 ns each way, Q driven) switches QB at 1.12 V rising
  and 0.67 V falling (scratch run). The falling branch is now a 20 us ramp
  from the stored '1' (a 2 us ramp moved its trip by 9 mV). With it the
  stored '1' lobe grows from 554.5 to 555.4 mV at sf and from 704.7 to
  709.7 mV at tt, and rsnm, which the stored '0' lobe sets, keeps 303.3 and
  372.5 mV; rsnm_mc at sf keeps 217.7 mV (`signoff sim signoff/tulse.toml
  snm --corner sf`, 40 samples, and at tt). The falling trip is 0.73 V at
  tt and 0.54 V at sf, against 0.90 and 0.55 V rising.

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
- **The leak bench gave a negative array current at tt and 37 C with the
  drawn array.** `signoff sim signoff/tulse.toml leak --corner tt --at
  temp=37` on 1187266 (972 CPU seconds) printed -4.4 nA for the array
  with 0s and 3.2 nA with 1s (periphery 2.9 and 6.9 nA), against 4.6 and
  5.5 nA on 214e700 with the estimated wire and the 12 x 12 um MIM. The
  charge drawn from VDDA over the 274 ns window was -0.9 to 1.2 fC, where
  0.5 fC is 1.8 nA, so at tt the figure is within what the window
  resolves. The run on 214e700 held only 1.0-2.4 fC in the same window,
  so its tt figures are coarse too. Where the negative charge comes from
  was not isolated. A longer window would be needed for a tt figure. It
  was not made, and the README gives no tt figure for the drawn array.
- **The ff leakage with 1s moved with the drawn array and back with the
  sense register.** In the CI run of 30cd307 (drawn array) the ff figures
  with 1s fell from 20.9 to 11.4 nA in the array and from 41.6 to 37.3 nA
  in the periphery. With the sense register of its own (CI run of
  1187266) they are back at 20.0 and 42.3 nA. The figures with 0s moved
  by 1 nA at most. None of these moves was looked into, and neither was
  the difference between the two periphery figures at tt (leak bench on
  214e700), although the stored data does not reach the periphery.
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
  the signoff run of 2d6436b (the same as `make plot`, which runs sim
  again).

### CI time with calibration

CI is budgeted by the simulated time of its whole-core runs, which set its
length. With calibration added every calibrating bench starts with 310 ns
of reset and calibration before its first user edge.

| bench | runs in CI | simulated per run (ns) | total (us) |
|---|---|---|---|
| sim (fixed code, tt) | 1 | 690 | 0.69 |
| macro (five corners, ss and sf at 1.5 V) | 7 | 1610 | 11.27 |
| leak (ff, stored 0s then 1s) | 2 | 670 | 1.34 |
| power (tt) | 1 | 810 | 0.81 |
| ripplewin (ss and sf, search run then judged run) | 4 | 430 | 1.72 |
| model (five corners, one fault entry at five corners) | 10 | 90 | 0.90 |
| total | 25 | | 16.73 |

The model bench takes the whole-core total over the 16 us budget, by
0.73 us. (With the fault entry on bl_margin_model, which now runs only with
`--release`, it was 15 runs and 17.18 us.) Its runs are short and fit beside the macro runs, so the wall
time, which two waves of macro runs set, is what the CI run below
records.

Running the ripple-window row at all five corners would add 2.58 us
(19.31 us in all, with the model), so CI runs it at sf and ss, where its margin is least
(617 and 627 mV against 660-721 mV at the other corners, signoff run of
2d6436b at all five corners). The cal bench (330 ns) is not in CI, because
no row uses it.

In the signoff run of 2d6436b (`signoff run -j 6 signoff/tulse.toml` in the
work tree, ripplewin still at five corners) the spec step took 3891 s. A
macro run took 28-32 minutes with six runs at once and the sim run 9
minutes, so two waves of macro runs (seven runs on six cores) set the
length, not the total simulated time.

The CI run on a clean clone of 8106b2d (`.ci/run` with an empty HOME, the
ripple-window row at sf and ss) took 62 min 44 s (3764 s), of which the
spec step of `signoff run signoff/tulse.toml` took 3475 s and the replica
configuration's spec step 225 s. It ended SIGNOFF PASS for the replica and
SIGNOFF OPEN for the macro, with every open row on the pending list. That
is within the 120 minute cut but twice the 30 minute aim. The two waves of
30-minute macro runs are the length, so the next saving must come from
the macro bench's own run time (for example its 310 ns of reset and
calibration at every corner), not from fewer benches.

With the sim and cal benches at `.options trtol=1`, the CI run on a clean
clone of 6902f44 (`.ci/run` with an empty HOME) took 57 min 1 s (3421 s),
of which the spec step of `signoff run signoff/tulse.toml` took 3184 s and
the replica configuration's 181 s. It ran beside other, lighter jobs on the
machine. The sim run took about 12 minutes, against 9 minutes at the
default tolerance, and is still shorter than a macro run, so the tighter
tolerance does not lengthen CI. It ended SIGNOFF PASS for the replica and
SIGNOFF OPEN for the macro, with every open row on the pending list, and
the sim bench's access at tt came out 2.13 ns (2.31 ns at the default
tolerance).

### CI run of 1d3ded9: over the CI time, and a fault not caught

- **The CI run on a clean clone of 1d3ded9 took 2 h 40 min (9615 s) and
  failed.** (`.ci/run` with an empty HOME, started 01:06 on 2026-12-26, the
  only job on the machine.) The replica configuration ended SIGNOFF PASS.
  In `signoff run signoff/tulse.toml` the spec step passed 20 of 20 items
  in 5576 s, with the figures that the README and the datasheet give, and
  the faults step took 3604 s and failed 2 of 4 entries, so the run ended
  SIGNOFF FAIL. Two earlier CI runs (of a8f12cf, and a first one of
  1d3ded9) were cut off when the machine was shut down and gave nothing.
- **The machine is slower than the one of the runs above.** A macro run
  took 42-49 minutes (28-32 minutes in the run of 2d6436b) and the sim run
  21 minutes (12 in the run of 6902f44), with six runs at once as before.
  Each whole-core run holds 3.1-4.3 GB (the kit's continuous models give
  every device instance its own binned models), so `SIGNOFF_JOBS` stays at
  six, and seven macro runs on six slots make two waves of about 45
  minutes each, 88 minutes at least for the spec step.
- **Where a whole-core run's fixed cost goes.** The model bench's read deck
  at tt, cut to 1 ns of transient and run alone with signoff's
  `.spiceinit` (one thread, `ng_nomodcheck`, `ngbehavior=hsa`), took
  7 min 47 s: 44 s of parsing, 84 s of subcircuit and parameter expansion
  (every device instance gets its own copy of the kit's binned models),
  380 s of device loads in the 186 iterations of the DC operating point
  (with gmin stepping), and 3.3 s for the 133 iterations of 1 ns of
  transient. So the operating point, not the transient, is most of a short
  whole-core run, and a few minutes of every long one. Without signoff's
  `.spiceinit` the same deck spent 524 s in the expansion (no
  `ng_nomodcheck`) and 45 s in the operating point (ngspice's default
  threads), which is why a bare `ngspice` run of a bench deck says little
  about CI.
- **The operating point's first Newton attempt is wasted.** It ran its
  100 iterations without converging before ngspice went to gmin stepping.
  With `.options noopiter` the same 1 ns deck went straight to gmin
  stepping: 218 iterations and 156 s of device loads against 319 and
  380 s, and every saved vector equal at 0 and at 1 ns (scratch runs with
  signoff's `.spiceinit`). Every whole-core deck (sim, macro, leak, power,
  ripplewin, cal and the model bench's read) now carries `noopiter`, about
  4 minutes less per run. The CI run of ba85a44 (next section) gave the
  same figures with it at every corner, except the array leakage (below).
- **calibration_row_normal_clamp was not caught.** Under the patch the
  model bench chose code 7 at every corner and printed clamp_dies = 999 or
  1000 at tt, ss and fs, but at ff and sf its own transistor read moved no
  output, and the bench exited 1 ("no output changed in any read"), so
  signoff had no value at those corners and counted no catch. Cause: the
  bench took a read that does not read as a failed simulation. Fix: a read
  that moves no output is now a result (readcheck's NoAccess), the bench
  prints the model's figures and leaves out access_tran_ns,
  access_err_pct and the tran_ lines, so that model_access gets no value
  there and cal_clamp_model is judged. Under the patch at ff
  (`signoff sim signoff/tulse.toml model --corner ff` on a patched copy of
  this tree) it now prints clamp_dies = 1000, which misses the row, and
  model_access is "not measured". In the CI run of ba85a44 the entry
  failed cal_clamp_model at all five corners (next section).
- **calibration_row_normal ran out of time.** Each fault entry is one
  `signoff run --only =spec` with `-j 1` when six jobs are shared among
  four entries, so its five model runs (13-16 minutes each under the
  patch) run one after another, and the entry on bl_margin_model did not
  finish in the 60 minutes that signoff gives a fault run. It is a listed
  miss (the margin stays 317-530 mV under the patch), so it now carries
  `release = true` and runs with `make release` (`signoff run
  --release`, the whole configuration with the release bars), not in CI. With three entries
  in CI, each fault run gets two jobs.
- **Still at the CI time.** On this machine the next CI run is expected
  to take about 7 minutes of set-up and the replica configuration, 80-85
  minutes of spec step (two waves of macro runs of about 40 minutes) and
  25-30 minutes of faults (the clamp entry's five model runs, two at a
  time): about 1 h 55 min, at the 120 minutes that a CI run may take, with
  no margin. This was an estimate from the run times above; the CI run of
  ba85a44 took 96 minutes (next section).
  Every whole-core row is the specification's or guards a finding of the
  review, so further savings must come from the cost of a whole-core run
  (the kit models' memory, which sets how many runs fit at once, and their
  expansion), or from a faster machine.
- **The two configurations at once ran out of memory.** Started together
  in `make test` (a scratch CI run of 9df09d7), the replica
  configuration's runs held 2.8 GB each beside the macro's six whole-core
  runs of 3.3 GB, and the kernel killed five ngspice runs within four
  minutes. `make test` runs one configuration at a time again.

### CI runs of ba85a44 and 38d5452: green in 96 and 95 minutes

- **The CI run on a clean clone of ba85a44 passed in 96 min 3 s
  (5763 s, exit 0).** (`.ci/run` with an empty HOME, started 04:48 on
  2026-12-26, the only job on the machine, which had been restarted
  17 minutes before.) The replica configuration ended SIGNOFF PASS; in
  `signoff run signoff/tulse.toml` the spec step passed 20 of 20 items in
  3806 s and the faults step 3 of 3 entries in 1703 s, so it ended SIGNOFF
  PASS, and `signoff/pending` printed one row, the listed miss
  calibration_row_normal_margin. Set-up, the lint and unit steps and the
  replica configuration took the other 254 s. A CI run of c4d19dd,
  started 04:25 the same day, was cut off when the machine was restarted
  and gave nothing.
- **Where the time went.** The five macro runs at the corners started
  together with the sim run and took 29-33 minutes each (42-49 in the run
  of 1d3ded9), the sim run 14 minutes (21). The spec step took 63 minutes
  against 93. How much of this is `noopiter` (about 4 minutes a run by the
  scratch runs above) and how much is the machine was not separated: no
  run of 1d3ded9's tree was repeated on the restarted machine, and the
  machine's speed in the two runs was not measured.
- **The faults.** backoff_one failed cal_bench (9 of 14 cases missed, 1 s);
  n5_drain_vdd failed wm1_mc (-500 mV at ss, 201 s);
  calibration_row_normal_clamp failed cal_clamp_model at all five corners
  (999-1000 dies of 1000 with CLAMP) in 1700 s, its five model runs in
  two slots. The entry on bl_margin_model was not run (it runs with
  `make release`, not run in this session).
- **Figures.** Every row gave the figure of the run of 1d3ded9 to the
  digits the datasheet prints, except the array leakage at ff and 85 C,
  0.0413 uA against 0.0394 uA (periphery 0.0416 against 0.042 uA), both
  far below the 1 uA limit. The leak bench integrates a charge of about
  -6 fC over its 274 ns window, and a change of 0.5 fC in it moves the
  figure by that much; its cause (the changed operating point's start of
  the transient, or the integration of the ripple's displacement current)
  was not looked into.
- **The CI run of 38d5452 passed in 94 min 49 s (5689 s, exit 0)**, on a
  clean clone with an empty HOME, started 06:28 on 2026-12-26, the only
  job on the machine. It differs from ba85a44 in two mends and the docs:
  the solver options (`klu noopiter`), which each whole-core deck carried
  with the same comment, now stand once in the shared bench surroundings
  (`benches/core_common.spice`), which every whole-core deck includes (a
  scratch ngspice deck showed that an `.options` line in an included file
  takes effect: 30 operating-point iterations with `noopiter` in the deck
  or in an include, 7 without), and the model bench works out its
  transistor figures once for its summary and its printed lines. Replica
  configuration SIGNOFF PASS; tulse: spec 20 of 20 in 3699 s, faults 3 of
  3 in 1715 s (backoff_one 9 cases, n5_drain_vdd -500 mV at ss,
  calibration_row_normal_clamp 999-1000 dies at all five corners),
  SIGNOFF PASS; `signoff/pending` printed the one listed miss. Its
  `values.csv` and results table are the same as ba85a44's to the last
  digit, the leakage of 0.0413 uA included. The README and the datasheet
  were then written from this run.
- **CI time stays over the aim.** 95-96 minutes is inside the 120 minutes at
  which CI is cut and three times the 30 minute aim. The spec step
  (63 minutes, set by the seven macro runs of about half an hour on six
  slots) and the clamp entry's five model runs (28 minutes) are most of it.

### Account of a whole-core run

Each whole-core bench was run once at one corner with `signoff sim
signoff/tulse.toml BENCH --corner C -j 1`, five at once on the 8-core,
24 GB machine, on a scratch copy of ac6dc18 whose decks only add
ngspice's `rusage` before and after each `run` (started 13:03 on
2026-12-26, nothing else running). Parsing and expansion is the ngspice
run's lifetime less its analysis time, the operating point is the analysis
time less the transient, and memory is ngspice's largest program size.
The model and draws benches are the command benches' own wall times
(design notes, "Draws bench and timing margin").

| bench | corner | simulated (ns) | time points | parse and expansion (s) | operating point (s) | transient (s) | device loads in it (s) | memory (MB) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|
| sim | tt | 690 | 7149 | 66 | 44 | 658 | 500 | 3264 | 768 |
| macro | tt | 1610 | 16723 | 67 | 55 | 1563 | 1192 | 3750 | 1685 |
| macro, 1.5 V (after the tt run) | tt | 1610 | 16259 | 33 | 57 | 1541 | 1168 | 3750 | 1631 |
| leak (0s, then 1s) | ff | 670 + 670 | | 66 | 131 + 26 | 279 + 242 | 209 + 183 | 3743 | 744 |
| power | tt | 810 | 8015 | 68 | 47 | 725 | 552 | 3743 | 840 |
| ripplewin (search run, judged run) | ss | 430 + 430 | 4025 (judged) | not split | 77 (search) | 379 (search) | 288 (search) | 3743 | 900 |
| model (block runs, then a 90 ns read) | tt | 90 | | | | | | not measured | 359 (205 + 150) |
| draws (block runs) | tt | | | | | | | 1010 (one block run) | 225 |

The transient is 85-95 % of every whole-core run, and device loads are
three quarters of the transient: the kit's BSIM4 models are evaluated for
about 4,800 transistors (4,200 of them in the core, the rest in the kit
buffers and the Q loads) at every Newton iteration of some 10 time points
a nanosecond (7149 in the sim run's 690 ns). In the
sim run only 871 of 7149 steps sit at the 0.5 ns step limit, so the steps
follow the circuit's edges, not the limit. The operating point is 26-131 s
and parsing about 66 s, so the fixed cost is 2-3 minutes, 4-14 % of a
run, not the 5 minutes that the plan assumed. The macro runs set the CI
time. Seven of them (five corners, and ss and sf at 1.5 V) take about
28 minutes each, and a whole-core run holds up to 3.75 GB (the
calibrating benches grow by 0.5 GB during the run, the sim bench does
not), so six run at once on 24 GB and the seventh begins after the first
wave: the spec step cannot end before about two macro runs, whatever the
order.

The job count of `make test` now follows the machine: one job a core and
one for every 3.8 GB of memory, at least one. That is six on this machine
and two on a machine of 2 cores, where the spec step's CPU time (below)
does not fit in the 120 minutes of a CI run.

### Levers tried for the CI time

- **Starting from `.ic` with `uic` did not hold the stored states.** The
  trial (scratch copy of ac6dc18) set both nodes of every cell (rows 0-16),
  the slave of every control and column register and all four nodes of
  every sense register, the supplies at their t = 0 value, the bitlines,
  RBL, WWL and SAE's driver at their standby levels, and ran every
  whole-core deck with `uic`. The leak bench at ff then gave 0.020071 uA
  for the array with 0s and with 1s alike (0.041283 and 0.020901 uA from
  the operating point), so both runs ran from the same state. A 1 ns run of
  the same deck with 0s stored showed why: every periphery node without an
  `.ic` starts at 0 V, the WWL drivers pull WWL from its `.ic` level down to
  0.79 V in the first picoseconds and the wordlines rise to 0.34 V, and the
  cells sampled in rows 0, 5 and 16 held 2.03 V (a 1) after 1 ns. A state
  that holds would need an `.ic` on every node of the periphery, which is
  the operating point itself, and the lever saves only that operating
  point (26-131 s a run, partly given back by the rough start: the uic
  leak runs' transients took 287 and 289 s against 279 and 242 s). The
  macro run at tt and 1.5 V with `uic` took 1545 s of analysis against
  1598 s, and the changed start moved its result (code 3 against 2,
  3.5436 ns against 3.6556 ns, 595 mV against 638 mV). The decks keep
  their operating point.
- **Device bypass is not kept.** `.options bypass=1` beside `klu
  noopiter` (scratch copy of ac6dc18, beside the account's runs) cut the
  device loads of the macro run at tt and 1.5 V from 1168 to 943 s and its
  transient from 1541 to 1323 s (14 %), and the leak runs' transients at
  ff from 279 and 242 s to 248 and 237 s. The figures moved. The macro run
  gave 3.6550 ns and 637.41 mV against 3.6556 ns and 637.63 mV (same code,
  no errors), and the leak bench 0.042869 and 0.021853 uA of array leakage
  with 0s and 1s against 0.041283 and 0.020901 uA, and 0.037353 against
  0.041581 uA of periphery with 0s. The leak bench integrates tens of
  nanoamperes while hardly any terminal voltage moves, which is where
  bypass skips a device's evaluation and keeps its last current, and its
  figures moved most. The option stays off.
- **The clamp entry runs on the draws bench.** cal_clamp_model is judged
  on the draws bench (block runs and draws, no whole-core read), so its
  fault entry reruns five runs of 3-4 minutes at about 1 GB instead of
  five model runs with a whole-core read (28 minutes of the CI run of
  38d5452). The spec step gains the five draws runs, about 17 minutes of
  CPU.

### CI run of 614be06: green in 86 minutes

`.ci/run` on a clean clone of 614be06 with an empty HOME, started 14:00:59
on 2026-12-26, exited 0 after 5137 s (85 min 37 s). Nothing else that
simulated ran on the machine (8 cores, 24 GB), only editing, reading of
logs and one 14 s unit-test run in the faults step. `make test` gave
signoff six jobs. Both configurations ended SIGNOFF PASS,
`signoff/pending` printed the one listed miss, and every row at every
corner gave the figure of the CI run of 38d5452 to the four digits that
its datasheet prints. The CPU minutes are the machine's busy time read
from `/proc/stat` every 15 s, signoff's own work included.

| step | wall (min) | CPU (min) | mean busy cores |
|---|---|---|---|
| set-up, lint and unit tests | 0.7 | 0.9 | 1.2 |
| replica configuration | 3.8 | 17.9 | 4.8 |
| spec step of signoff/tulse.toml (20 of 20 items) | 64.2 | 342.1 | 5.3 |
| faults step of signoff/tulse.toml (3 of 3 entries) | 16.8 | 20.6 | 1.2 |
| whole run | 85.6 | 381.6 | 4.5 |

- **The spec step.** signoff started the runs in the order of the rows:
  the sim run and the five macro runs at once, the macro run at ss and
  1.5 V when the sim run ended (12 min), the one at sf and 1.5 V when fs
  ended (26 min), then the cell benches, the model, leak and power runs,
  the logic's bench and flow, the five draws runs (44-52 min) and last the
  ripple window's two runs at ss and sf (48 and 50 min), which ended the
  step. The macro runs took 26-31 minutes each. The next commit puts the
  ripple window's row ahead of the draws bench's row (next section).
- **The faults step.** backoff_one failed cal_bench (9 cases) in 3 s,
  n5_drain_vdd failed wm1_mc (-500 mV at ss) in 201 s, and
  calibration_row_normal_clamp failed cal_clamp_model (999-1000 dies of
  1000 at all five corners) in 1010 s against 1700 s in the CI run of
  38d5452. Its five draws runs ran one after another, 185-210 s each, so
  the step kept 1.2 cores busy on average. Every fault run ended far inside
  signoff's 60 minutes.
- **Still over the hour.** The 86 minutes are 10 less than the CI run of
  38d5452, all of it in the faults step (17 against 29 minutes). The spec
  step cannot end before two macro runs in a row (26-31 minutes each, the
  second wave starting after the first macro run ends) and its 342 CPU
  minutes on six slots take at least 57 minutes, so with no faster
  whole-core run (the levers above) the CI run stays near 80 minutes on
  this machine. On a machine of 2 cores the spec step's CPU time alone
  would take about 170 minutes, over the 120 at which CI is cut.

### CI run of a291ea8: green in 70 minutes

a291ea8 moves the ripple window's row ahead of the draws bench's row in
`signoff/tulse.toml`, because signoff starts its runs in the order of the
rows. `.ci/run` on a clean clone of a291ea8 with an empty HOME, started
15:27:24 on 2026-12-26, exited 0 after 4180 s (69 min 40 s), with nothing
else that simulated on the machine (editing and log reading only). Both
configurations ended SIGNOFF PASS and every row at every corner gave the
same figure as the run of 614be06, in every digit of values.csv.

| step | wall (min) | CPU (min) | mean busy cores |
|---|---|---|---|
| set-up, lint and unit tests | 0.6 | 0.5 | 1.1 |
| replica configuration | 3.5 | 17.5 | 4.7 |
| spec step of signoff/tulse.toml (20 of 20 items) | 48.9 | 275.0 | 5.6 |
| faults step of signoff/tulse.toml (3 of 3 entries) | 16.6 | 19.8 | 1.2 |
| whole run | 69.7 | 312.9 | 4.5 |

- **The ripple window's runs started at 36 minutes** (48 and 50 in the
  run of 614be06) and ended at 48-49 minutes, beside the macro run at sf
  and 1.5 V, which started at 22 minutes and ended the step.
- **The machine was faster.** The macro runs took 22-26 minutes (26-31 in
  the run of 614be06), the sim run 10 minutes (12) and the draws runs
  about 170 s (215-240 s), with the same decks, and the spec step took 275
  CPU minutes against 342 for the same simulations. So most of the 15
  minutes between the two runs is the machine's speed on the day, and the
  row order's share is the few minutes by which the ripple window's runs
  no longer end the step. On a day like that of 614be06 this tree is
  expected to take about 80 minutes (an estimate from the two runs).
- **The faults step** was the same as before: backoff_one 9 cases,
  n5_drain_vdd -500 mV at ss, calibration_row_normal_clamp 999-1000 dies
  at all five corners, 997 s in all, the clamp entry's five draws runs
  one after another.
- **After this run** the tree changed in its documents, in the Makefile's
  comment on memory and the place of the leak target, and in
  `benches/errormodel.py`, which now works out the model's summary once
  for its printed lines. No CI run was made on those commits. The unit
  tests passed (251) and `signoff sim signoff/tulse.toml draws --corner
  tt` printed the same lines as this run's draws bench at tt.

### Failures met while bringing the CI time down

- **`make setup` did not build the calibration logic's Verilator model.**
  `setup` listed `$(COSIM)` before the Makefile defined it, and make
  expands a rule's prerequisites as it reads them, so the list got an
  empty word. `make -n setup` on a fresh clone showed no vlnggen step with
  the Makefile of ac6dc18 and three with the mended one. `make test` and
  the targets that calibrate list the model themselves, which is why it
  went unseen. COSIM is now defined at the top.
- **A whole-core run's memory was put down to the kit's models.** The
  Makefile's comment (and the tool notes) said that a run holds 2.8 GB
  before its circuit. A block run of part of the periphery held 1.0 GB
  with the same model header, so the memory follows the transistor count,
  and the comment now says so.
- **The clamp entry got one job in the faults step.** The design notes of
  the CI run of 1d3ded9 expected two jobs for each of three entries, but
  the five draws runs ran one after another in both CI runs above. The
  step still ends in 17 minutes, far inside the 60 minutes of a fault run.

### What is left for the CI time

The two CI runs took 70 and 86 minutes on this machine. A machine of the
same kind that is 1.5 times slower would take 105-129 minutes, at or over
the 120 at which CI is cut, so the CI time is not yet safe. Two levers
were seen but not tried in this round.

- The clamp entry's five draws runs run one after another, 185-210 s
  each, while the faults step keeps 1.2 of 8 cores busy. The draws bench's
  block runs are 16 independent decks of about 1 GB each. Running three
  of them at once inside the bench would use those idle cores (and some of
  the 2.7 cores left idle on average in the spec step), by estimate about
  10 minutes off the faults step. It changes no figure, but it puts three
  ngspice runs into one of signoff's jobs.
- A run's memory grows with its transistor count (about 1.0 GB for a block
  run, 3.3 GB at the start of a whole-core run of about 4,800
  transistors), because every instance of the kit's MOSFET subcircuit
  carries its own copies of the binned model cards. At 3 GB a run, eight
  whole-core runs would fit on 24 GB and the seven macro runs would make
  one wave, but the models and their loading are the kit's and signoff's.

The CI runs with the drawn array (30cd307, 1187266, 927433a and 4f1fc70)
are recorded under "Array as drawn".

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
- After calibration, with the replica extracted, the edge still lands
  between the replica bitline's fall and SAE at every corner (ss: replica
  bitline through VDD/2 at 352.15 ns, edge centred at 352.36 ns, SAE at
  352.85 ns), and VDD at SAE is at the ripple's low level. The window
  margin is 684 (tt), 627 (ss, code 4), 721 (ff), 617 (sf, code 2) and
  660 mV (fs) (ripplewin, signoff run of 2d6436b). CI keeps sf and ss.

## Replica timing and calibration

The calibration can only choose a code if, at some code in 2..7, SAE comes
before the weak calibration row's bitline is well below the sense trip.
The firing time is the replica's own time plus the chain (wordline gates,
detector, SAE driver) less the lead of RWL over WL. Each attempt below was
judged by the first code at which the calibration row reads 1.

1. **First cut: no code can fail.** RWL came through a dummy decoder path
   with the wordlines, replica cells had the array cell's read stack and
   the MIM load was 14 x 14 um. Every '0' bitline was at 6-27 mV when SAE
   rose (sim, code 3, CI run of a276f85, schematic), because a cell of
   173 uA reaches the trip in about 0.17 ns and the chain took about
   0.5 ns.
2. **RWL from the read enable, array read stack in the replica: code 1
   already fails.** RWL became one inverter on the read enable, leading WL
   by 0.36 ns at tt and 0.57 ns at ss. The replica cells were then too
   strong against the calibration cells (a fit of x gave about -0.05 at tt
   and -0.11 at ss), so the calibration would end at k = 1 with CLAMP
   (scratch calibration-read bench at tt and ss, schematic).
3. **Replica cells with the calibration cell's read stack: first failing
   code 5 at tt, 7 at ss, 4 at ff.** The replica cells' N1 and N2 went to
   0.57 um, as in tulse_ccell, with a 15 x 15 um MIM (scratch bench,
   schematic). ss sat at the edge of CLAMP.
4. **The drawn replica path: CLAMP at all five corners.** With the
   capacitance-only extraction in place of the schematic, no code failed
   (cal bench). At code 7 the '0' bitline was at 236 mV (tt), 82 mV (ss),
   397 mV (ff), 64 mV (sf) and 339 mV (fs) when SAE rose. The drawn
   bitline carries 58 fF of wiring where the schematic had 10 fF, and the
   code wordlines carry 6-15 fF each.
5. **A smaller MIM alone: still CLAMP at tt, ss and ff.** With 13 x 13 and
   12 x 12 um the code-7 bitline rose only to 354 and 424 mV at tt, 152 and
   205 mV at ss (cal bench, extracted). A straight-line fit of WL-to-SAE
   against C_RBL at code 7 leaves 0.17 ns at tt, 0.30 ns at ss and 0.16 ns
   at ff at zero load. That is chain less lead, more than half of the
   calibration row's time to the trip (about 0.30, 0.44 and 0.24 ns), and
   it grows at ss with the logic, so no load puts the first failure inside
   2..7 at every corner.
6. **Two more stages of lead: the first failing code no longer depends on
   the corner.** Reads now reach WLEN two stages (one long-channel
   inverter and one normal) after RWL sees the read enable, and PRE_N's
   enable takes the delayed signal too (RWL still turns the precharge off
   first). The lead grew to 0.45 ns at tt, 0.72-0.88 ns at ss and
   0.36 ns at ff. With a 10 x 10 um MIM the first failing code was 3 at
   tt, ss and ff alike (cal bench, extracted). A 9 x 9 um MIM left the
   drawn MIM's plate unconnected in the extraction, and that run was
   dropped.
7. **Chosen: 12 x 12 um MIM.** The first failing code is 5 at tt, sf and
   fs and 6 at ss and ff, so calibration chooses code 3 or 4 with neither
   FAULT nor CLAMP (cal bench at the five corners, extracted replica, with
   the 100 mV ripple running through the calibration). All 16 calibration
   cells fail at the same code, as expected with nominal devices. At the
   failing code the calibration bitline was at 631 mV (tt), 416 mV (ss),
   888 mV (ff), 337 mV (sf) and 724 mV (fs) when SAE rose. A v4 variant
   that switched the code groups at the replica cells' footers (scratch,
   tt only, first failure at code 4) was not carried on, because the drawn
   row already had the gated wordlines.

A 10 x 10 um MIM would load the replica bitline less, but its first
failing code of 3 leaves room for only one code of drift before CLAMP, and
the cross runs (next section but one) show the first failing code moving by
one code between the ends of the supply and temperature range at a fixed
process (tt: 5 at 1.98 V and 85 C, 4 at 1.62 V and -20 C). The 12 x 12 um
MIM puts the first failure in the middle of the range, at 353 fF of C_RBL
(power bench).

The ripple runs through the calibration reads, so reads at the low supply
phase (here codes 1 to 4) and at the high phase (codes 0 and 5 to 7) see
different timing, which is what a die in the patch would see.

## Replica path as drawn

- **Code steps of 1.0-1.1 % at ff and sf.** Every code group had the same
  wordline inverter (1.26/0.64 um) whatever its load, so the group of four
  cells and the N0 group of six rose later than the groups of one and two.
  From code 3 (groups of one and two) to code 4 (group of four) one cell
  was added but its wordline came late, and SAE moved by only 1.0 % at sf
  (replica bench, extracted, replica config). Each group's inverter is now
  sized for its load, about 0.3 um of PMOS for each cell gate (N0 2.0/1.0,
  group of one 0.42/0.42, two 0.64/0.42, four 1.26/0.64 um). The least step
  is now 2.5 % (sf) and the largest 7.2 % (tt, code 0 to 1) in the same run.
- **A 9 x 9 um MIM came out of the extraction with a floating node.** The
  scratch run at 9 um reported a singular matrix at a MIM node and had no
  net named rbl; the cause in the script's MIM wiring was not isolated. The
  chosen 12 x 12 um MIM passes DRC and LVS.

With the 14 x 14 um MIM that the drawn array needs (next section), `signoff
run signoff/replica.toml` in the CI run of 1187266 ended SIGNOFF PASS, and
its planted fault of two swapped code wires failed LVS. On the
capacitance-only extraction every code fires SAE sooner than the one
before it at all five corners. The least step is 3.92 % (tt), 3.88 % (ss),
3.42 % (ff), 2.99 % (sf) and 4.29 % (fs), against the project's 2 %.

## Array as drawn

`layout/tulse_array.tcl` draws tulse_cell and tulse_ccell once each and
places them 16 columns by 17 rows. The devices come from the kit's
generators with the replica's calls (nf 1, no guard ring, gate contact at
the top or bottom) and the replica's orientation, so the read stack of the
array and of the replica are the same drawn devices. A cell has three
device columns: N6 over N1 at the left, P1, N2 and N5 in the middle and
P2, N3 and N4 at the right. The gate contacts of P1 and N2 face each other
in the channel under the PMOS and are joined there, and N5's gate is N2's
poly carried down, so the middle column is QB's gate. The right column is
Q's gate in the same way. The drains cross over in metal2 (Q across the
channel, QB up the right edge and across above it), BL runs down the cell's
left edge on metal2, and WL and WWL cross the row on metal3. Rows are
mirrored in pairs, so that each VSS and VDDA rail with its taps is shared,
and two metal2 straps at the left join the rails. The cell is 3.6 x 6.2 um
(22.3 um2, the script's pitch, not a signoff figure) and the array
6353.4 um2 (signoff's area figure), 24.8 um2 for each of the 256 user
bits. It passes Magic's DRC, the kit's KLayout deck
and netgen LVS (`signoff run signoff/array.toml`).

- **Same-net notches beside the gate joins.** The first cut put 0.32 um
  via pads 0.1 um beside the 0.29 um gate joins, joined by 0.23 um jogs,
  which left metal1 notches under 0.14 um (Magic DRC on tulse_cell,
  met1.2). The jogs are now as tall as the pads, and the WWL via moved
  onto its own vertical.
- **Tap enclosure at the cell edge.** Taps drawn to the cell's edge meet
  the next cell's, but at the array's left and right edges the n-well
  enclosed them by nothing. The taps now stop 0.2 um short of the edge.
- **Ports labelled only inside the cells.** `signoff extract` refused the
  first array because its port labels lay on shapes of the cells, not of
  the top cell. Each port now has a short stub of its own in the top cell.
- **A short N2 left no room for two vias.** In tulse_ccell, N2 is 0.57 um,
  and the Q via at its drain and the F via at its source stood 0.12 um
  apart (Magic DRC on tulse_ccell, met1.2 and met2.2). The F via moves below the
  diffusion when the device is short.

The array's own bench (`benches/array.sp`) simulates the extracted array
alone with its 16 columns, about 2,700 transistors, for 6 ns. A run took
88 and 94 CPU seconds at tt and ss on the coupled extraction with KLU
(about 210-245 s without KLU), so the five corners take about 8 CPU
minutes, and the spec step of `signoff/array.toml` took 132 s of wall
time in the CI run of 30cd307.

The array configuration has one row of its own. It times the far cell's
read of '0' (row 16, column 0) into the drawn bitline precharged to the
supply, with the column's other 16 cells holding '1', from WL16 at half
the supply to the bitline 150 mV below the sense trip. Its limit at each
corner is WL to SAE at the calibrated code in the read-access budget of
the CI run of a291ea8 (estimated wire, 12 x 12 um MIM), which is tighter
than the budget of the drawn design. The bench also prints the far user
cell's read (row 15) without a row. In the CI run of 1187266 (`signoff
run signoff/array.toml`, coupled extraction, capacitance only) the
configuration ended SIGNOFF PASS, and its planted fault of two exchanged
wordlines failed LVS.

| corner | far read, row 16 (ns) | limit (ns) | far user cell, row 15 (ns) |
|---|---|---|---|
| tt | 0.415 | 0.521 | 0.295 |
| ss | 0.662 | 0.952 | 0.463 |
| ff | 0.279 | 0.343 | 0.203 |
| sf | 0.463 | 0.718 | 0.348 |
| fs | 0.616 | 0.729 | 0.417 |

### The drawn bitline against the estimate

The replica's load ratio was sized against an estimated 10 fF of wire on
each bitline. The extraction (capacitance only, array configuration of
the CI run of 1187266) carries 2150 fF of wiring over the whole array and
23.6 fF on BL0 (every capacitor that touches it, coupling ones counted in
full), 2.4 times the estimate. The
largest parts are the coupling to the cells' own Q (5.8 fF) and QB (5.3
fF, mostly the neighbouring cell's QB line beside the bitline), VSS
(3.0 fF), F (2.5 fF), the wordlines crossing above (2.2 and 1.8 fF) and
VDDA (1.8 fF). The model's two-point measure of C_BL, wire and
junctions together, gives 44.7 fF at tt on the drawn wire (draws bench,
tt), against about 31 fF on the estimate. WL0 carries 16.7 fF and WWL0
20.4 fF, against 10 fF each.

That is far more than the 15 % at which the replica load must be resized.
The first failing code of the start-up calibration moved two or three
codes down, towards CLAMP, with the 12 x 12 um MIM. A 14 x 14 um MIM puts
it back at 4 or 5 (cal bench, whole core with both drawn blocks extracted,
scratch runs of `signoff sim signoff/tulse.toml cal` at each corner, 100 mV
ripple through the calibration).

| corner | estimated wire, 12 x 12 um MIM (CI run of a291ea8) | drawn array, 12 x 12 um MIM | drawn array, 14 x 14 um MIM (chosen) |
|---|---|---|---|
| tt | 5 | 3 | 4 |
| ss | 5 | 3 | 5 |
| ff | 5 | 2 | 4 |
| sf | 4 | 2 | 4 |
| fs | 5 | 2 | 4 |

At ff, sf and fs the first failing read with the 12 x 12 um MIM lost only
one or two bits (columns 0 and 15), while the next code failed in all 16.
The replica path with the 14 x 14 um MIM passes DRC and LVS, takes
1378.4 um2, and its least code step is 2.99 % at sf (3.42-4.29 % at the
other corners), against the 2 % row (`signoff run signoff/replica.toml`
on a scratch copy). A 15 x 15 um MIM was not simulated; by the same
scaling it would put the first failing code at 5 or 6.

### What moved with the drawn array

Every row of `signoff/tulse.toml` holds with both drawn blocks extracted
(CI run of 30cd307), except the stretch row of 4 ns access, which is now
missed by 0.03 ns at ss and stands in `signoff/pending`. The table sets
the worst figures beside those of the CI run of a291ea8 (estimated
bitline wire, 12 x 12 um MIM). The cell rows (rsnm, rsnm_mc, wm1_mc) and
the logic's rows do not depend on the array's wiring and gave the same
figures.

| row | a291ea8 | 30cd307 | why it moved |
|---|---|---|---|
| read_access | 3.79 ns (ss) | 4.03 ns (ss) | WL to SAE from 0.95 to 1.16 ns: the calibration keeps SAE two codes after the slower calibration row |
| bl_margin | 608 mV (sf) | 602 mV (sf) | the same calibration point on a slower bitline |
| chosen code (tt, ss, ff, sf, fs) | 3, 3, 3, 2, 3 | 2, 3, 2, 2, 2 | first failing code 4, 5, 4, 4, 4 with the 14 x 14 um MIM, against 5, 5, 5, 4, 5 |
| active_power | 0.268 mW | 0.296 mW | C_RBL from 353 to 464 fF, and more bitline charge in the array (1.09 to 1.47 pJ a cycle) |
| leakage (array, ff) | 0.0413 uA | 0.0403 uA | not looked into |
| bl_margin_ripple_window | 617 mV (sf) | 614 mV (sf) | as bl_margin |
| model_access | 3.9 % (ss) | 3.1 % (fs) | the model's block runs carry the drawn wiring |
| bl_margin_model | 620 mV (sf) | 634 mV (sf) | the model's chosen codes are one or two lower, so its SAE comes later |
| model timing margin (printed) | 37 ps (sf) | 108 ps (sf) | as bl_margin_model |
| pattern_errors_1v5 access (stretch, printed) | 5.17 ns (ss) | 5.68 ns (ss) | as read_access |

A cycle of the power bench at tt took 5.37 pJ with the estimated bitline
wire and the 12 x 12 um MIM (CI run of a291ea8): 1.09 pJ in the array,
0.58 pJ to recharge the replica bitline and 3.69 pJ in the rest of the
periphery. The periphery's share was 3.70 pJ in the CI run of 30cd307,
and the sense register of its own added about 0.1 pJ to it (3.79 of
6.01 pJ, CI run of 4f1fc70). The first cut's 0.6 pF replica load took
about 2 pJ of 5.6 pJ.

### Read access at ss against the stretch row

- **The stretch row of 4 ns access was missed at ss (4.03 ns, CI run of
  30cd307).** The drawn bitline lengthened WL to SAE from 0.95 to 1.16 ns,
  and the calibration keeps SAE two codes after the calibration row, so
  no change to the replica's load takes that back. Of the rest, SAE to Q
  took 0.69 ns. The sense register was tulse_dff, whose slave passes a
  read of 1 to S through a minimum hvt PMOS, and S also carries the
  register's output inverter. With the register alone in a column at ss
  (1.62 V, -20 C, SAE from a kit buffer loaded by the other 15 registers,
  Q loaded by a dfxtp_1 and 10 fF), Q rose 0.60 ns after SAE and fell
  after 0.43 ns, and S alone took 0.34 ns to rise.
- **Fix: a sense register of its own (`netlist/tulse_sreg.spice`,
  db045d4).** Its slave gates are 0.84 um (NMOS) and 1.68 um (hvt PMOS),
  the master inverter that drives them is 1.26/0.64 um, and the output
  inverter, which drives only the Q driver, is 1.26/0.84 um. The local
  clock is tulse_dff's, so SAE sees the same load. In the same block run
  Q rises after 0.44 ns and falls after 0.41 ns. The model's sense block
  run (SAE bisected in 5 ps steps) gives the same capture time for row 0
  and 5 ps more for the calibration row, which the larger master inverter
  puts on MD. A wider Q driver PMOS alone (3.36 um) gained 26 ps on the
  rise and lost 28 ps on the fall, and was not kept.
- **Result:** the macro bench at ss (scratch run of db045d4, `signoff sim
  signoff/tulse.toml macro --corner ss`) reads with 0 errors in 3.85 ns:
  CLK to WL 2.20 ns, WL to SAE 1.15 ns and SAE to Q 0.50 ns, at code 3
  with a bitline margin of 647 mV, as before. The run took 52 minutes with
  five other whole-core runs beside it. The CI run of 1187266 gave the
  same figures at ss and 1.62-3.85 ns of access over the five corners,
  SAE to Q from 0.21 ns (ff) to 0.50 ns (ss). At fs the first failing code
  rose from 4 to 5, so the chosen code is 3 and WL to SAE fell from 1.01
  to 0.89 ns, with a bitline margin of 650 mV (737 before). A likely
  cause, not checked by a run of its own, is that the wider slave gates
  load CK and CKB more, so the master closes a little later after SAE,
  most at fs with its slow PMOS. Active power rose from 0.296 to 0.300 mW.
- **The split at tt and ss.** Against the CI run of a291ea8 (estimated
  bitline wire, WL to SAE 0.52 ns at tt and 0.95 ns at ss), WL to SAE grew
  by 0.18 ns at tt and 0.20 ns at ss (0.70 and 1.15 ns in the CI run of
  4f1fc70), because the drawn bitline is slower and the calibration keeps
  SAE two codes after the calibration row's read. The sense register of
  its own took SAE to Q from 0.69 to 0.50 ns at ss and from 0.36 to
  0.28 ns at tt. CLK to WL is 1.28 ns at tt and 2.20 ns at ss in the CI
  run of 4f1fc70.

### Whole-core run time with the drawn array

The extraction holds 12,204 capacitors, 9,927 of them between two signal
nets, where the schematic array had 68 estimated wire loads. The sim bench
at tt was run with ngspice's `rusage` around its `run`, on a scratch copy
of 2fe3e66 (estimated wire loads) and of the drawn array with the coupled
extraction, both at once on the 8-core machine from 22:36 on 2026-12-26
with two other whole-core runs beside them, and then the drawn array with
the coupling lumped to ground, with two whole-core runs and some block
runs beside it.

| array | parsing and expansion (s) | operating point (s) | transient (s) | device loads in it (s) | time points | access (ns) |
|---|---|---|---|---|---|---|
| schematic, estimated wire | 43 | 58 | 661 | 501 | 7149 | 2.126 |
| drawn, coupled extraction | 35 | 55 | 867 | 597 | 7113 | 2.255 |
| drawn, coupling lumped to ground | 34 | 75 | 704 | 531 | 7220 | 2.256 |

The fixed cost did not move, but the coupled extraction made the
transient 31 % longer, mostly in the matrix factor and solve (160 s to
270 s), because each coupling capacitor joins two nets that no device
joins. At that rate the spec step would grow from 49-64 to about 62-81
minutes. `scripts/lump_coupling.py` therefore replaces every capacitor
between two signal nets by one from each net to VSS, at its whole value,
and merges each net's capacitors to a supply into one. The whole-core
benches simulate that netlist (`extracted` in `signoff/tulse.toml`, made
by `make layout` from signoff's extraction), and the transient is 7 %
longer than with the estimated wire. The access moved by 0.7 ps, and the
error count stayed at zero. The lumped netlist counts each coupling
capacitor on both its nets, so it holds more capacitance than the coupled
one, and it is pessimistic where both nets fall together. The array's own
configuration, `signoff/array.toml`, keeps the coupled extraction.

### CI run of 30cd307: green in 101 minutes

`.ci/run` on a clean clone of 30cd307 with an empty HOME, started 23:37:56
on 2026-12-26, exited 0 after 6062 s (101 min 2 s), with nothing else
simulating on the machine (a clean-clone `make setup` and unit tests of
the next commits, a few CPU minutes, ran beside it at about 85 minutes).
The three configurations ended SIGNOFF PASS. CPU time was not taken.

| step | wall (min) |
|---|---|
| set-up, lint and unit tests, both layouts and the lumped extraction | about 2 |
| array configuration (DRC, LVS, five far-read runs, wordline fault) | about 3 |
| replica configuration | about 5 |
| spec step of signoff/tulse.toml (20 of 20 items) | 70.5 |
| faults step of signoff/tulse.toml (3 of 3 entries) | 22.0 |

- **The macro runs took 33-38 minutes** (22-26 in the CI run of a291ea8,
  26-31 in that of 614be06), so the first wave of five ended 33-38
  minutes into the spec step and the runs at 1.5 V, the ripple window's
  and the rest followed. The sim run at tt took 15.5 minutes (10 and 12).
  The lumped extraction accounts for about 7 % of that (sim at tt with
  `rusage`, section above), and the rest is the machine's speed on the
  day: the estimated-wire sim run at tt took 762 s in the scratch timing
  above, against 10 minutes in the CI run of a291ea8.
- **The faults step took 22 minutes** (17 before): the five draws runs
  of the calibration-row fault, one after another, took 243-291 s each.
  The model's block runs now run two at a time (5d34a20), which gives the
  same figures in every digit (draws bench at the five corners, model
  bench with its transistor read at tt) and a draws run of 129 s at tt
  alone (191-240 s one at a time); no CI run covers that
  commit yet. Two at a time because a third block run of about 1 GB would
  not fit beside five whole-core runs of 3.75 GB in 24 GB.
- **Faults:** backoff_one 9 cases missed; n5_drain_vdd -500 mV at ss;
  calibration_row_normal_clamp 1 (ff), 581 (fs), 637 (tt), 707 (sf) and
  999 (ss) dies of 1000 with CLAMP, against 999-1000 with the estimated
  wire. The array's wordline fault failed LVS.
- **First try:** a CI run of c1a2a45 was stopped after its array
  configuration failed the wordline fault's build. `make layout` then
  also made the lumped extraction, which runs signoff's LVS, so under the
  fault the build itself failed, which signoff counts as no catch. The
  lumped extraction is now its own target (`make lumped`).

The run is inside the 120 minutes at which CI is cut, by 19 minutes. A
machine 1.2 times slower would reach the cut.

### CI run of 1187266: passed in 122 minutes, over the cut

`.ci/run` on a clean clone of 1187266 (the sense register of its own)
with an empty HOME, started 04:58:11 on 2026-12-27 under `/usr/bin/time`,
exited 0 after 7321 s (122 min 1 s), with 37,027 s of user and 384 s of
system CPU time (624 CPU minutes, 5.1 cores on average). Nothing else
simulated on the machine during the spec step. Two sim runs at tt (below)
ran beside the faults step and its last minutes.

| step | wall (min) |
|---|---|
| set-up, lint and unit tests, layouts, lumped extraction, array and replica configurations | about 10 |
| spec step of signoff/tulse.toml (20 of 20 items) | 96.9 |
| faults step of signoff/tulse.toml (3 of 3 entries) | 15.0 |

- **The macro runs took 41-48 minutes** (33-38 in the CI run of 30cd307)
  and the sim run at tt 19 minutes (15.5). The two runs at 1.5 V started
  when the sim run and the first macro run ended, and took about 50
  minutes each, so the last of them ended about 92 minutes into the spec
  step, and the ripple window's two runs, which found no free slot until
  about 71 minutes, ended with the step.
- **The machine was slower on the day.** After the CI run's spec step the
  sim bench at tt ran on ab9e569 and on db045d4 side by side (`signoff
  sim signoff/tulse.toml sim --corner tt` under `/usr/bin/time`, scratch
  clones): 1280 and 1317 CPU seconds, with the same errors (0) and an
  access of 2.258 and 2.176 ns. The sense register's 16 larger slaves
  cost about 3 % of a whole-core run, and the rest of the 23-27 % is the
  machine.
- **The faults step took 15 minutes** (22 before), the first CI run with
  the model's block runs two at a time.
- **Faults:** backoff_one 9 cases missed; n5_drain_vdd -500 mV at ss;
  calibration_row_normal_clamp 0 (ff), 391 (sf), 583 (fs), 639 (tt) and
  999 (ss) dies of 1000 with CLAMP. The array's wordline fault failed LVS.

The run is two minutes over the 120 minutes at which CI is cut. A CI
machine as fast as on the day of the run of 30cd307 would take about 100
minutes, but nothing in this tree brings the spec step under the two
back-to-back waves of macro runs that six slots allow.

### CI run of 927433a: passed in 142 minutes, over the cut

`.ci/run` on a clean clone of 927433a (the mended model, `make dies`, the
same circuits as 1187266), empty HOME, under /usr/bin/time: exit 0 in
8552 s, 42658 s user and 407 s system time (718 CPU minutes). The three
configurations ended SIGNOFF PASS. The spec step of `signoff/tulse.toml`
passed 20 of 20 in 6311 s and the faults step caught 3 of 3 in 1608 s.
Every transistor figure equals that of the CI run of 1187266. The model
and draws benches took longer (draws 270-380 s a corner against 190-225
s), because the column run now reads the calibration row too and its
decks carry the decoder stage and 30 more cells. The faults step shared
the machine with the draws bench and five whole-core runs of `make dies`
(four tt dies and the rerun ss die), started from 13:25 while the spec
step was ending, so its 27 minutes (15 in the run of 1187266) are not
those of a quiet machine. Under the planted calibration-row fault the
draws bench ended 10 (tt), 996 (ss), 315 (fs) and 0 (ff, sf) dies of 1000
in CLAMP, so cal_clamp_model caught it, and the model's least margin was
151-375 mV.

### CI run of 4f1fc70: passed in 101 minutes

`.ci/run` on a clean clone of 4f1fc70 (each column's capture spread in
the model, same circuits), empty HOME, under /usr/bin/time: exit 0 in
6076 s, 28729 s user and 347 s system time (485 CPU minutes), with
`signoff run -j 6` on each configuration on the machine of 8 cores and
24 GB. The three configurations ended SIGNOFF PASS. The spec step of
`signoff/tulse.toml` passed 20 of 20 in 3860 s (64 minutes) and the
faults step caught 3 of 3 in 1838 s (31 minutes). The run is 19 minutes
under the 120 minutes at which CI is cut and over three times the
30 minute aim.
Beside it ran only the unit tests and the model's judgement of the
recorded dies, a few CPU seconds each. Every transistor figure equals
that of the CI run of 927433a. The clean-clone run of 8c63cc4 had taken
82.5 minutes and 417 CPU minutes. The faults step gives its one slot to
the calibration-row fault, which reruns the draws bench at the five
corners one after another, 330-430 s each, and the two
capture decks add about 70 CPU seconds to each of them. Under that fault
the draws bench ended 4 (tt), 966 (ss), 115 (fs) and 0 (ff, sf) dies of
1000 in CLAMP, so cal_clamp_model caught it, and the model's least margin
was 174-380 mV. The timing margin went negative under the fault (-31 to
-205 ps). The fault entry on bl_margin_model is a listed miss and runs
only with `make release`, which was not run.

## Calibration logic in ngspice

- **One input vector could not carry the logic's 41 input bits.** ngspice's
  Verilator shim (vlnggen) sets an input bit with a shift of a C int, so a
  port wider than 32 bits loses its upper bits. The wrapper
  (`benches/cal/tulse_cal_cosim.v`) takes two input vectors, control
  (9 bits) and data (32 bits), and gives one output vector. The Makefile
  checks the port order in the headers that vlnggen writes.

## Cross runs: calibrated at one end of the range, read at the other

`make cross` (`scripts/cross.py -j 5`, on 2d6436b, extracted replica) runs
the cal bench at 1.98 V and 85 C and at 1.62 V and -20 C at each process
corner, then the fixed-code sim bench at the other end with the chosen
code. Each case is held to zero errors and 150 mV of bitline margin.

| process | calibrated at | code | read at | errors | bl margin (mV) | result |
|---|---|---|---|---|---|---|
| tt | 1.98 V, 85 C | 3 | 1.62 V, -20 C | 0 | 566 | pass |
| tt | 1.62 V, -20 C | 2 | 1.98 V, 85 C | 0 | 781 | pass |
| ss | 1.98 V, 85 C | 4 | 1.62 V, -20 C | 0 | 578 | pass |
| ss | 1.62 V, -20 C | 3 | 1.98 V, 85 C | 0 | 765 | pass |
| ff | 1.98 V, 85 C | 3 | 1.62 V, -20 C | 0 | 645 | pass |
| ff | 1.62 V, -20 C | 4 | 1.98 V, 85 C | 8 | 523 | FAIL |
| sf | 1.98 V, 85 C | 3 | 1.62 V, -20 C | 26 | 487 | FAIL |
| sf | 1.62 V, -20 C | 2 | 1.98 V, 85 C | 0 | 762 | pass |
| fs | 1.98 V, 85 C | 3 | 1.62 V, -20 C | 0 | 601 | pass |
| fs | 1.62 V, -20 C | 3 | 1.98 V, 85 C | 0 | 704 | pass |

Eight of ten cases pass in that run. The two failures turned out to be
an error of the sim bench's time-step control, not of the circuit.

- **Calibrated hot, read cold at sf, and calibrated cold, read hot at ff:
  whole words of '0' read as 1.** At ff every '0' bit of the first read
  (row 0) was lost, and at sf 26 '0' bits of five reads, at both ripple
  levels. Only bits whose output had to fall from 1 failed, and the
  bitline was already far below the trip when SAE rose (bl_margin 523 and
  487 mV over the run). Failing and passing reads did not sort by the time
  from the bitline's trip crossing to SAE (227-312 ps in failing reads,
  160-300 ps in passing ones at sf), and a replay of the failing read at
  450 ns (BL, SAE and VDD from the raw file as sources, one skewed
  inverter and register each) captured correctly.
- **Cause: time steps of 130-200 ps through the capture.** The sim bench
  runs `.tran 0.5n` with the default truncation tolerance (trtol 7). A
  rerun of the sf case with the column's register nodes saved reproduced
  the failure and showed the solver stepping across SAE's rise in two or
  three points, with the master node of the register at 0.84 V when its
  clock rose, after which the keeper pulled it back. The same run with a
  20 ps step limit (stopped at 475 ns) or with `.options trtol=1` (the
  whole run) reads every word correctly, and then the register's master has settled about 150 ps
  before its clock rises. The coarse run also placed SAE about 0.1 ns late
  in that read.
- **Both cases pass at the tighter tolerance.** With `.options trtol=1` in
  both the cal run and the sim run (scratch copies of the make cross
  decks), sf calibrated at 1.98 V and 85 C again chooses code 3 and reads
  at 1.62 V and -20 C with 0 errors and 585 mV (access 3.07 ns), and ff
  calibrated at 1.62 V and -20 C again chooses code 4 and reads at 1.98 V
  and 85 C with 0 errors and 668 mV (access 1.50 ns).
- **The macro bench is not affected in the runs checked.** The CI macro
  decks at sf and ss rerun with `.options trtol=1` gave the same figures
  as CI within 0.02 ns and 1 mV (sf: code 2, 0 errors, 3.14 ns, 608 mV; ss:
  code 3, 0 errors, 3.80 ns, 649 mV). The other whole-core benches were
  not rerun at the tighter tolerance.
- **The fix: the sim and cal benches run at trtol=1.** Both decks now
  carry `.options trtol=1`. `make cross` on 509ac3d, which makes that
  change (`scripts/cross.py -j 5`, 38 minutes beside other lighter jobs,
  extracted replica), passes all
  ten cases, each at the same code as in the first run. The figures equal
  those of a scratch clone of 7bac64e with the same option:

  | process | calibrated hot, read cold: code, errors, margin | calibrated cold, read hot: code, errors, margin |
  |---|---|---|
  | tt | 3, 0, 625 mV | 2, 0, 844 mV |
  | ss | 4, 0, 617 mV | 3, 0, 820 mV |
  | ff | 3, 0, 640 mV | 4, 0, 669 mV |
  | sf | 3, 0, 585 mV | 2, 0, 835 mV |
  | fs | 3, 0, 669 mV | 3, 0, 762 mV |

  The sim bench's access also comes out 0.2-0.3 ns shorter at trtol=1 (tt
  cold 2.86 against 3.06 ns, ss cold 3.68 against 3.96 ns). The macro,
  leak, power and ripple-window benches keep the default tolerance. The
  macro decks at sf and ss gave the same figures at both tolerances (see
  above), and the other three were not rerun at trtol=1.
- `scripts/cross.py` at first gave up on a sim run that missed its row,
  because signoff exits non-zero then, and printed "did not run" for these
  two cases. It now reads the errors and margin of a run that finished;
  the two rows above came from the same raw files through the script's own
  functions.

- **With the drawn array** (db045d4, both drawn blocks extracted, 14 x 14
  um MIM, the sense register of its own), `make cross` with five jobs took
  79 minutes beside one other whole-core run and passed all ten cases.
  Calibration chose code 2 or 3 everywhere, one lower than on 509ac3d in
  six cases, and the least margin was 604 mV (sf, calibrated hot and read
  cold).

  | process | calibrated hot, read cold: code, errors, margin | calibrated cold, read hot: code, errors, margin | result |
  |---|---|---|---|
  | tt | 2, 0, 657 mV | 2, 0, 821 mV | pass |
  | ss | 3, 0, 652 mV | 3, 0, 804 mV | pass |
  | ff | 2, 0, 663 mV | 3, 0, 681 mV | pass |
  | sf | 2, 0, 604 mV | 2, 0, 805 mV | pass |
  | fs | 2, 0, 717 mV | 2, 0, 845 mV | pass |

## Crossings of the ranges

Each block's shortest bench ran once at slow and cold with the high
supply (ss, 1.98 V, -20 C) and at fast and hot with the low supply (ff,
1.62 V, 85 C), on 2d6436b, with `signoff sim` and its own `--out` under
`build/crossings`.

| block and bench | ss, 1.98 V, -20 C | ff, 1.62 V, 85 C | source |
|---|---|---|---|
| cell: rsnm / rsnm_mc / wm1_mc (mV) | 425 / 328 / 496 | 317 / 213 / 556 | schematic, 40 samples |
| cell: read current, cell / calibration cell (uA) | 197-217 / 123-142 | 131-148 / 87-102 | schematic, 40 samples |
| whole core: cal bench | code 4 (first failure 6), no FAULT or CLAMP | code 3 (first failure 5), no FAULT or CLAMP | extracted replica |
| whole core: sim at that code | 0 errors, 2.21 ns, 660 mV | 0 errors, 2.42 ns, 609 mV | extracted replica |
| replica: code_step | 3.33 % | 3.14 % | extracted |

Every block works and meets its rows there, so no row was added for the
crossings. The sim runs there used the default truncation tolerance of
2d6436b, and they read every word correctly.

With both drawn blocks extracted and the sense register of its own
(1187266, the same `signoff sim` runs, here at trtol=1), the cal bench
chose code 3 (first failure 5) at ss, 1.98 V, -20 C and code 2 (first
failure 4) at ff, 1.62 V, 85 C, with neither FAULT nor CLAMP, and the sim
bench read at that code with 0 errors, 2.17 and 2.39 ns of access and 777
and 674 mV of bitline margin. The cell and replica rows of the table
were not rerun.

## Calibration logic: testbench and flow

The testbench (`benches/caltb/`, `make caltb`) runs tulse_cal on Icarus 13
under cocotb 2.0.1, around a behavioural macro written in Python. The macro
captures its inputs on the rising edge of CLK like the transistors do, keeps
rows 0-15 and the calibration row 16, and drives Q 3 ns after a read. A read
of row 16 holding all 0s fails at code c when c is at least the first
failing code k, and one bit of Q then reads 1 (a different bit at each
code). k comes from a callable that the macro asks at every calibration
read, so a draw of the error model can replace the fixed integers that the
cases use now. The macro can also drop a read on its way to Q, or deliver Q
one cycle late, for the two broken read paths of the first review's
finding 9.

| case | k | expected ending |
|---|---|---|
| normal_calibration | 2 to 7, one case each | code k - 2, READY, no FAULT or CLAMP, zero reads at codes 0 to k |
| code_zero_fails | 0 | code 0, FAULT |
| first_failure_at_code_one | 1 | code 0, CLAMP |
| no_code_fails | none | code 7, CLAMP |
| read_never_reaches_q | 5 | FAULT at the all-1s read, no zero read |
| stale_q | 5 | FAULT at the all-1s read, no zero read |
| recalibration_keeps_data | 5, then 6 | code 3, then code 4 after a CAL_REQ pulse, all 16 user rows unchanged |
| request_held_past_ready | 4 | one recalibration, then a user write that lands and reads back |
| request_high_through_reset | 5 | CAL_REQ high from before reset starts no second calibration |

Every case that reaches READY also writes and reads a user word and checks
that the read went out at the chosen code. The reset test holds RST_N low
with the clock stopped, then clocks it in reset, then releases it, with the
user port and Q left floating, and counts the outputs that are unknown at
any of those points.

The flow (`flow/run_flow.sh`, `make flow`) runs the stock OpenROAD flow
scripts on tulse_cal for sky130hd with two threads, reading the RTL through
Yosys's built-in slang front end. The flow repairs and reports two corners
together, slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V), and the
constraints apply a 5 % derate, early and late, on cells and nets at the
50 MHz clock. Q is given 6 ns of input delay (the read access row), every
other input and every output 4 ns. After the flow, `flow/report_corners.tcl`
loads the final database in the flow's own environment, annotates each
corner with the flow's extraction, and writes the worst setup and hold
slack of each corner and the antenna check. Both corners use the
platform's one set of wire RC, as the flow's extraction gives it.

### Failures met

- **The first caltb run missed normal_calibration at k = 2.** The macro
  found its enable unknown at 0 ns, because the clock and RST_N started at
  the same instant and the first rising edge came before the asynchronous
  reset had set the outputs. The bench now holds RST_N low for 5 ns before
  the clock starts. The fault was in the bench, and the RTL was not
  changed.
- **Hand mutations of the RTL, run against the bench in a scratch copy.**
  Removing the all-1s check, making CAL_REQ level-sensitive, tying CALSEL
  low, checking only bit 0 of Q, and resetting FAULT to X were each caught
  (1 to 13 missed cases, or reset_x = 1). A request synchroniser that resets
  to 0 instead of 1 passed every case, so request_high_through_reset was
  added, and it now misses on that mutation.
- **Detailed routing stalled at 25 met3 spacing errors.** At 30 % core
  utilization the die was 70.6 um wide and the pin placer put the pins on
  the right edge two met3 tracks apart (1.36 um). Every error lay between a
  pin and VSS at that edge, and the router held 25 from its second
  iteration on. The core utilization is now 20 % and the pins are at least
  3 um apart (PLACE_PINS_ARGS). Both were changed at once, so which of the
  two mattered was not isolated. The route then converged in four
  iterations to no error. The failing run's route report is kept as a test
  fixture.
- **report_worst_slack has no corner option in this OpenROAD.** Its timer
  names corners as scenes, so the corner report takes the worst slack of
  each scene (`sta::worst_slack_scene`) instead.
- **One read of the extraction annotated the second corner otherwise than
  the first.** In scratch timing runs on the routed block, a corner's
  slack depended on its place in the corner list when the SPEF was read
  once without `-corner` (ss at -40 C gave 2.253 ns of setup slack as the
  second of three corners and 2.319 ns as the first). Read once for each
  corner, every corner's figure is the same in any order, so the corner
  report reads it that way.
- **The first slow corner was ss at 100 C.** The block routed against it
  had 2.177 ns of setup slack there but 1.601 ns at ss, -40 C, 1.60 V
  (scratch timing run with the single read above, so the second figure is
  not exact). The cold view is now the slow corner and the flow repairs
  against it. On the block routed that way, with one read per corner, ss
  at 100 C gives 2.655 ns of setup slack against 2.319 ns at -40 C, and ff
  at 100 C 1.95 V gives 0.122 ns of hold slack against 0.113 ns at -40 C
  (scratch timing runs on b9d070c).

### Results

From `signoff sim signoff/tulse.toml caltb` and `signoff sim
signoff/tulse.toml flow` on b9d070c:

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack | 2.319 ns | 4.753 ns | 2.319 ns |
| hold slack | 0.565 ns | 0.113 ns | 0.113 ns |
| detailed-route DRC plus antenna | | | 0 |

The worst setup path runs from the READY register (falling edge) through
the port mux to mem_d, against 4 ns of output delay. The routed block has
321 standard cells of 2429 um² on a die of 86 x 86 um (7403 um²). Of
these, 96 are tap cells, 30 registers, 117 the synthesised logic and clock
tree, and 78 buffers that the flow added (69 at the ports, 6 for hold and 3
in placement). caltb gave failures = 0 over its 14 cases and reset_x = 0. The
planted fault `tests/faults/backoff_one.patch` raised failures to 9 (the six
normal calibrations and the three request cases, which check the chosen
code too), checked
by `signoff run --only faults` on a scratch configuration holding this one
fault and the caltb bench (on b9d070c). The whole bench takes under 2 s
and the flow 77 s with two threads.

## Error model

The error model (`model/`, numpy and scipy) works the read's firing
equation over many dies, with every device's mismatch and the supply
ripple, and runs the calibration's rule on each die. Its parameters come
from block runs that the model bench (`benches/errormodel.py`) makes at
the same corner. Every figure in this section comes from the model unless
it says transistors.

A read of 0 discharges its bitline from the supply. For a cell of current
factor a (its own mismatch draw, 1 for a nominal cell), the bitline passes
a level V at

    t_BL(V) = t_on + (C_BL / a) * integral from V to VDD of dV / I_cell(V)

after WL, with I_cell(V) the cell's read current against its bitline level
from a block run, so the cell leaving saturation near ground is included.
The calibration row's cell has its own t_on and current, from its own
column run.
The replica fires SAE at

    t_SAE(c) = t_gate + (C_RBL(c) / A(c)) * integral from V_det to VDD of dV / I_rep(V) + t_detect(c) - t_lead

where A(c) sums the current factors of the N(c) = 6 + c replica cells
switched in and V_det is the detector's trip with its own offset. A column
captures a 0 only if its bitline crossed that column's own trip at least
t_sense before SAE. The margin that the specification's row judges is the
column's trip less the bitline at SAE.

That margin does not say how close a read is to failing, because a read
fails on the sense register's capture time while its bitline may already
be hundreds of millivolts below the trip at SAE. The model therefore also
works out each read's timing slack, the time by which SAE could come
earlier and the column still capture the 0:

    slack = t_SAE(c) - t_BL(V_trip + offset) - t_sense

with the column's own trip offset and t_sense of a normal cell, both at
the supply V1 below. A read with a negative slack is a bit error. The
least slack over the normal cells (rows 0 to 15) of all dies, each read at
its die's chosen code with its drawn ripple edge, is printed as
`timing_margin_ps`. `timing_margin_pct` gives that same slack as a share
of WL to SAE of the read that holds it (that die, that row's edge), not of
a nominal die. For example, the least slack of the draws bench at tt is
92 ps in a read whose SAE comes 397 ps after WL, 23 % (model, results
below).

The ripple enters as two supply values. The supply at the replica
bitline's crossing (V1) sets the precharge level, every read current,
t_gate, t_lead and the trips at the crossing, and the supply at SAE (V2)
sets t_detect and the trip that the margin is taken against. Both come from
the bench's square ripple (100 mV, 7.3 MHz, 200 ps edges), found in three
fixed-point steps. A falling edge between the crossing and SAE therefore
costs the trip's step, about 63 mV at tt (the trip moves 0.63 V/V there).

Each die draws its 256 user cells, its 16 calibration cells, its 13
replica cells, its detector and the 16 columns' sense inverters. The
calibration reads its row at codes 0 to 7 one cycle apart, on a ripple
phase drawn for the die, and keeps k - 2 for a first failing code k (FAULT
if code 0 fails, CLAMP if k is 1 or no code fails). Every user cell is
then read as 0 at the chosen code. Each row's read gets one ripple edge,
falling or rising, drawn uniformly from 200 ps before RWL rises to 200 ps
after SAE, so the bit-error rate is that of reads with an edge in them, a
stress rather than the patch's rate. Not modelled: reads of 1, the
calibration's first read of 1s, drift between calibration and use (the
cross runs cover it), and mismatch of the logic delays.

`make model` runs the model bench and then the model again on its
parameters with other ripple or draw counts, and the datasheet plots the
model's bit-error rate against ripple.

### Block runs

The bench simulates each block through the corner's header and netlist from
signoff, at the corner's supply and 50 mV either side, and writes what it
finds to `params.json`. The calibration row's cell is taken from the array
netlist, so a change to the array generator reaches the model. The bit
cells' devices lose the schematic's nrd and nrs (`cells_drawn.spice` in the
run folder), because the drawn array's extraction has none and the core
reads through those devices.

| deck (`benches/model/`) | what it gives |
|---|---|
| cells.sp | read current against bitline level of the cell, the calibration row's cell and the replica cell, sense trip |
| mismatch.sp | 40 instances of each cell and of the sense inverter, each its own mismatch draw with the header's fixed seed: current sigma, trip sigma |
| replica.sp | the extracted replica path at each code: RWL to the replica bitline's crossing of the trip and to SAE, fitted to t_gate and C_RBL(c), t_detect |
| column.sp | one column with its 17 cells, each wordline through the decoder's last stage with the array's load: C_BL from two bitline crossings and t_on of row 0, t_on of the calibration row on that C_BL, SAE to Q |
| sense.sp | SAE bisected against a cell of row 0 (register holding a 1) and of row 16 (register holding the 0 of the calibration's read before): t_sense of each |
| access.sp | control block and decoder with their loads: CLK to WL and t_lead (RWL to WL) |
| read.sp | the whole core at the model's code, a write of 0s and a read of them (90 ns) |

The same script serves two benches. The whole-core read takes 2.5 to 3.5
minutes and 3.3 GB a corner, and only the row model_access needs it, so
the project's own row cal_clamp_model and its fault entry run without it.

| bench | command | runs | rows |
|---|---|---|---|
| model | `benches/errormodel.py` | block runs, 1000 draws, read.sp | model_access, bl_margin_model |
| draws | `benches/errormodel.py --no-read` | block runs, 1000 draws | cal_clamp_model |

Both print the model's lines (`clamp_dies`, `fault_dies`, `chosen_code`,
`first_fail_code`, `bl_margin_min_mv`, `timing_margin_ps`,
`timing_margin_pct`, `ber`, `access_model_ns` and the block-run figures)
and write `summary.json`. Only the model bench prints `access_tran_ns`,
`access_err_pct` and the `tran_` lines.

The header turns mismatch off at a corner run (MC_MM_SWITCH = 0) and sets
`.option seed=1`. The mismatch deck sets MC_MM_SWITCH = 1 after the header,
so each of its instances draws its own sample from that fixed seed. The
model's access is CLK to WL, plus t_SAE at the code, plus SAE to Q, at the
ripple's low level, where the transistor read falls. The transistor read
runs at `.options trtol=1`, because the default tolerance moved the sense
register's capture in the cross runs.

### Failures met

- **No code failed at tt (CLAMP on every die), while the macro bench's
  calibration fails at code 5.** The first model counted a read as failed
  only when the bitline was still above the trip at SAE. The skewed
  inverter and the sense register need the bitline to cross the trip well
  before SAE, so the transistors fail a calibration read with the
  calibration bitline at 631 mV, about 270 mV below the trip (replica
  section above). The sense deck now bisects SAE against each kind of cell
  and finds that it must come 0.142 ns after a calibration cell's bitline
  crosses the trip at tt, and 0.107 ns for a normal cell. The model then
  puts the first failure at code 5 on 728 of 1000 dies and at 4 on 269
  (model bench at tt), as the macro bench's calibration (code 5).
- **The replica runs took 9 s a code, 3.7 minutes a corner.** Each deck
  parsed the kit's whole standard-cell library and ran at a 2 ps step cap.
  The bench now copies the three kit cells that it uses into its run
  folder and runs every code in one deck by alterparam, at a 20 ps cap.
  Against the 2 ps cap, a 50 ps cap moved the crossing and SAE times by
  less than 3 ps (tt, code 3, scratch runs).
- **A calibration row of normal cells does not bring the model's margin
  under 150 mV.** With the planted fault (the calibration row built of
  tulse_cell, `tests/faults/calibration_row_normal.patch`) applied to a
  scratch copy, the block runs and the model at the five corners (no
  transistor read) end the calibration at code 7 with CLAMP on 999 or
  1000 of 1000 dies, and the bit-error rate rises to 0.023 % (ss),
  0.13 % (ff), 0.45 % (tt), 9.7 % (fs) and 10.9 % (sf). The least margin
  stays at 476 (tt), 530 (ss), 507 (ff), 469 (sf) and 317 mV (fs). Even at
  code 7, SAE comes so long after a normal cell's bitline crosses the trip
  that the bitline is far below it at SAE. What fails is the capture,
  which needs the crossing t_sense before SAE, and the voltage at SAE does
  not show it. The row bl_margin_model therefore cannot catch this fault.
  The fault entry stays as a listed miss in `signoff/pending`. The model's
  CLAMP count (`clamp_dies`) and bit errors, which the bench prints, do
  move with it. So the model comes with a row of the project's own,
  cal_clamp_model (`clamp_dies` at most 0 at every corner, the model's
  counterpart of cal_clamp, now on the draws bench), and a second entry of
  the same patch (`calibration_row_normal_clamp`) is aimed at that row.
- **The clamp entry paid for five whole-core reads.** cal_clamp_model was
  judged on the model bench, so the entry reran the 90 ns read at every
  corner although the row needs none of it, and took 28 minutes of CI
  (CI run of 38d5452). The row now sits on the draws bench, which makes
  the same block runs and draws without the read (next section).

### Results

Model bench at the five corners (`signoff sim signoff/tulse.toml model
--corner C` on this tree, one run at a time): 1000 draws with seed 1 and
100 mV of ripple, and one transistor read of 0s after a write at the
code that most dies chose (90 ns of whole core, schematic array with the
extracted replica path). The columns marked transistors come from that
read, the others from the model. The wall time is that of the whole bench
at one corner, on one core beside other jobs.

| corner | chosen code (dies) | first failing code (dies) | BER | least margin (mV) | access, model (ns) | access, transistors (ns) | access error (%) | margin, transistors (mV) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2 (269), 3 (728), 4 (3) | 4 (269), 5 (728), 6 (3) | 0 | 720 | 1.99 | 2.04 | 2.8 | 691 | 341 |
| ss | 2 (3), 3 (335), 4 (660), 5 (2) | 4 (3), 5 (335), 6 (660), 7 (2) | 0 | 689 | 3.33 | 3.46 | 3.9 | 651 | 395 |
| ff | 2 (171), 3 (827), 4 (2) | 4 (171), 5 (827), 6 (2) | 0 | 779 | 1.45 | 1.49 | 2.5 | 732 | 388 |
| sf | 2 (6), 3 (573), 4 (419), 5 (2) | 4 (6), 5 (573), 6 (419), 7 (2) | 0 | 620 | 2.79 | 2.85 | 1.9 | 607 | 371 |
| fs | 1 (13), 2 (982), 3 (5) | 3 (13), 4 (982), 5 (5) | 0 | 735 | 2.65 | 2.75 | 3.5 | 747 | 344 |

Both rows hold at every corner: the model's access lies within 1.9-3.9 %
of the transistors' (row 10 %), always a little short, and its least
margin over 1000 dies is 620-779 mV (row 150 mV). No die raised FAULT or
CLAMP, and no read of 0 failed. The transistor reads had no errors. On
most dies the model's first failing code is the macro bench's (5) at tt
and ff. At ss it is 6 (the macro run gave 5, the cal bench 6), at sf 5
against 4 and at fs 4 against 5, so the chosen code differs by one there.

Of the bench's wall time, the block runs take 175-190 s a corner and the
transistor read the rest. With five corners and the two fault entries'
five reruns each, CI gains fifteen such runs of 6-7 minutes on one core
each, 1.35 us of whole core in all (see the CI time table above).

### Draws bench and timing margin

The draws bench and the model bench, each run alone at one corner
(`signoff sim signoff/tulse.toml draws --corner C` and `... model
--corner tt`) at commit 1483d62, on one core beside the lead's
whole-core runs. Every figure in the table but the wall time comes from
the model, with 1000 draws, seed 1 and 100 mV of ripple. The model's
command line on the model bench's parameters at tt (`python -m model
--params ...`, the second half of `make model`) prints the same timing
margin.

| run | chosen code (dies) | BER | least margin (mV) | timing margin (ps) | timing margin (% of WL to SAE) | clamp dies | wall (s) |
|---|---|---|---|---|---|---|---|
| draws, tt | 2 (269), 3 (728), 4 (3) | 0 | 720 | 91.5 | 23.0 | 0 | 225 |
| draws, sf | 2 (6), 3 (573), 4 (419), 5 (2) | 0 | 620 | 36.9 | 9.2 | 0 | 190 |
| model, tt | 2 (269), 3 (728), 4 (3) | 0 | 720 | 91.5 | 23.0 | 0 | 359 |
| draws, tt, calibration row of normal cells | 7 (1000) | 0.45 % | 476 | -14.2 | -4.7 | 1000 | 201 |

The model's lines of the two benches at tt are the same to the last
printed digit, and they match the model bench's results above. The model
bench's transistor read at tt gave 2.04 ns of access (2.84 % from the
model's 1.99 ns), no errors and 691 mV of margin, as before. Its block
runs took 205 s and the read 150 s, so the draws bench saves 150 s and
3.3 GB a corner on this machine. The draws runs took 190-225 s in all,
and the bench is given 10 minutes.

The timing margin is much tighter than the bitline margin. At sf the
weakest read of the 1000 dies captures its 0 with 37 ps to spare, 9 % of
its WL to SAE, while the least bitline margin is still 620 mV. The
planted fault (calibration row of tulse_cell, applied to a scratch copy
and run there after `make netlists`) ends the calibration with CLAMP on
every die, so the draws bench fails cal_clamp_model at tt as the fault
entry needs. It also turns the timing margin negative (-14 ps, 1157 bit
errors) while the bitline margin stays at 476 mV, which is the capture
failure described above.

### Calibration against transistor dies

`make dies CORNER=C N=n` runs the draws bench at the corner and then n
whole-core dies with mismatch in every transistor through the macro
bench (`dies/dies.toml`, samples with `.option seed=1` to n), and
`scripts/dies.py` tabulates each die's first failing code, chosen code,
access, margin and errors beside the model's code histogram. It runs
outside CI. Every die shares the bench's ripple, so all of them
calibrate at one ripple phase: the read of 1s and codes 0, 5 and 6 fall in
the high phase (1.67 V at ss), codes 1 to 4 in the low phase (1.57 V).
The model draws a phase for each die, so `scripts/dies.py` prints the
model's histogram both ways.

**What failed.** The model's first failing code disagreed with the
transistors, and not by a fixed amount. On the nominal die of the CI run
of 1187266 the macro bench's first failing code is 4, 5, 4, 4 and 5 at
tt, ss, ff, sf and fs. The model of that run, with every die at the
bench's phase and no mismatch, gave 4, 5, 3, 4 and 4, and its 1000 draws
mostly 4, 4, 3, 4 and 3. The issue's dies on 2fe3e66 had shown the model
one to two codes fast at ss and sf.

**How it was found.** For the nominal die we timed each calibration read
of the macro run (CLK, SAE and the 16 bitlines are saved): the lead of SAE
over the calibration bitline's crossing of the model's trip, against the
model's lead at the same code and supply. Reads of 0 with a lead above
the sense register's capture time pass and the others fail, so the leads
of the last passing and first failing codes bound the transistors'
capture time. The normal rows' reads of the same run gave WL to SAE and WL
to the bitline's crossing. At ss (leads in ps, transistors over the 16
columns):

| code | supply (V) | transistors: lead, outcome | model of 1187266: lead, t_sense | mended model: lead, t_sense |
|---|---|---|---|---|
| 1 | 1.57 | 812-817, pass | 866, 421 | 793, 350 |
| 3 | 1.57 | 504-509, pass | 573, 421 | 501, 350 |
| 4 | 1.57 | 365-370, pass | 429, 421 | 356, 350 |
| 5 | 1.67 | 219-224, fail (16 columns) | 264, 312 | 214, 262 |

The old model's nominal answer at ss was right for a wrong reason: its
lead was 60 ps long and its capture time at least 56 ps long. The four
causes, each measured against the core:

- The column run drove its wordline with a kit buffer loaded by one cell.
  The core's wordline takes 0.35-0.5 ns from 10 to 90 % at ss under 16
  cells and 17 fF of wire, so the old model's normal-row bitline crossed
  the trip 111 ps early at ss, 103 at sf, 42 at tt, 46 at fs and 24 at ff.
  The wordlines now come through the decoder's own nand2 and inverter with
  15 more cells and the drawn wire on each.
- The schematic bit cells carry nrd and nrs, the drawn array's extracted
  devices none. With the decoder's wordline alone the block's read came
  33 ps late at ss (499 against 466 ps). The block runs now strip them
  from the three bit cells, and the crossing lands within 1-11 ps of the
  core's at all five corners.
- The sense run started the register holding a 1. In calibration every
  read of 0 follows one, so the register already holds the 0, and a read
  that is late at SAE loses nothing until the master resolves the other
  way. Holding the 0 cut the calibration cell's capture time by 42 ps at
  ss (scratch run, old cells). The normal rows keep the worst case, a 1
  held from the read before.
- The model timed the calibration cell's discharge from the normal cell's
  t_on with the calibration cell's current. Its own column run crosses
  the trip 36 ps sooner than that (673 against 709 ps at ss). The column
  run now reads the calibration row too, and the model keeps its own t_on
  on the common C_BL.

With the four fixes the model's calibration leads at the bench's phase
lie within 3-20 ps of the transistors' at ss, sf, tt and ff, and its
capture times (350, 254, 156 and 103 ps in the low phase) fall inside the
bounds that the transistors' pass and fail set at those corners. Its
nominal first failing code is then the macro bench's at tt, ss, ff and
sf. At fs it is still one low (4 against 5): there the lead is 25-45 ps
short and the capture time 228 ps against less than 218 ps. The model's
WL to SAE is 10-25 ps short of the core's at every corner, most at ss and
fs. We did not find that cause, and no offset was fitted for it.

The dies with mismatch show what the model leaves out. On die 5 at ss
(`make dies` sample 5) the read at code 4 passed in columns whose lead was
362-439 ps and failed in two with 357 and 363 ps, and at code 5 (1.67 V)
columns passed with 234-267 ps and failed with 202-246 ps. So the sense
register's capture time moves by some 30-60 ps from column to column. The
model draws each column's trip, which moves its crossing, but gives every
column one capture time. Die 1 fired SAE 42 ps sooner than the nominal die
at code 4 (its replica cells and detector), and 15 of its columns failed
there.

The first attempt changed only the wordline drive and the held 0 (draws
bench on a scratch tree). It overshot: the model's bitline then crossed
30-37 ps late and its first failing code went to 3 at sf and fs, with 4
dies of 1000 ending in CLAMP at sf. Stripping nrd and nrs and giving the
calibration cell its own start were the second and third changes.

Model draws of the mended tree (draws bench at each corner, 1000 draws,
seed 1, 100 mV ripple, scratch runs of 59a323f's model code), against the
CI run of 1187266:

| corner | chosen codes, mended (dies) | chosen codes, 1187266 | timing margin (ps, %) mended / 1187266 | least margin (mV) mended / 1187266 | access over dies (ns), least / median / greatest | BER |
|---|---|---|---|---|---|---|
| tt | 1 (69), 2 (929), 3 (2) | 1 (473), 2 (527) | 101, 18.6 / 197, 31.6 | 664 / 750 | 2.10 / 2.19 / 2.28 | 0 |
| ss | 1 (2), 2 (959), 3 (39) | 1 (2), 2 (950), 3 (48) | 152, 16.6 / 238, 25.9 | 646 / 697 | 3.66 / 3.83 / 3.98 | 0 |
| ff | 1 (839), 2 (161) | 1 (1000) | 88, 21.5 / 144, 32.7 | 737 / 848 | 1.58 / 1.63 / 1.64 | 0 |
| sf | 0 (5), 1 (486), 2 (506), 3 (3) | 0 (4), 1 (16), 2 (975), 3 (5) | 16, 2.7 / 99, 16.5 | 522 / 634 | 2.95 / 3.08 / 3.27 | 0 |
| fs | 0 (2), 1 (506), 2 (492) | 0 (7), 1 (934), 2 (59) | 208, 23.9 / 285, 32.2 | 667 / 730 | 2.81 / 2.92 / 3.12 | 0 |

The normal rows now read later against SAE, as the core's do, so the
timing margin fell at every corner. At sf the weakest read of 1000 dies
captures its 0 with 16 ps to spare. The margin rows still hold, and no die
of the draws ends in FAULT or CLAMP. The model's access over dies is its
own WL to SAE at each die's code with the die's replica cells and
detector, at the ripple's low level.

**The dies.** `make dies` on bf1381c (model code of 59a323f, circuits as
in 1187266), transistors with both drawn blocks extracted, six dies at a
time. The model's shares come from the draws bench that `make dies` runs
first, at the same corner.

| corner | dies | chosen codes | first failing codes (failing columns) | access (ns) | least margin (mV) | errors | model's draws at the dies' codes, own phase / dies' phase | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| ss | 6 | 2 2 2 2 2 2 | 4 (15), 4 (8), 4 (6), 4 (6), 4 (2), 4 (1) | 3.990-4.082 | 640.7 | 0 | code 2: 95.9 / 98.9 % | 289 for six runs, one of them killed |
| sf | 6 | 0 1 1 1 1 1 | 2 (1), 3 (5), 3 (4), 3 (7), 3 (1), 3 (1) | 3.272-3.373 | 591.4 | 0 | code 0: 0.5 / 0.0 %, code 1: 48.6 / 68.8 % | 316, 57 minutes of wall time |
| tt | 4 | 2 2 2 2 | 4 (16), 4 (14), 4 (14), 4 (13) | 2.253-2.309 | 688.9 | 0 | code 2: 92.9 / 91.7 % | 185 with the draws bench, 50 minutes of wall time (on 927433a) |

Mismatch takes the dies below the nominal die's code: at ss every die
chose 2 where the nominal die chose 3, and at sf five dies chose 1 and one
chose 0 where the nominal die chose 2. The mended model gives the dies'
codes at ss most of its draws. At sf it gives code 1 about half of them,
but code 0 only 5 of 1000: its dies spread less than the transistors'.
The dies at sf show why. On die 2 a column failed at code 3 with a lead of
266 ps while another passed with 257 ps, and on die 1 one column failed at
code 2 with 275 ps, against the model's 254 ps. The worst of a die's 16
sense registers needs some 20-30 ps more than the nominal one, and the
model did not draw that (the third attempt below).

The read-access stretch row (4 ns) is met by the nominal die at ss
(3.85 ns, code 3). The dies at ss read at code 2, one code later, in
3.990-4.082 ns, so five of the six miss 4 ns. The model's access over its
draws at ss is 3.66-3.98 ns, 3.8 % short of the transistors as its
access always is.

The ss dies ran on 064156e (the circuits of 1187266) and the tt dies on
927433a. An ss die was lost to the kernel's OOM killer (sample 3 of the
first `make dies` run at ss): two model block runs were started beside the six
whole-core dies, and six 3.3 GB runs leave no room on 24 GB. Nothing else
may run beside a full set of whole-core runs. That die was started again
from the deck that signoff had written (`run.sp`, the same seed), with the
bench's post-processing (2340 s, 65 CPU minutes): code 2, 4.039 ns, 650.8 mV, no errors.

#### Third attempt: each column's capture time

**What failed.** After the second attempt the model still gave code 0 at
sf only 5 of its 1000 draws, while one of the six sf dies chose it. The
model gave all 16 sense registers of a die one capture time, and the dies'
calibration reads showed the worst register of a die needing some 20-30 ps
more than the nominal one.

**The run.** The model bench now makes a capture run at the nominal
supply (`benches/model/capture.sp`). It holds 40 samples of the sense
path, each a sense inverter and a tulse_sreg with its own mismatch draws,
on one ideal bitline that falls at the column run's slope between 90 and
40 % of the supply. Each sample's SAE comes through its own kit buf_4
under 40 fF, and its time is bisected on its own in nine steps of a
0.6 ns span, which ends 1.2 ps apart. The lead is taken from SO's
half-supply crossing to SAE's, so the sense inverter's trip offset, which
the model already draws, is left out of it. One deck runs with the
registers holding the 0 (a calibration read, on the calibration cell's
slope) and one holding a 1 (a normal read, on row 0's slope). alterparam
and reset reload the deck with the header's seed, so every bisection step
sees the same draws. We checked that on a scratch deck of three sense
inverters, whose switching times came out the same to the last digit over
three reloads.

Two faults of the first capture decks (scratch runs at sf) shaped the
bench. The search span was first set on the SAE input, and the kit
buffer's own delay of nearly 0.3 ns used up the 0.3 ns below SO, so for
some samples the search never saw a failure and ended at its lower bound.
The span now starts from each sample's buffer delay, measured in the
first run, and a search that saw no failure or no capture inside its span
stops the bench. A last run at each sample's passing time, to measure the
lead again, failed some samples that had passed in the search, because
1.2 ps from the boundary the register resolves slowly and the run's own
time steps decide it. The lead is now the search's passing time plus the
buffer delay, less SO's switch in the first run.

The leads of one register in the two states follow each other closely,
so the model draws one normal offset a column and scales it by each
state's sigma. It adds the offset to the column's capture time in the
calibration reads and in the normal reads alike. Capture runs of the
draws bench in the CI run of 4f1fc70 (schematic sense path; `signoff sim
signoff/tulse.toml draws --corner C` on the same tree gave the same
figures to the last digit):

| corner | sigma, holding 0 / holding 1 (ps) | correlation | mean lead, holding 1 less holding 0 (ps) |
|---|---|---|---|
| tt | 8.3 / 8.9 | 0.991 | 17.2 |
| ss | 14.7 / 15.7 | 0.973 | 23.1 |
| ff | 5.8 / 6.2 | 0.989 | 14.8 |
| sf | 13.2 / 13.6 | 0.991 | 15.6 |
| fs | 11.4 / 13.4 | 0.980 | 24.2 |

Over 16 columns the slowest register of a die needs about 1.8 sigma more
than the mean, 24 ps at sf, which agrees with what the dies' reads
showed. The two decks take about 60 s each with KLU (73 s without), run
side by side in the bench's two block slots, and add about 70 CPU seconds
and 40 s of wall time to the draws bench at sf (295 to 366 CPU seconds,
run alone).

**The model's draws** (draws bench in the CI run of 4f1fc70 at each
corner, 1000 draws, seed 1, 100 mV ripple). The dies draw one more array now, so the
ripple phases and edges of the draws differ from the earlier runs as
well. The access over dies is given as least / median / greatest. The
last column is the model bench of the same CI run, its model access
against its own 90 ns transistor read at the code that most dies
chose.

| corner | chosen codes (dies) | timing margin (ps, %) | BER | least margin (mV) | access over dies (ns) | access, model / transistors (ns) |
|---|---|---|---|---|---|---|
| tt | 1 (144), 2 (856) | 143, 23.1 | 0 | 723 | 2.17 / 2.19 / 2.29 | 2.19 / 2.25 |
| ss | 1 (4), 2 (979), 3 (17) | 150, 16.4 | 0 | 671 | 3.66 / 3.83 / 3.97 | 3.83 / 3.97 |
| ff | 1 (924), 2 (76) | 82, 20.1 | 0 | 736 | 1.57 / 1.63 / 1.64 | 1.63 / 1.67 |
| sf | 0 (3), 1 (686), 2 (308), 3 (3) | -3.6, -0.6 | 7.8e-6 | 511 | 2.95 / 3.14 / 3.28 | 3.15 / 3.20 |
| fs | 0 (1), 1 (586), 2 (412), 3 (1) | 112, 14.6 | 0 | 595 | 2.71 / 2.94 / 3.15 | 2.96 / 3.05 |

Against the recorded dies (`scripts/dies.py --record doc/dies/C.json
--params` on the params.json of these runs, which now keeps these shares
in the record), the model's share of the dies' codes, at each draw's own
ripple phase and at the dies' phase:

| corner | dies' codes | second attempt | third attempt |
|---|---|---|---|
| ss | 2 (six dies) | 95.9 / 98.9 % | 97.9 / 99.6 % |
| sf | 1 (five dies) | 48.6 / 68.8 % | 68.6 / 83.5 % |
| sf | 0 (one die) | 0.5 / 0.0 % | 0.3 / 0.0 % |
| tt | 2 (four dies) | 92.9 / 91.7 % | 85.6 / 84.3 % |

So the dies' main code now gets most of the draws at every corner, but
code 0 at sf stays rare. The model's dies still spread less than the
transistors' there. This is the third recorded attempt, and the rest
stands in `signoff/pending` as model_code_spread. The nominal first
failing code at fs is not moved by this change (no offset is drawn for a
die without mismatch), so it stays one below the macro bench's.

**What it shows.** With the registers' spread drawn, the weakest read
of the 1000 dies at sf misses its capture by 3.6 ps, and one die reads
two bits wrong. The nominal die and the six sf dies of `make dies` read
without an error, so nothing of the specification fails, but the model
says the read at sf has no timing margin left for the slowest register
of a die. Calibration backs off two codes, about 36 ps at sf, and a
normal read's register, which holds a 1, needs about 15 ps more than the
calibration read's, which holds the 0. This stands in `signoff/pending`
as model_timing_margin_sf. The code step and a register that captures
from one state are the work that takes it up.

## Capture from one state

In the first tulse_sreg the slave's PMOS opened on CKB, one inverter
before CK shut the master's PMOS and turned its keeper on. For that
moment the slave's old value drove back into a master that had not yet
decided. A read of 0 into a register holding 0 was helped and one holding
1 was held back, so calibration (whose reads of 0 follow passing reads of
0) found its first failing code on the easy case.

The slave's pass gates and keeper halves now run on their own clock pair,
SCKB = NAND(CLK, CK) and SCK its inverse. The slave opens one gate after
CK and shuts on the fall of CLK, as early as the master opens, so there is
no window in which both are open.

### The capture bench

`benches/capture.sp` is one column's sense path: the bitline ramps through
the trip of tulse_senseinv, SO drives the register, and SAE comes from a
kit buf_4 that also drives the other 15 columns' registers and 15 fF of
wire. Q is taken after the column's own output driver with a flop pin and
10 fF on it. The deck bisects the lead of SAE (at the register's clock
pin) over SO's half-supply crossing, first with 1 held and then with 0
held, to 0.78 ps. A capture of the 0 passes when, with 1 held, Q is below
half the supply at 1.1 times the nominal SAE to Q and stays there, and,
with 0 held, Q never rises above a tenth of the supply. After SAE the
bitline is precharged and a standby window follows, so a register that
lets the precharged SO through on SAE's fall fails too. Both ends of the
search are run first, and the deck stops with an error if the early end
passes or the late end fails. A corner takes about a minute on one core.

Least lead of SAE over SO that captures a 0, and SAE to Q (capture bench,
schematic cells; before, scratch runs on 9575bb3; after, the CI run of
3cd2939, which gave the same figures as the scratch runs):

| corner | before: 1 held / 0 held | difference | after: 1 held / 0 held | difference | SAE to Q before / after |
|---|---|---|---|---|---|
| tt | 3.9 / -28.9 ps | 32.8 ps | -10.9 / -18.0 ps | 7.0 ps | 379 / 493 ps |
| ss | -10.1 / -62.5 ps | 52.4 ps | -43.0 / -59.4 ps | 16.4 ps | 600 / 794 ps |
| ff | 5.5 / -18.7 ps | 24.2 ps | 1.6 / -1.6 ps | 3.1 ps | 296 / 385 ps |
| sf | 3.9 / -28.9 ps | 32.8 ps | -5.5 / -16.4 ps | 11.0 ps | 501 / 669 ps |
| fs | 8.6 / -45.3 ps | 53.9 ps | -24.2 / -36.7 ps | 12.5 ps | 470 / 604 ps |

The row capture_held_difference asks for at most 5 ps, which ff alone
meets. The difference fell to a third at every corner, but it stands in
`signoff/pending` with its best figure.

### Attempts on the held difference

Each attempt below is a scratch copy of the register, run with the capture
bench at ss and sf.

| attempt | ss | sf | SAE to Q at ss |
|---|---|---|---|
| 1. slave pass gates and keeper on SCK/SCKB (kept) | 16.4 ps | 11.0 ps | 794 ps |
| 2. as 1, with the master keeper fed from its own small inverter, so that the slave drives only the inverter of M | 15.6 ps | 12.5 ps | 794 ps |
| 3. as 1, with the slave keeper left on CK/CKB, so that it is off before the pass gates open | 19.5 ps | 14.1 ps | 798 ps |
| 4. as 1 and as 2, with a master keeper three times as wide | 18.0 / 15.6 ps | 10.2 / 7.8 ps | 827 ps |

Near the limit, the trials with 1 held go from a wrong capture to a Q
that crosses half the supply late within about 2 ps of lead (sf). With 0
held the wrong capture starts about 9 ps sooner. So the master still
resolves differently with the two held values, although the slave now
opens one gate after CK. The likely path is the gate-drain capacitance of
the inverter that drives the slave, which couples the slave's charge back
onto MD while the master is still resolving. The isolating inverter of
attempt 2 did not remove it. Attempt 1 is kept because it has the fewest
devices and the others gain at most 1-3 ps at the worst corner.

### What the change costs

The new NAND adds 1.26 um of gate to each register's clock, so SAE rises
later from the replica's driver. The model's replica runs fire SAE about
68 ps later at every code at sf, and SAE to Q grows by 30 % (sense deck,
t_sae_q, 358 to 469 ps at sf and 1.57 V). The later SAE moves the first
failing code up by about one code, which more than pays for the harder
calibration read.

Model over 1000 dies a corner (draws bench at the five corners, extracted
replica and drawn array, scratch runs of the working tree on 9575bb3, whose
figures the CI run of 3cd2939 repeated; before is the CI run of 4f1fc70):

| corner | first failing code, main (share) | timing margin before | timing margin after | access before / after | dies' access, most |
|---|---|---|---|---|---|
| tt | 4 (98.6 %) | 143.0 ps, 23.1 % | 130.5 ps, 22.4 % | 2.19 / 2.31 ns | 2.39 ns |
| ss | 5 (79.7 %), 4 (19.1 %) | 150.4 ps, 16.4 % | 101.9 ps, 11.9 % | 3.83 / 3.89 ns | 4.18 ns |
| ff | 4 (94.3 %) | 81.9 ps, 20.1 % | 82.2 ps, 20.1 % | 1.63 / 1.68 ns | 1.73 ns |
| sf | 4 (99.1 %) | -3.6 ps, -0.6 % | 39.5 ps, 6.0 % | 3.15 / 3.23 ns | 3.45 ns |
| fs | 4 (87.5 %), 3 (12.2 %) | 111.5 ps, 14.6 % | 170.8 ps, 21.4 % | 2.96 / 2.99 ns | 3.14 ns |

No die ends with CLAMP or FAULT and none reads a bit wrong. One sf die in
1000 fails first at code 2. The least bitline margin is 567 mV (sf). At ss
the slowest die's access is 4.18 ns, over the 4 ns of the stretch row,
against 3.97 ns before.

The new row timing_margin_model holds the model's timing margin at the
10 % aim at every corner. sf misses it with 6.0 % and stands in
`signoff/pending`.

### The code step against WL to SAE

The plan sets the code step to 5-8 % of WL to SAE, reading today's step
as 3-4 %. That figure is the replica configuration's code_step row, the
least step over codes 0-7 as a share of the replica's own RWL to SAE
(about 1.4 ns at sf), and the least step lies between the top codes. The
model's replica runs give the step at each code, and against the array
read's WL to SAE it is larger (draws bench at the five corners, same
runs as above):

| corner | WL to SAE | step at the chosen code | two-code back-off | least step, codes 0-7 |
|---|---|---|---|---|
| tt | 584 ps | 75.5 ps, 12.9 % | 24.3 % | 6.3 % |
| ss | 853 ps | 130.8 ps, 15.3 % | 23.3 % | 7.4 % |
| ff | 410 ps | 51.4 ps, 12.6 % | 20.7 % | 5.7 % |
| sf | 654 ps | 89.1 ps, 13.6 % | 27.9 % | 5.9 % |
| fs | 800 ps | 105.2 ps, 13.2 % | 24.0 % | 6.4 % |

So every step is already at least 5.7 % of WL to SAE, and two codes of
back-off are 21-28 %, before any change to the groups. The earlier note
that the back-off is about 36 ps at sf (third attempt above) took the
least step for the step at the chosen code.

What eats the back-off shows when the model is rerun on the same
parameters with one term taken out at a time (1000 dies, seed 1, the
params.json of the draws runs above, not a bench of the project):

| model run | tt | ss | sf |
|---|---|---|---|
| as built | 130.5 ps, 22.4 % | 101.9 ps, 11.9 % | 39.5 ps, 6.0 % |
| no ripple | 182.2 ps, 29.3 % | 282.2 ps, 28.4 % | 229.7 ps, 28.0 % |
| no capture spread | 137.1 ps, 23.5 % | 108.4 ps, 12.6 % | 65.6 ps, 10.0 % |
| no mismatch of any kind | 89.2 ps, 17.0 % | 79.7 ps, 10.1 % | 97.4 ps, 14.7 % |
| no mismatch and no ripple | 201.2 ps, 33.0 % | 308.0 ps, 32.3 % | 306.4 ps, 37.0 % |

At sf the falling ripple edge, which the model draws across every read
as a stress while calibration runs at the die's own phase, takes about
190 ps of the margin, and mismatch about 60 ps (user cells 14 ps, replica
cells and trips 11 ps, capture spread 26 ps). A larger code step would buy
margin only by adding access at every corner. The lever that the figures
point to is the read's tracking of the supply's edge, which comes before
any change to the replica's groups.

### The model at the cross ends

The draws bench at the calibration ends of `make cross` (1.98 V and 85 C,
1.62 V and -20 C) with the new register, scratch runs of the working tree
on 9575bb3:

| process | end | first failing codes over 1000 dies | median | k <= 2 | timing margin |
|---|---|---|---|---|---|
| tt | hot | 3: 2, 4: 996, 5: 2 | 4 | 0 | 24.8 % |
| tt | cold | 3: 5, 4: 989, 5: 6 | 4 | 0 | 15.7 % |
| ss | hot | 4: 59, 5: 935, 6: 6 | 5 | 0 | 23.2 % |
| ss | cold | 3: 2, 4: 191, 5: 797, 6: 10 | 5 | 0 | 11.9 % |
| ff | hot | 3: 2, 4: 943, 5: 55 | 4 | 0 | 20.1 % |
| ff | cold | 3: 3, 4: 319, 5: 673, 6: 5 | 5 | 0 | 9.7 % |
| sf | hot | 4: 941, 5: 58, 6: 1 | 4 | 0 | 14.5 % |
| sf | cold | 2: 1, 3: 3, 4: 991, 5: 5 | 4 | 1 | 6.0 % |
| fs | hot | 3: 26, 4: 974 | 4 | 0 | 30.8 % |
| fs | cold | 2: 1, 3: 54, 4: 940, 5: 5 | 4 | 1 | 21.3 % |

No die ends with CLAMP or FAULT, the median die fails first at 4 or 5,
and the model puts 1 die in 1000 at k <= 2 at sf and fs cold, the most
that the range rule allows. On the transistors the nominal die's first
failing code is one above the model's at ss: the cal bench at ss
(scratch run) chose code 4 after its first failing code 6, the most that
the range rule allows, against 5 before the change. `make cross` was not
run with the new register.

### Tools changed with it

- **Block runs sized by the machine.** The model's block runs used two
  ngspice runs at a time, so that a third would not crowd five whole-core
  runs in 24 GB. They now take two beside any other simulation or model
  run, and up to six on an otherwise idle machine, as many as the cores
  and memory allow (1.2 GB a run). Free memory when a run starts says
  little, because a whole-core run grows to 3.8 GB after it starts, so
  the rule looks at the other processes instead. The draws bench at sf
  alone took 159 s with six runs against 340 s with two, with every
  figure of its summary and parameters the same (scratch runs). This is
  aimed at the faults step, where the calibration-row fault reruns the
  draws bench at the five corners one after another.
- **`make cross` fails a case on FAULT or CLAMP.** A calibration pinned at
  either end leaves the code range, so it now fails its case even when
  the reads at its code hold.
- **`make dies` runs at trtol=1, with die 1 again at the default
  tolerance.** Five dies run at `.options trtol=1` (the dies
  configuration now includes a common file and adds the option) and die
  1 runs again at ngspice's default tolerance in the same wave of six.
  `scripts/dies.py --default-tolerance` sets the two runs of die 1 side by
  side. The dies' per-column leads are not read from the raw files yet,
  since the macro bench saves SAE and the bitlines but not SO.

### CI run of 3cd2939: exit 0 in 126 minutes, over the cut

`.ci/run` on a clean clone of 3cd2939, empty HOME, under /usr/bin/time:
exit 0 in 7578 s (126 minutes), 43376 s user and 432 s system time (730
CPU minutes), with `signoff run -j 6` on each configuration on the
machine of 8 cores and 24 GB. Nothing else ran beside it but two short
ngspice runs of four registers (about 2 CPU minutes). The array and
replica configurations ended SIGNOFF PASS. `signoff/tulse.toml` ended
SIGNOFF OPEN: its spec step passed 20 of 22 rows in 5718 s (95 minutes),
and capture_held_difference (16.4 ps at ss) and timing_margin_model (6.0 %
at sf) stand in `signoff/pending`. The faults step caught 3 of 3 in 1247
s (21 minutes, against 31 in the run of 4f1fc70), because four of the
five draws runs under the calibration-row fault took six block runs at
a time (176-200 s each) and the ss one, which started beside another
simulation, took two (459 s). Under that fault CLAMP ended 933 (tt), 992
(ss), 835 (ff), 41 (sf) and 908 (fs) dies of 1000, and the model's least
margin was 195-352 mV.

The run is 6 minutes over the 120 at which CI is cut, and 25 minutes over
the run of 4f1fc70. The spec step took 31 minutes more: the seven macro
runs took 38-44 minutes each, against 28-32, and the two ripple-window
runs 24 minutes, against about 15, with the same number of time points
(17503 against 17502 in the macro run at sf). All CPU minutes rose by
about half.

Every transistor figure moved with the register. Against the run of
4f1fc70: read access 1.68-3.95 ns (1.62-3.85), bl_margin 616-802 mV
(602-800), ripple window 624-645 mV (614-663), power 0.313 mW (0.300),
array leakage at ff 33.1 nA with 0s (40.3) and periphery 38.6 nA (42.3),
the replica's least code step 2.86 % at sf (2.99). The calibrated codes
rose by one at tt, ss and ff (3, 4, 3, 2, 3 at tt, ss, ff, sf, fs).

To tell the register's share from the machine's, the sim bench at tt ran
twice at once on the otherwise idle machine after the CI run, once with
the first register and once with the new one (scratch copies of the CI
clone, `rusage all` after the run). With the first register it took 1211
s (1110 s of analysis, 713 s of device loads, 38974 iterations, 9615
time points), with the new one 1275 s (1168, 752, 39354, 9648). So the
register lengthens a whole-core run by about 5 %: its six new devices in
each of the 16 columns add device loads, with 1 % more iterations. The
rest of the rise is the machine, on which the sim run with the first
register took 20 minutes alone against 12-14 minutes in earlier CI runs
beside five others. CI needs about 10 minutes back before the next
issue. Device bypass on the whole-core benches other than the leak bench
(14 % of a macro run's transient in the scratch runs on ac6dc18) is the
lever not yet tried.

### Failures met

- **The capture deck's first search never moved.** `let passed = (a <
  half) & (b < half)` left no vector, so every trial kept its end and the
  deck printed the search's late end as the lead. ngspice's control
  language takes `lt` and a product, not `&`, and the deck now checks
  both ends of the search before it bisects, stopping with an error if
  the early end passes or the late end fails.
- **The datasheet said the open rows were not measured.** Its line for
  rows in `signoff/pending` assumed that an open row has no figure, while
  both new rows are measured and miss their limits. The line now says
  that each open row misses its limit or was not measured.
- **CI went over its cut.** See the CI run of 3cd2939 above: about 5 % of
  every whole-core run is the register, the rest the machine.

### Device bypass on the whole-core benches, measured

After the CI run of 3cd2939, three whole-core benches ran once more on a
scratch copy of its clone with `.options bypass=1` added to
`benches/core_common.spice` (three runs at once, nothing else beside them),
and were set against that CI run:

| bench | corner | figure | without bypass (CI) | with bypass |
|---|---|---|---|---|
| sim | tt | errors, access | 0, 2.31355 ns | 0, 2.3135 ns |
| power | tt | power, energy a cycle (array, replica, rest) | 0.31252 mW, 6.2504 pJ (1.472, 0.757, 4.022) | 0.31262 mW, 6.2525 pJ (1.473, 0.757, 4.023) |
| ripplewin | ss | window margin, bl_margin, access | 645.09 mV, 635.61 mV, 3.96634 ns | 645.38 mV, 635.62 mV, 3.9682 ns |

The sim run's analysis took 935 s with bypass against 1168 s without
(the A/B run above, two runs at once), 20 % less. Every figure moved by
less than 0.3 mV, 2 ps or 0.05 %, as the macro run at tt did on ac6dc18
(0.6 ps, 0.2 mV). Bypass stays off for now, because a change to every
whole-core deck needs a CI run of its own. It is the first lever for
the next CI run, on every whole-core bench except the leak bench, whose
figures it moved by up to 4 %.

### CI time after the run of 3cd2939

The CI run of 3cd2939 took 126 minutes here, and the project's own CI
run of the same tree was cut at 120 minutes. Three changes take CPU time
out of the spec and faults steps without changing a circuit.

- **Device bypass on the whole-core benches.** `.options bypass=1` now
  stands in the sim, macro, power, ripple-window and calibration decks
  and in the model's whole-core read, but not in the leak bench, whose
  figures it moved by up to 4 % (section "Levers tried for the CI
  time"). On the decks that keep it, it moved no figure by more than
  0.3 mV or 2 ps in the runs of the section above.
- **The draws bench takes the model bench's block runs.** Both benches
  run the same 21 block decks at a corner, and the draws bench ran them
  again after the model bench had. `model/blocks.py` now keeps every
  finished block run under `build/blocks`, named by a hash of its deck
  with each included file replaced by that file's own hash (whole-line
  comments left out, since signoff heads each bench's copy of the netlist
  with a comment naming the bench) and of the ngspice binary. A deck with
  the same hash is not run again: its log and the files it writes are
  copied from the store, and a lock on the hash makes a second bench wait
  while the first runs it. A failed run is not kept. `make test` empties
  the store first, so every block run of a CI run is made in that run.
  The bench prints which decks it took.
- **Block runs share the machine with other model runs.** Beside a
  whole-core run or any other ngspice run the model still takes two
  block runs at a time. Beside other model runs alone (the faults step,
  where the calibration-row fault runs the draws bench at two corners at
  once), it takes its share of the cores and memory, at least two.

One corner of each, on the working tree before commit:

| run | figures against the CI run of 3cd2939 | wall |
|---|---|---|
| macro bench at ss with bypass | 0 errors, code 4, access 3.95309 ns, bl_margin 629.45 mV against 3.95319 ns and 630.16 mV | 35 min, with the run below and up to two block runs beside it |
| macro bench at ss and 1.5 V with bypass | 0 errors, code 3, access 5.5651 ns, bl_margin 620.6 mV against 5.5726 ns and 621.2 mV | the same |
| draws bench at tt, first run (every block run made) | every printed figure equal (timing margin 22.3541 %, 130.47 ps, codes 2 and 4) | 312 s beside two whole-core runs |
| model bench at tt, store empty | the model's figures equal; the read with bypass 2.3785 ns and 771.04 mV against 2.37818 ns and 770.911 mV | 724 s |
| draws bench at tt after the model bench | every figure equal, 21 of 21 block runs taken from the store | 1.7 s |

Bypass moved the macro run at ss and 1.5 V by 7.5 ps (0.13 %), more than
the runs above, with the same code and no error; the stretch row at ss
keeps 3.953 ns against its 4 ns.

The macro bench now also saves each column's sense inverter output, and
`benches/calcheck.py --leads` prints, for every calibration read, each
column's lead of SAE over its SO (SAE's rise less SO's, through half the
supply) and how many SO had not switched by the next edge. `make dies`
runs with it, and `scripts/dies.py` sets each die's least lead in its last
passing and its first failing read beside its codes, and compares them
for die 1 at the two tolerances. The dies' post-processing is the only
user; the CI rows read none of it. A 1 ns run of the macro deck of the
CI run of 3cd2939 with the new saves wrote all sixteen SO vectors.

### CI run of 7ee6c45: exit 0 in 123 minutes, over the cut

`.ci/run` on a clean clone of 7ee6c45, empty HOME, under /usr/bin/time,
started 06:18 on 2026-12-28: exit 0 in 7397 s (123 minutes), 39779 s user
and 372 s system time (669 CPU minutes, against 730 for 3cd2939), with
`signoff run -j 6` on each configuration on the machine of 8 cores and 24
GB. Beside it ran only Python unit tests and a one-core draws and model run
at tt in its first ten minutes. The array and replica configurations ended
SIGNOFF PASS and `signoff/tulse.toml` SIGNOFF OPEN with the same two open
rows. The spec step took 5612 s (94 minutes, 5718 s before) and the faults
step 1114 s (19 minutes, 1247 s before); set-up and the two small
configurations took 11 minutes.

| run | CI run of 3cd2939 (s) | CI run of 7ee6c45 (s) | start and end (7ee6c45) |
|---|---|---|---|
| sim tt | 1074 | 1190 | 06:29-06:49 |
| macro tt / ss / ff / sf / fs | 2350 / 2610 / 2287 / 2596 / 2289 | 2565 / 2639 / 2381 / 2723 / 2288 | 06:29-07:07 to 07:14 |
| macro ss at 1.5 V | 2958 | 3001 | 06:49-07:39 |
| macro sf at 1.5 V | 3116 | 2726 | 07:07-07:53 |
| leak ff (no bypass) | 1259 | 1418 | 07:15-07:38 |
| power tt | 1479 | 1474 | 07:15-07:39 |
| model, five corners | 705-1069 | 864-1043 | 07:15-07:53 |
| ripple window ss / sf | 1501 / 1565 | 1338 / 1274 | 07:39-08:02 |
| draws, five corners | 457-573 | 3 each, every block run from the store | 07:48 |
| capture, five corners | 73-102 | 77-104 | 07:48-07:53 |

- **Bypass bought about what the machine lost.** The leak bench, which
  runs without bypass, took 13 % longer than in the run of 3cd2939, and
  the whole-core runs with bypass took about as long as before (sim 11 %
  longer, macro 0-9 % longer, the sf run at 1.5 V 13 % shorter, the
  ripple window's runs 15 % shorter). Under six concurrent runs the fifth
  that bypass took off a run alone shows as about a tenth.
- **The draws bench no longer costs anything in the spec step**: its five
  runs took 3 s each, with all 21 block runs from the model bench's store.
- **The faults step** took 19 minutes. The calibration-row fault ran its
  draws bench two corners at a time (tt with ss, then ff, sf and fs as
  the earlier ones ended), 5-7 minutes each. tt printed two block runs at
  a time (the other fault's wm1 runs were going) and the other four six,
  although each of ff, sf and fs started beside another draws run, where
  the rule gives four. Why the rule did not see the other model run in
  the fault runs is not found yet; on the working tree it does (a second
  process named errormodel.py beside a draws run gave two).
- **Every figure** of the rows moved by at most 1 ps or 1 mV from the run
  of 3cd2939, except the sf macro run: access 3.374 ns against 3.380 ns,
  WL to SAE 0.922 against 0.912 ns and SAE to Q 0.539 against 0.550 ns,
  the same code and no error. The model's rows moved only through their
  transistor read (model_access 1.36-3.20 % against 1.33-3.13 %).

The run is 3 minutes over the 120 at which CI is cut. What sets it:

- The seven macro runs and the sim run are the first eight runs of the
  locked rows, and six fit in memory (3.25 GiB each at their end in this
  run). The sf run at 1.5 V starts only when the first macro run ends (38
  minutes) and takes 45-52 minutes, so the spec step cannot end before
  about 85-90 minutes, whatever the project's own rows do. The two runs at
  1.5 V are the stretch row pattern_errors_1v5, which gates nothing.
- The ripple window's two runs, each a search run and a judged run in
  series, are dispatched after every locked row's runs, 70 minutes into
  the step, and end it 8 minutes after the last macro run.
- The faults step runs after the spec step: about 18 minutes of the
  calibration-row fault's five draws runs, 15 CPU minutes each.

Levers seen and not taken in this round, because each needs its own CI run
and the session had no room for a second one:

- Stopping the ripple window's search run 15 ns after the read it times
  (365 instead of 430 ns) gives the same window, since the first 365 ns of
  the run are the same steps, and takes about 2 minutes off the step's end.
- Running the array and replica configurations at once (10 small runs on
  8 cores) would take about 3 minutes off the set-up.
- The 16 kit flops that stand for Q's loads carry 384 of the whole core's
  4,800 transistors. Their D-pin capacitance instead would make a
  whole-core run about 8 % smaller and shorter, but it changes a bench
  that every access figure rests on.
- Only moving the two stretch runs at 1.5 V out of the CI run (they gate
  nothing) breaks the two waves of whole-core runs; they are locked rows.

### The code range at the five corners

The range rule of the plan's section on the code range under mismatch,
read from the CI run of 7ee6c45: the nominal dies' first failing codes are
5, 6, 5, 4 and 5 at tt, ss, ff, sf and fs (macro bench, transistors), so
the highest is 6. The model's 1000 dies at each corner (draws bench) fail
first at a median code of 4 (tt, ff, sf, fs) and 5 (ss), and at k <= 2 on
0, 0, 0, 1 and 0 dies of 1000. The cross ends were last judged on the
model on 9575bb3 (section "The model at the cross ends" above), and
`make cross` has not been run with the register that captures from one
state.

### Two more levers, measured

After the CI run of 7ee6c45, the macro bench at ss (one run each, `signoff
sim ... macro --corner ss --at vdd=1.62 -j 1`) ran four times at once on
scratch work trees of de78f73, started 08:36 on the otherwise idle
machine: as committed, with `.options method=gear` beside bypass, with
each Q load's kit flop replaced by the flop's D-pin capacitance (1.68 fF,
the kit's Liberty at tt) beside the same 10 fF of wire, and with both.

| variant | wall | largest RSS | access, CLK to WL, SAE to Q (ns) | bl_margin (mV) |
|---|---|---|---|---|
| as committed | 42.9 min | 3.27 GiB | 3.9531, 2.1983, 0.6821 | 629.45 |
| Q loads as their D-pin capacitance | 39.0 min | 3.08 GiB | 3.9310, 2.1675, 0.6907 | 629.74 |
| gear integration | not finished at 47.6 min, stopped | | | |
| gear and the Q-load capacitance | not finished at 47.3 min, stopped | | | |

- Gear integration is slower than the trapezoidal rule here, so it is no
  lever.
- The Q loads as capacitance make a whole-core run 9 % shorter and 6 %
  smaller, with the same code and errors. They move the access by 22 ps,
  mostly because the clock buffer no longer drives sixteen flop clock
  pins (CLK to WL 31 ps earlier), so that change belongs to the bench's
  surroundings, not only to Q's load. At 3.08 GiB seven whole-core runs
  would still not fit beside the model's block runs in 24 GB, so the two
  waves stay, and the spec step would shorten by about a tenth.

### Failures met in `make dies`

- **The draws step stopped the dies.** `make dies CORNER=sf` ran the
  draws bench and stopped there with make's error, because signoff sim
  exits non-zero when a row misses, and timing_margin_model misses at sf
  (6.0 %, pending). The target now goes on to the dies when the draws
  bench has left its params.json, and carries the draws run's status to
  its own exit.
- **The default-tolerance die was never run.** `signoff sim --samples 1`
  is refused ("--samples 0, or 2 or more"), so the second run of the wave
  that e41f48a added stopped at once. It now runs dies 1 and 2 at the
  default tolerance with `-j 1`, so the wave stays at six runs and the
  target takes about two die runs; `scripts/dies.py` still compares die 1.

### `make dies` at sf on 26e7adc

`make dies CORNER=sf N=5` ran on 26e7adc from 09:37 on 2026-12-28 on the
otherwise idle machine: the draws bench first, then five whole-core dies
at `.options trtol=1` in one wave (43-51 minutes each), with dies 1 and 2
at the default tolerance running one after the other beside them. The
figures are from the macro bench with mismatch in every transistor
(schematic periphery, extracted replica path and lumped array extraction).

| die | first failing code | chosen code | failing columns | access (ns) | bitline margin (mV) | errors | least SAE lead over SO, last passing read (ps) | the same, first failing read (ps) |
|---|---|---|---|---|---|---|---|---|
| 1 | 4 | 2 | 13 | 3.473 | 617.1 | 0 | 24.1 | -66.2 |
| 2 | 3 | 1 | 2 | 3.470 | 613.4 | 0 | 88.4 | -8.3 |
| 3 | 3 | 1 | 2 | 3.599 | 614.6 | 0 | 78.9 | -12.3 |
| 4 | 3 | 1 | 2 | 3.507 | 634.5 | 0 | 97.4 | -0.3 |
| 5 | 3 | 1 | 1 | 3.425 | 607.1 | 0 | 116.4 | 19.3 |

- Every die read its pattern with zero errors, none ended with FAULT or
  CLAMP, and the access stayed within 3.425-3.599 ns against the nominal
  die's 3.374 ns (CI run of 7ee6c45).
- The nominal die at sf fails first at code 4. One die fails first at 4
  and four at 3, so the dies sit up to one code below the nominal die.
  With the first sense register and the smaller code step the six dies at
  sf of the run on bf1381c failed first at 2 and 3 (section "Calibration
  against transistor dies"), and chose 0 and 1 where these choose 1 and 2.
- In the last passing read every die kept SAE at least 24 ps ahead of
  each column's sense inverter. In the first failing read the least lead
  was -66 to +19 ps. Die 5 failed with every lead positive, so a lead of
  19 ps was too little for its slowest register to capture, which the
  model's capture spread should cover.
- The model, 1000 draws at sf, chooses code 2 for 99.1 % of its dies and
  code 1 for 0.3 %, while four of the five dies chose code 1. The model
  therefore still places the dies one code higher than the transistors
  do, and `model_code_spread` stays in `signoff/pending`.
- The default-tolerance die of that run was stopped before signoff ran
  its post-processing, so it was run again on a scratch work tree of
  26e7adc from 18:06 (`signoff sim dies/dies_default_tolerance.toml macro
  --corner sf --samples 2 -j 2`, 35 minutes, 3.3 GB each) and compared with
  `scripts/dies.py`. Die 1 gave the trtol=1 run's figures in every digit:
  codes 4 and 2, 13 failing columns, 3.473 ns, 617.1 mV, leads 24.1 and
  -66.2 ps.
- **The default-tolerance die compares trtol=1 with itself.** Its log
  says "Reducing trtol to 1 for xspice 'A' devices": ngspice sets trtol to
  1 in any deck with an XSPICE device, and the macro bench holds tulse_cal
  through d_cosim. Every calibrated bench (macro, leak, power, ripplewin,
  cal) and every die of `make dies` therefore runs at trtol=1 whatever its
  options say. The section "Cross runs" says that the macro, leak, power
  and ripple-window benches keep the default tolerance, which holds for
  their options only, and the steps of 130-200 ps across SAE that it
  found were in the sim bench, which drives the core without the logic. The ngspice control variable `xtrtol` overrides the
  reduction. The default-tolerance half of `make dies` shows nothing as it
  stands, and is to be set with `xtrtol` or dropped; it was left as it is
  here.

### Three bench changes for the CI time

The CI run of 7ee6c45 took 123 minutes, over the 120 at which CI is cut.
Three changes to the benches take time out of it without touching the
circuit. Each was run at one corner on the working tree before commit,
with up to three other runs beside it on the 8-core machine.

| change | run | before | after |
|---|---|---|---|
| replica bench: one copy of the replica path a run, the code stepped in the control section, against eight copies side by side | replica at tt | 302 s, 3.3 GB; least step 3.75786 %, 36.583 ps; code 7 918.24 ps | 117 s, 0.43 GB; 3.75667 %, 36.588 ps; 918.25 ps |
| ripple window in one run: a read at the calibrated code on the steady supply sets the edge, the run stops after it, moves the edge into the same window two cycles later and goes on | ripplewin at ss | two runs, 1338 s in the CI run of 7ee6c45; edge 352.54 ns in the window 352.27-353.11 ns, margin 645.38 mV | 590 s, 3.24 GB; edge 372.53 ns in the window 372.26-373.11 ns, margin 644.58 mV, code 4, no error |
| each Q load as the system flop's two input stages (the D pin's and the CLK pin's inverters of sky130_fd_sc_hd__dfxtp_1, sized as in the cell) against the whole kit flop | macro at ss, 1.62 V, both at once | 1970 s, 3.27 GiB; access 3.9531 ns, margin 629.45 mV | 1877 s, 3.12 GiB; access 3.9455 ns, margin 630.03 mV, code 4, no error |

- **The replica configuration now runs beside the others.** At 0.43 GB a
  run it fits beside six whole-core runs, so `make test` starts it with
  up to two jobs on the cores and memory that those leave, and prints its
  log when the others have ended. The earlier attempt at this ran out of
  memory, with replica runs of 2.8 GB (section "CI run of 1d3ded9: over the
  CI time, and a fault not caught"). On
  a machine with no core or memory left over, it runs after the others.
- **The ripple window's edge comes from a read of its own.** The added
  read of row 0 after the first write moves the judged read by one cycle
  (to 370 ns) and the run by 20 ns. Its window relative to the clock edge
  is the judged read's on the steady supply: 2.27 to 2.99 ns at ss, where
  the old search run found 2.26 to 2.99 ns. The edge is set by `alter` on
  the three supply sources while the transient is stopped, and the judged
  read's own window is printed beside it, as before. `make ripple-window`
  steps the edge from 370.5 to 373.5 ns.
- **The Q loads keep the input stage of the flop.** The D pin of the kit
  flop enters one inverter and its CLK pin another; the rest of the cell
  sits behind them, so the load that Q and the clock buffer see is kept
  while 20 of each load's 24 transistors go. The access moved by 7.6 ps.
  The capacitance-only Q load of the section "Two more levers, measured"
  also dropped the clock pins and moved the access by 22 ps.
- **Tried and not kept: block-run keys scoped to the cells a deck uses.**
  The faults step is set by the calibration-row fault, whose draws bench
  runs its 21 block decks at the five corners one after another. With a
  deck's key made from only the subcircuits that it reaches, the draws
  bench at ss under the fault's patch took 5 of its 21 decks from the
  store (the three access decks and two replica decks), and the fault was
  caught as in CI (992 dies of 1000 with CLAMP). The sense and capture
  decks, which set a corner's time, depend on the calibration cell and on
  the column run, so they ran again, and the corner took as long
  (317 s with two decks at a time). The change was not kept.

- **`stop at 30n` did not stop the run.** ngspice 45 answered "Syntax
  error parsing breakpoint specification" and ran the transient to its
  end, so a source altered afterwards applied to a fresh run. `stop when
  time > T` stops it, but the condition stays true after `resume` and
  stops the run again at once; the ripple deck deletes it (`delete all`)
  before it resumes. Both were found on a small RC deck before the change.

### CI run of beece24: exit 0 in 90 minutes

`.ci/run` on a clean clone of beece24 (the three changes above), empty
HOME, under `/usr/bin/time`, started 16:06 on 2026-12-28 with nothing
else running: exit 0 in 5388 s (89.8 min), 29,550 s of user and 348 s of
system time (498 CPU minutes). The array and replica configurations
ended SIGNOFF PASS, and `signoff/tulse.toml` SIGNOFF OPEN with the same
two open rows as before (timing_margin_model 6.04 % at sf,
capture_held_difference 16.41 ps at ss).

| step | wall | the run of 7ee6c45 |
|---|---|---|
| set-up, unit tests, layouts, lumped extraction, array configuration (replica beside it) | 8 min | 11.5 min, with the replica after the array |
| spec step of `signoff/tulse.toml` | 64.5 min (3868 s) | 94 min |
| faults step | 17.7 min (1062 s) | 18.6 min |

| run | s | in the run of 7ee6c45 |
|---|---|---|
| sim, tt | 874 | 1190 |
| macro tt, ss, ff, sf, fs | 1775, 1938, 1708, 2142, 1743 | 2565, 2639, 2381, 2723, 2288 |
| macro ss and sf at 1.5 V | 2051, 2097 | 3001, 2726 |
| leak, ff | 935 | 1418 |
| power, tt | 959 | 1474 |
| model, five corners | 591-786 | 864-1043 |
| ripplewin ss, sf | 691, 767 | 1338, 1274 |

- **Most of the gain is the machine.** The leak bench, which the changes
  touch only through the Q loads on the buffers' supply, ran in 935 s
  against 1418 s, and the whole-core runs took 0.65-0.79 of their time in
  the run of 7ee6c45, where the Q loads account for about 0.05. The
  faults step, which holds no whole-core run, took about as long. At the
  speed of the day of 7ee6c45 this run would take roughly 8/0.7 + 64.5/0.7
  + 18, about 120 minutes, so CI is still not safely under its cut on a
  slow day.
- **What the changes did.** The ripple window no longer ends the spec
  step: its single runs ended at 17:15 and 17:18, with the sf macro run at
  1.5 V ending at 17:17, and that run (started when the first macro run
  ended, 28.5 minutes in) now sets the step. The replica configuration
  ran beside the array's and ended with it, taking 3.5 minutes off the
  start; the array's five runs took 360 s beside it against 218 s alone.
- **Figures.** Access 1.680-3.946 ns (ss), the stretch row met with
  3.946 ns, and 4.601 and 5.583 ns at 1.5 V (sf, ss) with no error; bit
  line margin 615.4-801.7 mV; leakage 33.1 nA at ff; power 0.3122 mW;
  ripple window 623.6 (sf) and 644.6 mV (ss); model access error
  2.05-3.59 %. The model's draws and the capture bench, which the changes
  do not touch, gave the figures of the run of 7ee6c45.
- **The periphery's standby current moved.** The leak bench at ff gave
  43.2 nA from VDD against 38.6 nA, while the array's stayed at 33.1 nA.
  The Q loads sit on the buffers' own supply, so no current of theirs is
  in that figure. The window holds only 11.8 fC of VDD charge, and the
  changed Q loads change the bench's time steps, which is the likely
  cause; it was not run down further.
- **Faults.** calibration_row_normal_clamp was caught with CLAMP on 933
  (tt), 992 (ss), 835 (ff), 41 (sf) and 908 (fs) of 1000 dies, least model
  margin 195-352 mV. backoff_one and n5_drain_vdd were caught as before.
- **Levers left.** Starting the replica configuration with the tulse
  configuration instead of the array's would take another 2-3 minutes off
  the start. In a macro run 1972 of its 17,037 time steps sit at the
  0.5 ns largest step and cover 986 of its 1610 ns (tt, this run), so a
  larger largest step would save at most about a tenth of the steps; it
  was not tried. The sf run at 1.5 V still starts only when the first
  macro run ends, and the two 1.5 V runs of the stretch row
  pattern_errors_1v5 are what make two waves.
