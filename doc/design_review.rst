Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below is kept with its failing case,
its severity, the fix that the plan now carries, and the bench, row or test
that covers it, with the result so far. The second table holds the cases of a
later reading of the plan, and the tables after it the findings of the
later rounds, held after the first cut. Figures name the run that made them; "not yet
built" means that the part that carries the fix does not exist yet, and the
matching row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - 1
     - Two codes of back-off only guarantee one code step, which is 60-130 mV
       of bitline at ss for a mid-range code, under the 150 mV row. Under the
       first plan's rule no code would ever fail.
     - serious
     - The calibration row is built of weak cells with r of about 0.65 of the
       normal read current, so the code at which they just pass leaves normal
       cells (VDD_pre - V_trip)/r of swing. Back-off only absorbs the step.
       N0 = 6.
     - tulse_ccell built (r = 0.635-0.675 over the five corners, cellread
       block runs, schematic). After the start-up calibration the macro
       bench reads with code 3 (code 2 at sf), with neither FAULT nor CLAMP,
       and macro.bl_margin_mv is least at sf with 608 mV (signoff run of
       2d6436b, extracted replica). The model bench's 1000 draws choose
       codes 0-3 over the five corners (first failing code 2-5), and their
       least margin is 511-736 mV against 150 mV (row bl_margin_model, CI
       run of 4f1fc70). With each column's sense-register capture spread
       drawn, the weakest read at sf missed its capture by 3.6 ps and one
       die of 1000 read two bits wrong (CI run of 4f1fc70). With the
       register that captures from one state the sf margin is 6.0 % of WL
       to SAE and no die reads a bit wrong (row timing_margin_model at
       10 %, pending at sf; draws bench, CI run of 3cd2939). Whole-core dies with mismatch (``make
       dies`` on bf1381c) choose code 2 at ss and 0-1 at sf, first failing
       code 2-4, read without errors and keep at least 591 mV (design
       notes, "Calibration against transistor dies").
   * - 2
     - The column latch was transparent while SAE was high, and SAE fell only
       after precharge began, so a weak '0' bitline recovered through the open
       latch.
     - serious
     - Each column captures its skewed inverter in a register on the SAE
       rising edge. SAE is gated by RWL, WL and RWL fall after the hold time,
       and PRE_N falls after SAE has fallen.
     - sim.errors 0 at tt (row func_typ_errors) and macro.errors 0 at all
       five corners after calibration (signoff run of 2d6436b, extracted
       replica). doc/read_waveform.png, from that run's sim raw file, shows
       Q moving only at the SAE edge and PRE_N falling after SAE.
   * - 3
     - At ff, a driver release or PRE_N that follows the CLK fall while WL is
       still high writes '1' through N6 into a cell just written '0', because
       the footer is cut.
     - serious
     - Write end order: WL falls (watched on a dummy wordline), then WWL
       rises, then the drivers release and PRE_N falls.
     - macro checkerboard and inverse: 0 errors at all five corners after
       calibration (signoff run of 2d6436b); the sim pattern writes and reads
       back both values in every column (tests/test_stimulus.py).
   * - 4
     - A DC write '1' margin is meaningless for this cell: with WWL low Q
       drifts up through P1's leakage and every sample reads 0 or VDD, so the
       N5 fault is not caught.
     - serious
     - wm1 is a transient bench with write pulses of the core's width, the
       amplitude bisected with alterparam and reset.
     - wm1_mc at every corner: least 121 mV (ss), signoff run of 2d6436b,
       schematic. The planted fault n5_drain_vdd fails wm1_mc (faults check
       passed, same run).
   * - 5
     - I(VDDA) missed part of the array leakage (WWL drivers on VDD), and
       plain pfet_01v8 in P1 and P2 would alone exceed 1 uA at ff.
     - serious
     - WWL output stages on VDDA, the replica wholly on VDD, P1 and P2
       pfet_01v8_hvt, and every periphery PMOS that is off in standby hvt.
     - leak.array_leak_ua at ff after calibration: 0.039 uA, with
       leak.periph_leak_ua of 0.042 uA beside it (signoff run of 2d6436b,
       extracted replica).
   * - 6
     - A leakage window with one unpaired ripple edge reads +-0.25-0.5 uA
       against an expected 0.4-0.7 uA.
     - serious
     - The leak bench integrates over two whole ripple periods from 50 ns
       after the clock stops, the same phase at both ends.
     - The leak deck: cells start in the stored state, the window is two
       whole periods from 50 ns after the stop. 0.039 uA with 0s and
       0.021 uA with 1s at ff (signoff run of 2d6436b), near 272 times the
       cell bench's 0.135 and 0.063 nA. It has no measurement script, so the
       script test of the plan does not apply.
   * - 7
     - A start-up calibration drifts with supply, temperature and ripple
       when the detector does not track the sense trip.
     - serious
     - The replica detector is an instance of the column's own skewed
       inverter (tulse_senseinv) on the same supply.
     - Built. ``make cross`` (process fixed, calibrated at 1.98 V 85 C or
       1.62 V -20 C and read at the other end, extracted replica) passes
       all ten cases on 509ac3d with 585-844 mV of bitline margin. On
       2d6436b two cases had failed (ff calibrated cold and read hot, sf
       calibrated hot and read cold) because the sim bench's coarse time
       steps mis-resolved the sense register. The sim and cal decks now
       run at ``.options trtol=1`` (design notes, cross runs).
   * - 8
     - CI time of 38-45 min on 8 cores against a 30 min aim.
     - serious (CI)
     - sim without calibration, KLU, ripple at 7.3 MHz, short benches for
       faults; the first whole-core run is timed.
     - The first cut's CI run took 29 min 38 s with six runs at once. With
       calibration in every whole-core bench and the extracted replica,
       the CI run of 8106b2d simulates 15.83 us of whole-core time (under
       the 16 us budget) and took 62 min 44 s, inside the 120 minute cut
       but over the 30 minute aim. With the sim and cal benches at the
       tighter time-step tolerance, the CI run of 6902f44 took 57 min 1 s
       (design notes). With the error model and its fault entries, the CI
       run of 1d3ded9 took 2 h 40 min (macro runs of 42-49 min, a fault run
       of the model's five corners one at a time), over the 120 minute cut.
       The listed-miss fault entry now runs only with ``--release`` and the
       whole-core decks skip the operating point's failed first Newton
       attempt; the CI runs of ba85a44 and 38d5452 then passed in 96 and
       95 min (spec step 63 and 62 min, faults 28 and 29 min), inside the
       cut. The 30 minute aim is still missed by a factor of three: the
       seven macro runs of about half an hour on six slots set the spec
       step (design notes, "CI runs of ba85a44 and 38d5452"). With the
       calibration-row fault's entry on the draws bench (no whole-core
       read), the CI run of 614be06 passed in 86 min (spec step 64 min,
       faults 17 min), and the CI run of a291ea8, with the ripple
       window's runs started earlier, in 70 min (spec step 49 min, on a
       day when the same simulations took a fifth less CPU time).
       Starting from ``.ic`` with ``uic`` and ngspice's device bypass
       were tried and not kept, because they moved the figures. The seven
       macro runs of 22-31 min on six slots, which the memory of a
       whole-core run sets, hold the spec step at 49-64 min, so the hour
       is not reached (design notes, "Levers tried for the CI time", "CI
       run of 614be06" and "CI run of a291ea8"). With the drawn array
       extracted in every whole-core bench the CI run of 30cd307 took
       101 min (spec step 70.5 min, faults 22 min), with macro runs of
       33-38 min. The array's coupled extraction made the transient 31 %
       longer, so the whole-core benches simulate it with the coupling
       capacitors lumped to ground (7 % longer), and the model's block
       runs now run two at a time (design notes, "Whole-core run time with
       the drawn array" and "CI run of 30cd307"). The CI run of 1187266
       took 122 min (spec step 97 min, faults 15 min, 624 CPU min), two
       minutes over the cut, on a day when the same sim run took about a
       quarter longer; the sense register of its own added about 3 % to a
       whole-core run (design notes, "CI run of 1187266"). The CI run of
       3cd2939 took 126 min (730 CPU min). Device bypass on every
       whole-core bench but the leak bench, and a store of finished block
       runs from which the draws bench takes the model bench's, brought
       the CI run of 7ee6c45 to 669 CPU min but only to 123 min, still over
       the cut, on a day when the leak bench without bypass ran 13 % slower:
       the sf macro run at 1.5 V starts when the first macro run ends and
       sets the spec step at 94 min (design notes, "CI run of 7ee6c45").
       The CI run of beece24, with the replica configuration beside the
       array's, the ripple window in one run and lighter Q loads, took
       90 min (498 CPU min), but on a faster day: at the speed of the run
       of 7ee6c45 it would take about 120 min (design notes, "CI run of
       beece24").
   * - 9
     - A read that never reaches Q passes: Q keeps its old value.
     - minor
     - Calibration writes and reads 1s first. The benches start the sense
       registers at an output of 1 and the calibration row at 1.
     - The benches' power-up state is built (benches/stim/init.spice), and
       tulse_cal writes and reads 1s first. In every calibrating bench,
       calcheck holds the outcome to the rule applied to the reads it saw
       (cal_mismatch 0 at the five corners, signoff run of 2d6436b). The
       caltb cases read_never_reaches_q and stale_q both end in FAULT at
       the all-1s read, before any read of the 0s (signoff sim of caltb on
       b9d070c, failures 0).
   * - 10
     - A first failure at code 1, or none, is not flagged.
     - minor
     - A CLAMP output flags both endings.
     - tulse_cal raises CLAMP for both endings. The project's row
       cal_clamp holds the flag at 0 after calibration at the five corners
       (signoff run of 2d6436b). The caltb cases first_failure_at_code_one
       (code 0, CLAMP) and no_code_fails (code 7, CLAMP) pass, as does
       code_zero_fails (code 0, FAULT) (signoff sim of caltb on b9d070c).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - 1
     - A supply edge after the replica bitline has crossed the detector but
       before SAE lowers the sense trip while the firing time is already
       fixed, and no bench or model covers that window.
     - serious
     - A short transistor read with the falling ripple edge inside the
       window (bench ripplewin): a first read at the calibrated code on
       the steady supply finds the window between the replica bitline's
       fall and SAE at each corner, and the run, stopped after it, puts
       the edge there in the read two cycles later. It is the project's own row bl_margin_ripple_window. The
       model is to take the supply at the RBL crossing and at SAE apart.
     - ripplewin after calibration, with the edge inside the window and
       VDD at SAE at the ripple's low level: 684 (tt), 627 (ss), 721 (ff),
       617 (sf) and 660 mV (fs) against 150 mV (signoff run of 2d6436b,
       extracted replica). CI runs the row at sf and ss, where it is least.
       The model takes the supply at the replica bitline's crossing and at
       SAE apart and draws the edge's time across each read, from 200 ps
       before RWL to 200 ps after SAE (design notes, error model).
   * - 2
     - r covers 30 C or 90 mV of drift, while a die calibrated at 1.98 V and
       85 C can be read at 1.62 V and -20 C, and the planned cross-check
       changes the process instead.
     - serious
     - r for the full supply and temperature range; cross runs with the
       process fixed, calibrating at one extreme and reading at the other,
       held to 150 mV.
     - ``make cross``: 8 of 10 cases pass, and ff cold-to-hot and sf
       hot-to-cold pass too once the time steps are tightened (finding 7
       above, design notes). The rerun at that tolerance is listed in
       ``signoff/pending``.
   * - 3
     - A CAL_REQ held until READY returns starts a second calibration at the
       next edge and the user's first write is lost.
     - serious
     - CAL_REQ starts one calibration per rising edge sampled on CLK and is
       ignored until it has been low again; caltb gets a request held past
       READY followed by a write.
     - tulse_cal takes one calibration per rising edge of CAL_REQ sampled
       on CLK and ignores the request until it has been low again. The
       caltb case request_held_past_ready (a request held through a
       recalibration and past READY, then a write that lands) passes, and
       request_high_through_reset shows that a request high since reset
       starts no second calibration (signoff sim of caltb on b9d070c).

Second round: the revised read timing
-------------------------------------

A later review worked the firing equation at each corner by arithmetic on
the first cut's netlists. Both findings concern a read wordline below VDD,
which the plan dropped, so the fix is the read timing that was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - 11
     - A read wordline below VDD breaks the 6 ns access at ss: the cell
       slows several times more than the logic chain from tt to ss and
       -20 C, so x falls to about 0.1 at ss and the access grows to
       6.2-8.5 ns.
     - serious
     - The read wordline stays at VDD. RWL comes from the read enable and
       leads WL by two more stages of logic, the replica cells take the
       calibration cell's read stack, and C_RBL is a 12 x 12 um MIM
       (design notes, "Replica timing and calibration").
     - read_access after calibration: 3.79 ns at ss (under the 4 ns
       stretch) and 2.13 ns at tt, split CLK to WL 2.15 / 1.25 ns, WL to
       SAE 0.95 / 0.52 ns, SAE to Q 0.69 / 0.36 ns (design notes, "Read access
       at ss against the stretch row"). macro.cal_code
       is 3 at tt, ss, ff and fs and 2 at sf (first failing codes 5, 5, 5,
       5 and 4), and the project's row cal_clamp is 0 at all five corners.
       All from the signoff run of 2d6436b, extracted replica. With the
       drawn array and the sense register of its own: 3.85 ns at ss and
       2.26 ns at tt, WL to SAE 1.15 / 0.70 ns, SAE to Q 0.50 / 0.28 ns,
       chosen codes 2, 3, 2, 2 and 3 at tt, ss, ff, sf and fs, cal_clamp 0
       (CI run of 1187266).
   * - 12
     - A lowered read wordline multiplies the cell's current mismatch about
       sevenfold at the cold read, so a die calibrated at 1.98 V and 85 C
       and read at 1.62 V and -20 C at ss leaves its weakest cell about
       79 mV below the trip after the ripple edge, against 150 mV.
     - serious
     - Full-drive reads (finding 11). The cross runs keep the process
       fixed, calibrate at one end of the supply and temperature range and
       read at the other, both ways, held to 150 mV.
     - ``make cross`` at the five process corners, both ways (on
       509ac3d, extracted replica): all ten cases pass with 585-844 mV of
       bitline margin and zero errors. On 2d6436b two cases had failed on
       the sim bench's coarse time steps, which the sim and cal decks now
       avoid with ``.options trtol=1``. The model's part,
       bl_margin_min_mv over 1000 draws with the cell sigma from a
       fixed-seed run of 40 cells, is 620-779 mV at the five corners
       (model bench). The model does not cover drift between calibration
       and use, which the cross runs cover.

Third round: CI time, the drawn array and a retention mode
----------------------------------------------------------

A third review read the specification, the plan's section beyond it and
the design as built, and worked its cases by reading and arithmetic.
Finding 17 concerns the CI time. Findings 13-16 concern the retention
mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - 17
     - Starting the whole-core decks from ``.ic`` with ``uic`` and a
       supply ramp erases the states: a cell's Q set to VDD while VDDA is
       at 0 forward-biases the PMOS junction and every cell comes up in its
       preferred state, so the leak bench's 0s and 1s runs start alike, row
       16 and the sense registers lose their 1s, and the control registers
       have no ``.ic`` at all.
     - serious
     - Supplies at full value from t = 0, both nodes of every latch set by
       ``.ic``, a check at 1 ns that every state holds, and the lever kept
       only if both leak figures and every other figure are reproduced.
     - Tried on a scratch copy of ac6dc18 with the supplies, both nodes of
       every cell and register latch, the bitlines, WWL and the SAE driver
       set by ``.ic``: the leak bench at ff gave 0.020071 uA with 0s and
       with 1s (0.041283 and 0.020901 uA from the operating point). The
       periphery's other nodes start at 0 V, WWL dips to 0.79 V and WL
       rises to 0.34 V in the first picoseconds, and cells holding 0 hold 1
       after 1 ns. The lever is not kept, and the decks start from their
       operating point (design notes, "Levers tried for the CI time").

The same reviewer found two points of the drawn array sound and left them
to the resize rule: an array of 6,800-8,200 um2, and a drawn bitline that
would carry more than the 10 fF of wire that the replica's load was sized
on. The drawn array takes 6353.4 um2 (``signoff run signoff/array.toml``),
and its bitline carries 23.6 fF of wiring, so the replica's MIM went from
12 x 12 to 14 x 14 um, which put the first failing code of the start-up
calibration back at 4 or 5 at the five corners (design notes, "Array as
drawn").

Fourth round: interface timing, the Verilog view and four banks
---------------------------------------------------------------

A fourth review read the plan's later sections on interface timing, the
Verilog view and a four-bank macro against the design as built. None of
these parts is built yet, so no bench covers the findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - 18
     - Decks that start with the code set by ``.ic`` never calibrate, and
       with a CLK low phase under about 3.6 ns at slow every calibration
       command is taken one edge late, so every die ends with FAULT.
     - serious
     - Period and width decks start from RST_N; the routed tulse_cal is
       timed by STA at the same waveform; the larger figure is published.
     - not yet built (``make timing``)
   * - 19
     - A deck that writes and reads back the same row cannot fail where
       the CLK low and high times bite, and wm1_mc holds 121 mV only for
       the 8 ns write pulse.
     - serious
     - Write row r, read another row holding the inverse, then read r;
       rerun wm1_mc at the candidate pulse.
     - not yet built (``make timing``)
   * - 20
     - Icarus 13 and Verilator ignore ``specify`` timing checks, so the
       view passes through every violation.
     - serious
     - The view checks its timing in behavioural code and sets X.
     - not yet built (``views/tulse.v``)
   * - 21
     - The view's X covered too little for A, WEN and CEN violations.
     - serious
     - X on every word matching the stable address bits; a CEN or WEN
       violation is a possible write; both WEN registers characterized.
     - not yet built (``views/tulse.v``, ``make timing``)
   * - 22
     - With four banks, the pins show the new bank's old word between the
       select's change and its access.
     - serious
     - tQH per corner through the mux from STA; the four-bank view drives
       Q to X in that window.
     - not yet built (four banks)
   * - 23
     - The interface deck carried all of tulse_cal but one of the 16
       column clock loads, so D's hold looked better than it is.
     - minor
     - Each pin's cone alone, with the clock's whole load.
     - not yet built (``make timing``)
   * - 24
     - The four-bank flow did not bound the read path through the mux.
     - minor
     - q's input delay is the bank access per corner and q to Q is bounded
       by 6 ns less that access.
     - not yet built (four banks)

Fifth round: capture from one state, and the code range under mismatch
----------------------------------------------------------------------

A fifth review read the plan's section on capture from one state and the
code range against the register, the column, tulse_cal and the model's
runs, by reading and arithmetic. The register change and its bench are
built; the replica's groups, ``make cross`` with CLAMP counted and the sf
dies after the change are not yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - 25
     - A master preset fights the sense inverter in every column through
       standby, and a slave preset moves Q within 1 ns of SAE, so code 0
       fails and every die ends with FAULT.
     - serious
     - No preset. The slave opens only after the master has closed, on
       its own clock pair derived after CK.
     - Built (tulse_sreg). The capture bench runs past SAE's fall, the
       bitline's precharge and a standby window with Q unchanged and
       prints the supply current there. The held difference fell from
       24-54 ps to 3.1-16.4 ps over the five corners (row
       capture_held_difference, at most 5 ps, pending with that figure,
       schematic, CI run of 3cd2939).
   * - 26
     - Reading 1s before each calibration read of 0 costs three cycles a
       code and overruns the stimulus' first user edge.
     - serious
     - Not used.
     - Calibration is unchanged (tulse_cal and the cocotb bench as before).
   * - 27
     - Dies at the default truncation tolerance, a 4.69 ps sense grid and
       capture judged by Q 2.5 ns after SAE could not see a register
       spread of 20-30 ps.
     - serious
     - Dies at trtol=1, a search to 1.5 ps or finer, and capture judged by
       Q within 1.1 times the nominal SAE to Q (1 held) or never above a
       tenth of the supply (0 held).
     - The capture bench searches to 0.78 ps with those criteria. The sf
       die at both tolerances is not yet run (``make dies`` after the
       change).
   * - 28
     - The replica's load shifts every corner by the same number of codes,
       the code range was judged only at the five corners, and ``make
       cross`` counted CLAMP as a pass.
     - serious
     - The step set by the replica's groups, the range judged at the cross
       ends, and ``make cross`` failing on CLAMP and FAULT.
     - Not yet built. With the new register the model's first failing code
       is 4-5 at the five corners with no CLAMP, and the step at every
       code is already 5.7-7.4 % of WL to SAE (design notes, "Capture from
       one state").
   * - 29
     - A 10 % timing margin at sf had no lever, with the two-code back-off
       taken as 35 ps.
     - serious
     - The code step, and a row on the model's timing margin set once the
       register and the groups are in.
     - Row timing_margin_model at 10 %. The model's back-off is 21-28 % of
       WL to SAE, not 35 ps, and the sf margin is 6.0 % with the new
       register (pending), 11.9-22.4 % elsewhere (draws bench, CI run of
       3cd2939).
   * - 30
     - Six dies cannot check a 1-in-1000 tail.
     - minor
     - The capture spread from one 40-register mismatch deck beside the
       dies' 96 per-column leads; the tail judged at k <= 2.
     - The model's capture deck (40 sense paths with their own mismatch)
       gives 5-13 ps of spread with the new register. One sf die of 1000
       fails first at code 2. The dies' leads are not yet rerun.
   * - 31
     - The cost of the change was judged on SAE to Q alone and missed the
       code shift.
     - minor
     - Access at the new chosen code per corner against the 6 ns row, the
       4 ns stretch printed, and energy a cycle.
     - Transistor access 1.68-3.95 ns at the chosen codes (3.95 ns at ss
       against the 4 ns stretch), SAE to Q up 0.10-0.18 ns, the model's
       slowest ss die 4.18 ns, and 6.25 pJ a cycle at tt against 6.01
       (macro, power and draws benches, CI run of 3cd2939).
