Design review
=============

The plan was reviewed before design work, and the tables below keep each finding with the fix
that was taken and the test or run that covers it. Rows are numbered as in the plan's review.
Row A, found in a later reading of the plan and the specification, is the project's own. A run
named in the last column is a row of ``signoff/nepreg.toml`` unless it says otherwise, and a
finding whose part is not built yet is listed in ``signoff/pending``.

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
       tt. That change was not taken. The floor was later lowered to 16 uA to keep Iq within
       100 uA at fast_hot (row 26), at a cost of 1.4 deg there (scratch ``signoff sim`` runs of
       ``loop`` at fast_hot on the extracted core, floor of 20 against 16 uA, before the lockout
       and the limit were merged).
     - ``loop`` at every corner, both loads, printing ``fc_*_hz`` and ``pole_*_hz``. The corner
       fast_hot_low_supply (ff, 2.7 V, 125 C) is a corner of the configuration.
   * - 2
     - At slow_cold and 5 mA, PSRR at 10 kHz is 20 log(fc / 10 kHz) whatever the DC loop gain,
       so a 0.5 MHz crossover gives only 32 dB.
     - blocks psrr_10k
     - Crossover window of 0.7 to 1.1 MHz at tt, with Cc of 8 pF and a pair gm near 115 uS.
     - ``psrr`` at every corner. In the first cut's run, slow_cold gave 38.05 dB against
       20 log(fc / 10 kHz) = 38.03 dB from ``loop`` at 5 mA (fc 0.797 MHz). In the sign-off
       run of commit 51cff98, on the extracted core with the fast path ``CF``, slow_cold gave
       40.54 dB against 37.0 dB from fc of 0.709 MHz. In the sign-off run of commit de6fcb5,
       with Cff and the
       held cascode gate of row 21, slow_cold gives 64.1 dB against 38.1 dB from fc of
       0.805 MHz, because Cff moves the gate with the supply. These comparisons are read from
       the runs and are not automated.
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
       prints the amplifier's gain at the pass gate's voltage (``amplifier_gain_db``, 72.2 dB
       at least, fast_hot, in the sign-off run of commit de6fcb5) and its balance point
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
     - Three design attempts with Cff (row 21): Cff's value alone, a longer pass device, and
       2 pF on the NMOS cascode's gate, which was kept. In the sign-off run of ``.ci/run`` on
       commit dae1713 (extracted core) it gives 17.0 dB at worst (slow_hot_low_supply) and
       21.0 dB at tt, against 3.2 dB before the attempts, and it stays unmet at three corners:
       at 1 MHz ``fa`` still moves about a quarter of ``vin``, because the cascode's source
       conductance is only a few times Cff's admittance, and the loop gain is near 1.
     - psrr_1m, printed, and on ``signoff/pending`` while unmet.
   * - 10
     - Halving Rz moves the phase margin by about 1 deg, and Cc on the folding node raises it,
       so those planted faults would escape.
     - minor
     - Circuit fault: Cc at a tenth of its size. Layout fault: one divider unit at half length.
     - Planted fault ``cc_tenth`` must fail phase_margin_light. In the sign-off run of commit
       de6fcb5 it gives 37.2 deg at fast_hot, outside the limit at two corners. Planted fault
       ``divider_half_unit``, drawn into the divider's layout script, must fail
       systematic_error_light on the extracted divider.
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
     - Every row at both crossings. In the sign-off run of commit de6fcb5, on the extracted
       core, the
       undershoot is 107.1 mV at fast_hot_rc_high and 58.7 mV at slow_cold_rc_low, and every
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
       which moves the model's output to 1.543 V in the sign-off run of commit de6fcb5.
   * - 19
     - The leaf schematics are typed out by a writer from Python descriptions, so they show no
       topology.
     - minor
     - Schematics drawn by hand in xschem (``xschem/*.sch``); the writer and the cell
       descriptions are removed.
     - Before the writer was removed, xschem's netlist of each of the six leaves was compared
       with the writer's: no difference outside the first comment line, and netgen reported
       the circuits matching uniquely. LVS of the drawn core in each analog configuration.

Review of the drawn core
------------------------

The drawn core was then run through supply steps and dips, no load and added capacitance on
``out``, and its documents were read against the runs. Rows 24, 25 and 28 were taken up with
the error budget by device group and the trimmed divider. The figures in the last column of this
table and the next come from ``signoff sim`` or sign-off runs on the extracted core, as each
names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - At tt a supply at 3.3 V that dips to 1.5 V and returns in 1 us carried the output to
       2.20 V at 0.05 mA (2.31 V at ff 125 C, 3.09 V for a 100 ns return). The beta
       multiplier keeps running at 1.5 V, so the dead-bias sense never empties ``en``, and the
       gate sits low from dropout as ``vin`` comes back.
     - the 1.8 V domain's devices see it
     - An undervoltage lockout in ``nepreg_bias`` (row 30).
     - Project row ``brownout_peak`` (at most 1.98 V) at every corner, over dips from the
       corner's supply to 0, 1.5, 1.6, 1.9 and 2.3 V, held 20 us, with 0.1 and 1 us edges, at
       both loads (``benches/power_up.sp``). In the sign-off run of commit de6fcb5 the worst
       peak is 1.832 V (fast_hot_low_supply). A scratch run at fast_hot, on the design before
       the last sizing, with the lockout's switch on ``en`` held off, took the 2.3 V dip's 100
       ns return to 2.535 V.
   * - 21
     - At ss -40 C and 5 mA a supply step from 2.7 to 3.6 V and back in 1 us moved the output
       +122 / -178 mV, and a 100 ns edge took it to 2.56 V. The gate's charge for Cc and the
       pass device's Cgd could only come from an error at ``fb``.
     - loses margin
     - Cff, 3.0 pF of MIM from ``vin`` into ``fa`` in ``nepreg_comp``, drawn with its top plate
       on ``fa`` and sized with Cc (now 2.7 pF) and Cf (3.2 pF) by ``make size``. Cff reaches
       the gate only once the NMOS cascode's gate is held, so ``ncasc`` carries 2 pF to
       ``vss``. The PSRR at 1 MHz had its three attempts here.
     - Project row ``line_step`` (within 90 mV, aim 60 mV) at every corner, 1 us edges, both
       loads (``benches/line_step.sp``). In the sign-off run of commit de6fcb5 the worst
       excursion is 33.0 mV (fast_hot_rc_high), and 24.5 mV at tt. Edges of 100 ns stay
       uncovered: scratch copies of those runs with 100 ns edges reached 2.23 to 2.46 V, and the
       datasheet asks for edges of 1 us or slower. ``psrr_1m`` stays on
       ``signoff/pending`` with its attempts.
   * - 22
     - At ff 125 C, 3.6 V and no external load the pass device carried only the floor and the
       divider, and the phase margin was 40.3 deg.
     - outside the specified load range
     - The datasheet states 0.05 mA as the minimum load and gives the margins with no load.
     - ``loop`` prints ``pm_none_deg`` and ``gm_none_db`` at every corner, and the datasheet
       lists their worst. In the sign-off run of commit de6fcb5 the no-load margin is 35.2 deg
       at worst (fast_hot, gain margin 8.7 dB), and 41.6 deg at tt. The 16 uA floor of row 26
       took 3.1 deg of it (scratch ``signoff sim`` runs of ``loop`` at fast_hot on the extracted
       core, floor of 20 against 16 uA, before the lockout and the limit were merged).
   * - 23
     - At ff 125 C low RC and 0.05 mA the margin fell from 55.3 deg to 51.9 with 20 pF more on
       ``out`` and to 42.0 with 100 pF, while the datasheet said "add no other".
     - loses margin at integration
     - The datasheet states 20 pF as the largest external capacitance verified.
     - Project row ``phase_margin_cload`` (at least 45 deg, both loads, 20 pF added) at every
       corner. In the sign-off run of commit de6fcb5 the worst is 49.1 deg (fast_hot, 0.05 mA).
   * - 24
     - The model's 50 mismatch samples used the same seeds as the transistors'
       ``mismatch_error`` and drew the same amplifier devices, so its offset term followed the
       transistors' error and the ratio goal compared a figure with itself.
     - a check that can't fail
     - The model's 3 sigma is a budget by device group: each device's sensitivity in its
       block's bench times its sigma of Vgs (or of resistance) from a bench of 400 copies of it
       under the kit's mismatch, summed in squares within each group and over the groups. The
       paired-seed runs are gone, and the transistors keep their own samples.
     - Goal ``model_mismatch_ratio`` (0.75 to 1.33) and row ``model_mismatch_3sigma`` at tt:
       11.87 mV (model, blocks as extracted core) against the transistors' 11.65 mV (extracted
       core) in the sign-off run of ``.ci/run`` on commit
       dae1713. A model without the pair's term was not planted; from the group lines it would
       read about 8.1 mV, a ratio of 0.70, below the goal.
   * - 25
     - The model printed an offset of -2.5e-5 mV and gain terms of 0.02 and -0.003 mV, which no
       row could see, and one lumped 9 mV line for pair, mirror, sinks and bias.
     - the budget can't say where the error comes from
     - One 3 sigma line for each group: input pair, NMOS sinks and cascodes, PMOS mirror,
       cascodes and tail, bias cell, divider halves, and the trim segment with its fine string.
     - The model bench prints ``budget_GROUP_mv`` at every corner, and the datasheet's error
       budget gives each line with its worst corner. At tt in the sign-off run of ``.ci/run`` on
       commit dae1713 (model, blocks as extracted core): pair 8.66 mV, sinks 4.40 mV, mirror
       5.87 mV, bias 0.007 mV, divider halves 3.48 mV, trim string 0.11 mV, 11.87 mV in all.
   * - 26
     - ``iq`` ran at tt only, and the datasheet gave 67.0 uA there as the worst, while a run
       at fast_hot gave 92.3 uA. Rows judged at one corner appeared with a worst figure.
     - misleads the integrator
     - A stretch project row, ``quiescent_current_corners``, holds Iq at every corner within
       the specification's 100 uA, so ``iq`` runs everywhere. The datasheet prints Iq at each
       corner and marks the highest, and a row judged at one corner says so. With the
       lockout, the current limit and the six-unit folding sinks, Iq at fast_hot reached
       102.1 uA (``signoff sim`` of ``iq`` on the extracted core), and the floor sink went
       from 20 to 16 uA.
     - ``quiescent_current_corners``, and the datasheet's tables from the sign-off run.
       In the sign-off run of commit de6fcb5 Iq is 69.8 uA at tt and 95.9 uA at fast_hot, the
       highest.
   * - 27
     - ``mismatch_error`` bounded only the mean plus 3 sigma, so the README gave 9.2 mV while
       the band ran from -10.2 mV.
     - misleads the integrator
     - The locked row bounds both ends at -18 and 18 mV, and the documents give the end of
       larger magnitude.
     - ``mismatch_error``. In the sign-off run of commit de6fcb5 the band runs from -10.6 to
       12.4 mV, so the documents give 12.4 mV.

   * - 28
     - The divider's upper units sat in columns 1, 3, 5, 8, 10 and 12 and the lower in 2, 4, 6,
       7, 9 and 11: equal centroids, but squared offsets of 89.5 against 53.5, so a quadratic
       gradient did not cancel. The amplifier's mirror has its ``ta`` fingers next to the end
       dummies.
     - minor
     - The divider is redrawn with its trim string: the halves at offsets of -5.5, -3.5, 0.5,
       1.5, 2.5 and 4.5 pitches (upper) and the other six slots (lower) share both their sum and
       their sum of squares, with a dummy at each end, and the segment sits at the centre of the
       fine string's row below. The mirror's two dummies at each end are not drawn yet
       (``signoff/pending``).
     - ``signoff run signoff/nepreg_divider.toml``: DRC clean, LVS match and its ``function``
       row met; ``systematic_error_light`` and ``mismatch_error`` on the extracted divider.

Review of the plan for supply transients
----------------------------------------

The plan for the supply transients and the trimmed grade was reviewed in the same way. Rows 29
and 31 to 33 concern the trim hardware, and row 32 the model's checks.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - At ss -40 C and 0.05 mA the output holds 1.8 V down to 2.02 V of ``vin``. A supply-level
       trip anywhere between 1.5 and 2.5 V failed one dip or another: a dip to 1.6 V that did
       not trip returned with the output near 2.3 V, and a trip at 2.3 V collapsed an output
       that was regulating. An ideal Vsg clamp at 15 mA kept the 2.31 V peak at 2.25 V,
       because the 100 pF needs only about 0.2 mA to follow the supply.
     - blocks brownout_peak
     - A lockout whose falling trip lies above the supply at which the output leaves
       regulation at 5 mA and whose rising trip lies below 2.7 V, so every dip into dropout
       trips it: a ladder of res_high_po units from ``vin``, a degenerated NMOS comparator
       biased from ``pbias``, and hysteresis by shorting one unit, its switches driven rail to
       rail by two inverters. The short-circuit limit is a sense loop in ``nepreg_pass``, not
       the plan's replica clamp, which loaded the gate (``doc/failures.rst``).
     - Project rows ``uvlo_falling`` (at least 2.05 V), ``uvlo_rising`` (at most 2.65 V) and
       ``uvlo_hysteresis`` (at least 50 mV) at every corner (``benches/lockout.sp``), and
       ``current_limit`` (8 to 30 mA), ``clamp_off``, ``clamp_off_dc`` and ``short_ringing``
       (``benches/limit.sp``, ``benches/step.sp``). In the sign-off run of commit de6fcb5 the
       falling trip is 2.421 to 2.442 V, the rising trip 2.501 to 2.523 V, the hysteresis 79.4
       to 80.4 mV, and the current into the short 14.3 to 23.4 mA over the corners.
   * - 29
     - At ff 125 C and 0.05 mA the margin was 55.7 deg as built, 50.6 with Cff of 4.5 pF, and
       41.6 with the tree as 20 kOhm and 0.35 pF added, which puts a pole on ``fb`` near 3.3
       times the crossover.
     - blocks phase_margin_light
     - ``CX`` across the divider's upper half cancels the pole of the tap's resistance and the
       amplifier's input capacitance, and ``make size`` sweeps its length with Cc and Cff.
     - Project row ``fb_pole``: the frequency at which ``fb`` lags ``out`` by 45 deg, read from
       the ``loop`` bench with a current into ``out`` driving the running loop, at least ten
       times the larger crossover of the two loads. 15.8 times at worst (fast_hot_low_supply),
       24.6 at tt, in the sign-off run of ``.ci/run`` on commit dae1713 (extracted core), where
       ``phase_margin_light`` is 53.9 deg at worst. ``make size``: 12 candidates of Cc, Cff and
       ``CX`` (``doc/sizing.rst``, schematics with estimated wires); ``CX`` of 8 um left the
       pole at 9.6 times the crossover and the light-load margin at 48.6 deg, and the pick is
       ``CX`` of 18 um (0.47 pF) with Cc 2.7 pF and Cff 3.0 pF.
   * - 31
     - Every collapse of ``out`` took the code register down, so a short returned at code 16,
       and with ``out`` at 0 V each level shifter's bit and complement were both low, so the
       tree could float ``fb``.
     - blocks the trimmed grade
     - ``nepreg_trim``: five latches supplied by ``vin``, written from the ``out``-level code
       while ``trim_we`` is high and a detector has seen ``out`` good for 4 to 8 us, preset to
       code 16 by the bias's ``su`` and by each latch's power-up skew. Each latch drives ``sel``
       and ``selb`` from its own two nodes at ``vin``.
     - Project row ``trim_keep``: code 31 written, ``out`` shorted through 1 Ohm for 20 us while
       ``vin`` stays, the settled output within 1 mV of its value before. In the sign-off run of
       ``.ci/run`` on commit dae1713 (extracted core) it reads 0 mV at every corner, with the
       output at most 23 mV during the short. Row ``power_up_code``: code 16 after the 10 us
       power-up at every corner. The case of ``trim_we`` high as ``out`` returns belongs to the
       code register's work and is not a row yet.
   * - 32
     - With the budget's sigmas, a model that dropped the sinks, the mirror or the divider read
       0.93, 0.88 or 0.95 of the transistors, inside the ratio goal, and the kit draws no
       threshold mismatch for these devices.
     - a check that can't fail
     - Each group's sensitivity is checked against the whole regulator: its device of largest
       sensitivity is shifted in the whole regulator (10 mV of ``delvto``, or 1% of a resistor),
       and the output's shift is compared with the budget's own prediction. Each device's sigma
       comes from its own bench of copies.
     - Project row ``model_sensitivity_error`` (at most 10%) at every corner: 3.2% at worst
       (fast_hot), every group but the bias within 0.11% in the sign-off run of ``.ci/run`` on
       commit dae1713 (model, blocks as extracted core). The planted fault ``model_drops_sinks``
       (a patch on a copy of ``nepreg/model.py``) fails it: 100% at every corner in that run.
   * - 33
     - One W 1 / L 0.5 switch is 4.65 kOhm at ss -40 C, and the kit gives a fully-on NMOS
       negative thermal noise, so ``poly_resistor_noise`` read through the tree is wrong.
     - fails a sound divider
     - The divider's noise is probed at the centre tap ``tap16`` above the tree, and the model
       adds 4kTR of the conducting path, whose resistance the divider's bench measures with a
       test current into ``fb``.
     - Row ``poly_resistor_noise``: 1.128 to 1.130 over the corners in the sign-off run of
       ``.ci/run`` on commit dae1713 (model, blocks as extracted core). The model prints
       ``switch_resistance_kohm`` (16.0 kOhm at tt, 37.9 kOhm at worst) and
       ``noise_switches_uvrms``.
   * - 34
     - Published figures came from commit de6fcb5's run, before the trim hardware; noise was
       understated 11%.
     - misleads the integrator
     - Figures restated from the run of dae1713, or marked as of the older design.
     - Each table names its run.
