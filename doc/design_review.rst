Design review
=============

The plan was reviewed before design work, and the tables below keep each finding with the fix
that was taken and the test or run that covers it. Rows are numbered as in the plan's review.
Row A, found in a later reading of the plan and the specification, is the project's own. A run named in the last column is a row of
``signoff/nepreg.toml`` unless it says otherwise, and a finding whose part is not built yet is
listed in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At fast_hot and 0.05 mA the pass device's weak-inversion gm and the Cg Cout / Cc term put
       the output pole near 1.4 MHz, so the planned crossover left 13 to 53 deg of margin.
     - blocks phase_margin_light
     - The bias sinks a 20 uA floor from ``out`` (``MNF``), so the pass device carries about
       80 uA at light load and its gm follows 1/R like the pair's. Crossover near 1 MHz at tt.
       With a 30 uA floor, ``signoff sim`` of ``loop`` and ``step`` gave 3 deg more margin at
       fast_hot and 7 mV less undershoot at slow_hot_low_supply, and ``iq`` gave 11 uA more at
       tt. That change was not taken, and the floor stays as planned.
     - ``loop`` at every corner, both loads, printing ``fc_*_hz`` and ``pole_*_hz``. The corner
       fast_hot_low_supply (ff, 2.7 V, 125 C) is a corner of the configuration.
   * - 2
     - At slow_cold and 5 mA, PSRR at 10 kHz is 20 log(fc / 10 kHz) whatever the DC loop gain,
       so a 0.5 MHz crossover gives only 32 dB.
     - blocks psrr_10k
     - Crossover window of 0.7 to 1.1 MHz at tt, with Cc of 8 pF and a pair gm near 115 uS.
     - ``psrr`` at every corner. In the first cut's run, slow_cold gave 38.05 dB against
       20 log(fc / 10 kHz) = 38.03 dB from ``loop`` at 5 mA (fc 0.797 MHz). In the run of the
       README, on the extracted core with the fast path ``CF``, slow_cold gives 40.54 dB against
       37.0 dB from fc of 0.709 MHz, so the fast path adds about 3.5 dB to the crossover's
       share. That comparison is read from the runs and is not automated.
   * - 3
     - At fast_hot the 0.05 to 5 mA step undershoots while the pass device is still in weak
       inversion, 112 to 145 mV, and 132 to 167 mV at ss, 2.7 V, 125 C.
     - blocks load_step_undershoot
     - The 80 uA light-load floor of finding 1.
     - ``step`` at every corner, with slow_hot_low_supply (ss, 2.7 V, 125 C) among them.
   * - 4
     - The load release overshoots to 1.94 to 2.00 V, and at start-up the unbiased amplifier
       lets the output follow ``vin``.
     - loses margin
     - ``MPU`` holds the pass gate at ``vin`` while the bias is down. The benches print the
       peaks. There is no row for them.
     - ``step`` prints ``overshoot_mv`` and ``step_peak_v``, ``startup`` prints
       ``startup_peak_v``, at every corner.
   * - 5
     - With the beta multiplier stuck at zero, 90% of final is met at t = 0 and the output
       floats up, so two start-up rows pass on a dead circuit.
     - loses margin
     - The start-up measurement fails its run when the settled bias current is below half of
       its 2 uA design value.
     - Planted fault ``startup_unconnected``. Without the start-up branch the bias still comes
       up at the warm corners, but at slow_cold and slow_cold_rc_low it stays dead, the
       start-up runs fail, and function_corners and bias_startup_time get no value there. The
       fault entry's own check (``make check-startup``) must print the measurement's dead-bias
       message.
   * - 6
     - At slow_cold the bias needs about 2.3 V of ``vin``, so bias up before 2 V can't hold.
     - minor
     - Budget corrected.
     - ``startup`` prints ``bias_vin_v``.
   * - 7
     - At fast_hot, 3.6 V and 0.05 mA the gain error is the gate's distance from the amplifier's
       balance point over the amplifier's own gain, 25 to 45 mV for a gain of 31 to 55.
     - blocks systematic_error_light
     - Cascoded folded-cascode output, so the amplifier's gain stays far above 64 dB with its
       output at the pass gate's voltage.
     - systematic_error_light at every corner, 2.7 to 3.6 V and -40 to 125 C. The model bench
       prints the amplifier's gain at the pass gate's voltage (``amplifier_gain_db``, 77.2 dB
       at least, fast_hot, in the sign-off run of commit 51cff98) and its balance point
       (``balance_gate_v``).
   * - 8
     - Each divider unit's poly heads add mismatch that length does not shrink, 19.3 mV at
       3 sigma for 0.35 um units, and fifty samples estimate sigma only within 0.8 to 1.2.
     - blocks mismatch_error at narrow widths
     - Units 1.41 um wide, 550 um2 of body a half, six units a half.
     - mismatch_error (50 samples), ``make mismatch300`` (``doc/mismatch300.rst``) and the
       model's own 300 samples (``make model-mismatch300``, ``doc/model_mismatch300.rst``).
   * - 9
     - PSRR at 1 MHz follows finding 2 and comes to about 3 dB.
     - minor (stretch row)
     - Printed as unmet, no design attempts.
     - psrr_1m, printed.
   * - 10
     - Halving Rz moves the phase margin by about 1 deg, and Cc on the folding node raises it,
       so those planted faults would escape.
     - minor
     - Circuit fault: Cc at a tenth of its size. Layout fault: one divider unit at half length.
     - Planted fault ``cc_tenth`` must fail phase_margin_light. The layout fault waits for the
       drawn divider.
   * - 11
     - About 150 ngspice runs at 12 s of library load each would take 45 CPU-minutes.
     - minor
     - signoff loads the models without the library call.
     - The CI time is recorded in the README.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A
     - Slow transistors were only ever simulated with high R and C, and fast ones with low R and
       C. At ff, 125 C with high R and C the crossover falls, so the undershoot can grow to
       168 mV. At ss, -40 C, 2.7 V with low R and C the bias current rises where the tail has
       only about 0.3 V.
     - could hide a miss of load_step_undershoot
     - Two crossings are corners of the configuration, fast_hot_rc_high (ff, 3.6 V, 125 C, high
       R and C) and slow_cold_rc_low (ss, 2.7 V, -40 C, low R and C), so every row runs there.
     - Every row at both crossings. In the run of the README, on the extracted core, the
       undershoot is 110.0 mV at fast_hot_rc_high and 62.8 mV at slow_cold_rc_low, and every
       row is met at both (141.0 and 78.4 mV in the first cut's run).

Review of the first cut
-----------------------

The first cut was then read at its worst corners, and cases that its benches did not run were
simulated on the wired netlists. The rows below keep those cases in the order of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - At ff, 125 C, a supply ramp from 0 to 3.6 V in 1 us let ``en`` follow ``vin`` from
       0.3 us while the core current was zero, so the pull-up of the pass gate let go and the
       output peaked at 2.85 V.
     - loses margin
     - ``en`` starts at 0 V on a 2 pF MIM and is charged only by a PMOS mirror of an NMOS copy
       of the core current, so the pull-up holds until the bias runs and lets go 2 to 3 us
       later. Two earlier attempts are in ``doc/failures.rst``.
     - Project row ``power_up_peak`` (at most 1.98 V) at every corner, worst over ramps of 1,
       2, 3, 4, 5, 7 and 10 us and 1 ms at both loads (``benches/power_up.sp``).
   * - 13
     - With an ideal release the loop still trails a rising supply by about its slope over
       2 pi fc, so a 4 us ramp peaked near 2.0 V.
     - loses margin
     - The delayed release keeps the pass gate at ``vin`` until ramps of up to about 5 us have
       ended, so the loop starts on a settled supply. An over-voltage clamp was tried and not
       kept (too slow at its current).
     - ``power_up_peak``, as above.
   * - 14
     - At ss, 2.7 V, 125 C the load-step undershoot was 142.6 mV, 5% short of its limit, before
       any extraction.
     - loses margin
     - A fast path from ``out`` into the folding node ``fa`` (``CF``, 2.45 pF), with Cc, Cf and
       the pair sized by ``make size`` against every corner.
     - load_step_undershoot at every corner on the extracted core.
   * - 15
     - At ss, 2.7 V, -40 C and 5 mA the load mirror ``MLA``/``MLB`` sat at Vds 0.122 V against
       a Vdsat of 0.129 V.
     - loses margin
     - ``MP7`` of W = 2.5 um with ``MQA``/``MQB`` of 40 um and ``MLA``/``MLB`` of 80 um.
     - Project row ``saturation_headroom`` (at least 50 mV) at every corner, both loads
       (``benches/headroom.sp``).
   * - 16
     - A ``[[goal]]`` sees only the rows' worst figures, so it can't bound a figure at every
       corner.
     - blocks the own rows
     - ``power_up_peak`` and ``saturation_headroom`` are ``[[spec]]`` rows of
       ``signoff/nepreg.toml`` outside the locked file.
     - ``signoff run signoff/nepreg.toml``.
   * - 17
     - Once ``nepreg_comp`` is extracted, a patch of its schematic alone no longer reaches the
       simulation, so ``cc_tenth`` would escape.
     - blocks the faults check
     - ``cc_tenth`` patches the schematic and ``layout/nepreg_comp.tcl`` alike, a slip
       carried into the layout.
     - The faults check of ``signoff/nepreg.toml`` on the extracted core.
   * - 18
     - The whole systematic error is within 0.25 mV, so ``model_dc_agreement`` passes for a
       model that returns twice the reference.
     - minor
     - The model's own 3 sigma from the blocks' matching, held against ``mismatch_error``, and
       a row on the model's predicted output.
     - ``model_mismatch_3sigma`` at tt with a goal on its ratio to ``mismatch_error`` (0.75
       to 1.33), ``model_vout`` at every corner, and the fault ``divider_off_centre_model``,
       which moves the model's output to 1.543 V in the sign-off run of commit 51cff98.
   * - 19
     - The leaf schematics are typed out by a writer from Python descriptions, so they show no
       topology.
     - minor
     - Schematics drawn by hand in xschem (``xschem/*.sch``); the writer and the cell
       descriptions are removed.
     - Before the writer was removed, xschem's netlist of each of the six leaves was compared
       with the writer's: no difference outside the first comment line, and netgen reported
       the circuits matching uniquely. LVS of the drawn core in each analog configuration.
