Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below is kept with its failing case,
its severity, the fix that the plan now carries, and the bench, row or test
that covers it, with the result so far. The second table holds the cases of a
later reading of the plan. Figures name the run that made them; "not yet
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
       block runs, schematic). macro.bl_margin_mv at a fixed code of 3:
       least 635 mV (sf), CI run of a276f85, schematic. The calibration, the model and
       its histogram are not yet built.
   * - 2
     - The column latch was transparent while SAE was high, and SAE fell only
       after precharge began, so a weak '0' bitline recovered through the open
       latch.
     - serious
     - Each column captures its skewed inverter in a register on the SAE
       rising edge. SAE is gated by RWL, WL and RWL fall after the hold time,
       and PRE_N falls after SAE has fallen.
     - sim.errors 0 at tt (row func_typ_errors) and macro.errors 0 at all
       five corners, code 3 (CI run of a276f85, schematic). doc/read_waveform.png, from
       that run's sim raw file, shows Q moving only at the SAE edge and
       PRE_N falling after SAE.
   * - 3
     - At ff, a driver release or PRE_N that follows the CLK fall while WL is
       still high writes '1' through N6 into a cell just written '0', because
       the footer is cut.
     - serious
     - Write end order: WL falls (watched on a dummy wordline), then WWL
       rises, then the drivers release and PRE_N falls.
     - macro checkerboard and inverse: 0 errors at all five corners
       (CI run of a276f85); the sim pattern writes and reads back both values in
       every column (tests/test_stimulus.py).
   * - 4
     - A DC write '1' margin is meaningless for this cell: with WWL low Q
       drifts up through P1's leakage and every sample reads 0 or VDD, so the
       N5 fault is not caught.
     - serious
     - wm1 is a transient bench with write pulses of the core's width, the
       amplitude bisected with alterparam and reset.
     - wm1_mc at every corner: least 121 mV (ss), CI run of a276f85. The planted
       fault n5_drain_vdd fails wm1_mc (faults check passed, same run).
   * - 5
     - I(VDDA) missed part of the array leakage (WWL drivers on VDD), and
       plain pfet_01v8 in P1 and P2 would alone exceed 1 uA at ff.
     - serious
     - WWL output stages on VDDA, the replica wholly on VDD, P1 and P2
       pfet_01v8_hvt, and every periphery PMOS that is off in standby hvt.
     - leak.array_leak_ua at ff: 0.038 uA, with leak.periph_leak_ua of
       0.090 uA beside it (CI run of a276f85, schematic).
   * - 6
     - A leakage window with one unpaired ripple edge reads +-0.25-0.5 uA
       against an expected 0.4-0.7 uA.
     - serious
     - The leak bench integrates over two whole ripple periods from 50 ns
       after the clock stops, the same phase at both ends.
     - The leak deck: cells start in the stored state, the window is two
       whole periods from 50 ns after the stop. 0.038 uA with 0s and
       0.016 uA with 1s at ff (CI run of a276f85), which agrees with 272 times the
       cell bench's leakage. It has no measurement script, so the script
       test of the plan does not apply.
   * - 7
     - A start-up calibration drifts with supply, temperature and ripple
       when the detector does not track the sense trip.
     - serious
     - The replica detector is an instance of the column's own skewed
       inverter (tulse_senseinv) on the same supply.
     - Built. The cross runs outside CI need the calibration logic and are
       not yet built.
   * - 8
     - CI time of 38-45 min on 8 cores against a 30 min aim.
     - serious (CI)
     - sim without calibration, KLU, ripple at 7.3 MHz, short benches for
       faults; the first whole-core run is timed.
     - The whole CI run took 29 min 38 s with six runs at once (design
       notes).
   * - 9
     - A read that never reaches Q passes: Q keeps its old value.
     - minor
     - Calibration writes and reads 1s first. The benches start the sense
       registers at an output of 1 and the calibration row at 1.
     - The benches' power-up state is built (benches/stim/init.spice). The
       caltb cases are not yet built.
   * - 10
     - A first failure at code 1, or none, is not flagged.
     - minor
     - A CLAMP output flags both endings.
     - Not yet built (tulse_cal and caltb).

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
       window (bench ripplewin): a first run finds the window between the
       replica bitline's fall and SAE at each corner, the second puts the
       edge there. It is the project's own row bl_margin_ripple_window. The
       model is to take the supply at the RBL crossing and at SAE apart.
     - ripplewin at tt, ss and fs: 843, 716 and 845 mV against 150 mV
       (schematic, code 3; the other corners run in CI). The case does not
       bite here, because the '0' bitlines are at ground by SAE; the edge
       costs 30 mV at ss. The model's part is not built yet and is listed.
   * - 2
     - r covers 30 C or 90 mV of drift, while a die calibrated at 1.98 V and
       85 C can be read at 1.62 V and -20 C, and the planned cross-check
       changes the process instead.
     - serious
     - r for the full supply and temperature range; cross runs with the
       process fixed, calibrating at one extreme and reading at the other,
       held to 150 mV.
     - Not yet built (calibration logic and cross runs); listed.
   * - 3
     - A CAL_REQ held until READY returns starts a second calibration at the
       next edge and the user's first write is lost.
     - serious
     - CAL_REQ starts one calibration per rising edge sampled on CLK and is
       ignored until it has been low again; caltb gets a request held past
       READY followed by a write.
     - Not yet built (tulse_cal, caltb); the rule stands in the pending
       description of the calibration logic.
