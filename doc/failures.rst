Design failures
===============

Each failure met while the design was built, with its cause and the fix that was taken. The
runs were scratch ngspice runs of the transistor netlist with estimated wires at the corner
named, unless a sign-off bench is named. The tables follow the order of the work: the first
cut, the work for margin, power-up and the drawn core, the error model, the supply
transients with the current limit, and the trim hardware with the error budget by group.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The pass device as one instance of W = 1500 um and nf = 60 stopped ngspice with
       "could not find a valid modelname".
     - The kit's pfet_g5v0d10v5 bins end at W = 1010 um, and ngspice bins on the instance's
       whole width, not the finger width.
     - 15 parallel copies (``mult``) of W = 100 um with nf = 4. The pass device needs no
       matching, so the shared mismatch draw of the copies does no harm.
   * - A single weak pull-up of W = 0.42 um and L = 50 um for the start-up node stopped ngspice
       in the same way.
     - The bins end at L = 20.2 um.
     - Three devices of L = 20 um in series (``MSP1`` to ``MSP3``).
   * - The first beta multiplier ran at 9.3 uA in place of 2 uA, and every mirror with it.
     - With W = 4 um and L = 4 um the core devices were in strong inversion, where the current
       no longer goes as n Vt ln K over R.
     - Core devices of W = 20 um and L = 1 um (0.1 uA/um, weak inversion), K = 4 and RS of
       28 kOhm.
   * - The amplifier's tail carried no current.
     - ``pbias`` was the drain of an extra PMOS copy instead of the core mirror's gate node.
     - ``pbias`` is the gate node of ``MP4``.
   * - The amplifier's output could reach only about 2.1 V at 3.3 V, short of the pass gate's
       3.0 V at fast_hot and 0.05 mA.
     - The PMOS cascode bias was 0.83 V, so the top mirror had 1.1 V across it.
     - ``MP7`` of W = 4 um and L = 4 um puts about 0.2 V across the top mirror.
   * - The load-step bench read an overshoot of 3 V.
     - ngspice's ``pwl`` in a B source extrapolates past its last point, so the load current
       went negative after the release.
     - A last point at 1 s holds the light load.
   * - The loop bench stopped at its second load.
     - ``if $load eq heavy`` compares vectors in ngspice, and there is no vector ``heavy``.
     - The loop body sets the heavy load at its end, so the second pass runs at 5 mA.
   * - The DC bench could not print the light-load figures after the heavy-load run.
     - Each ``op`` makes a new plot, and the vectors of the first one are not visible from the
       second.
     - Each figure is printed right after its own ``op``.
   * - The output pole read from the loop gain came out high.
     - The sweep started at 100 Hz, above the loop's dominant pole near 20 Hz, so the
       low-frequency phase was already near -90 deg.
     - The sweep starts at 0.1 Hz.
   * - The first start-up fault, with ``MSU``'s drain moved off ``pbias``, stopped the fault's
       build, which sign-off counts as no catch.
     - The estimator refuses a floorplan group that is routed to a net on which it has no pin,
       and ``MSU`` was the only device of its group on ``pbias``.
     - ``MSN`` joins ``MSU`` in one start-up group, and the fault ties ``MSU``'s gate to
       ``vss`` in place of ``su``.
   * - With that fault, sign-off still reported no failed row.
     - The dead bias makes the start-up measurement fail its run on purpose, so the rows get no
       value at the cold corners instead of a failed figure, and at the warm corners the bias
       comes up without the start-up branch.
     - The fault is caught by the own check ``make check-startup``, which runs the start-up
       bench at slow_cold and prints the measurement's dead-bias message.
   * - In the level above, the pass device drove the ``out`` port node directly, and its own
       estimated output branch (``out_pass``) hung from the wire network without a load.
     - A slip in ``spice/nepreg.spice``: the pass device's pin was given the trunk node of the
       ``out`` route in place of its branch end.
     - ``Xpass`` connects to ``out_pass``. The sign-off figures moved only in their fourth or
       fifth digit.

Margin, power-up and the drawn core
-----------------------------------

The three power-up entries are the recorded attempts at ``power_up_peak`` (at most 1.98 V). The
scratch runs used a 10 ns time step at the default tolerance and 0.05 mA unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At ff, 125 C, high R and C, a supply ramp of 1 us let the output rise to 2.89 V.
     - ``su`` starts at 0 V and its pull-up gives a few hundred nA, so the inverter read "bias
       up" from 0.3 us, while the core current was still zero, and released the pull-up of the
       pass gate. The gate then followed the output, 0.85 V below ``vin``.
     - The third attempt below.
   * - Attempt 1: a 200 fF MIM from ``vin`` to ``su``, and an over-voltage clamp (a PMOS pair of
       ratio 1 to 4 comparing ``fb`` with ``ref``, 2 uA tail, 1 uA trip current, a PMOS that
       pulls the gate to ``vin``). The output still peaked at 2.04, 2.11 and 2.03 V for ramps of
       1, 2 and 3 us.
     - Once the pull-up lets go mid-ramp, the loop trails the supply by about the slope over
       2 pi fc and the output rises with ``vin``. The clamp had 1 uA of overdrive, so its
       output took about 150 ns to fall the 0.8 V that turns its PMOS on, while the output rose
       another 0.2 V.
     - Not kept. A faster clamp would need several times the current, and its trip level moves
       with the thermal voltage (about 1.87 V at -40 C, 1.93 V at 125 C).
   * - Attempt 2: the MIM from ``vin`` to ``su`` raised to 2 pF, so that a fast ramp holds
       ``su`` at ``vin`` until the ramp ends. The 1 us ramp peaked at 2.14 V.
     - The start-up kick drove 13 uA through ``MSN``, more than the 7 uA that the MIM couples
       at 3.6 V/us, so ``su`` settled near 0.96 V, which the inverter read as "bias up".
     - Not kept. A large MIM on ``su`` would also let a fast supply step turn the pull-up on.
   * - Attempt 3, kept: ``en`` (the gate of ``MPU``) starts at 0 V on a 2 pF MIM to ``vss``
       (``CEN``), and only a PMOS mirror (``MSD``, ``MSE``) of an NMOS copy of the core current
       (``MSM``) can charge it. ``MIN`` empties it while ``su`` is high.
     - A PMOS copy driven from ``pbias`` would read a false current while ``pbias`` lags a fast
       ramp, so the release is sensed on the NMOS side. The pull-up then lets go about
       Cen (vin - Vth) / Icore, 2 to 3 us after the bias runs, and for ramps up to about 5 us
       the loop starts only after the ramp ends.
     - ``power_up_peak`` at most 1.944 V on the wired netlists (fast_hot, 5 us ramp, 0.05 mA,
       ``signoff sim``), 1.940 V on the extracted core in the sign-off run of commit 51cff98;
       the start-up rows
       still hold (t90 at most 10.0 us at slow_cold).
   * - The load-step undershoot was 142.6 mV at ss, 2.7 V, 125 C, and the dip bottomed 156 ns
       into the edge with the amplifier far from slewing (its output current had moved by
       6 uA of its 11 uA).
     - The dip is set by the loop's small-signal speed while the pass device is in weak
       inversion, not by slew, so more tail current alone changes little.
     - A 1.8 pF MIM from ``out`` into the output-side folding node ``fa`` (``CF``), a fast
       path through the NMOS cascode that pulls the gate down as the output dips. It gave
       125 mV with Cc at 8 pF and raised the phase margin, so Cc could fall (the sizing sweep
       picked Cc of 4.2 pF and Cf of 2.45 pF).
   * - A fast-path capacitor of 5 pF left the loop stable with Cc at a tenth of its size
       (62.7 deg at fast_hot), so the planted fault ``cc_tenth`` would escape.
     - A fast path as large as Cc turns the loop into a cascode-compensated one, in which the
       Miller capacitor no longer sets the crossover.
     - The sweep's CF candidates stop at the area of a 35 um square (2.45 pF), so the Miller
       network still sets the loop, as the specification's compensation does. With the picked
       design, Cc at a tenth fails phase_margin_light.
   * - A narrower PMOS cascode-bias diode (``MP7`` of W = 2 um) put the load mirror 63 mV into
       saturation at slow_cold, but left ``MQA`` only 25 mV at fast_hot and 0.05 mA.
     - Vds of the mirror and of the cascode share vin less the gate voltage, which at fast_hot
       and light load is only about 0.6 V.
     - ``MP7`` of W = 2.5 um, ``MQA``/``MQB`` of W = 40 um and ``MLA``/``MLB`` of W = 80 um:
       at least 75.6 mV at every corner and load (``saturation_headroom``).
   * - The power-up bench's first peaks were wrong by up to 0.5 V at the default tolerance.
     - ngspice's own step grew past the release of the pass gate.
     - ``.option reltol=1e-4`` in ``benches/power_up.sp``; every case is then within 1 mV of a
       fixed 1 ns step at tt.
   * - The first sizing sweep marked every candidate that missed a row as failed and dropped
       its figures.
     - ``signoff sim`` exits with 1 when a row is missed, as well as on an error.
     - ``nepreg/size.py`` accepts that status and checks that every figure exists at every
       corner instead.
   * - The extracted amplifier failed ``saturation_headroom`` by -2173 mV.
     - Magic orders a device's source and drain freely, so ngspice reported a negative vds for
       an extracted device that conducts the other way.
     - The headroom measurement judges the magnitude of vds against vdsat.
   * - The first comparison of the estimator with the extraction put ``nepreg_comp`` at 1% to
       7% and ``nepreg_ea`` at 1% to 18% of the extracted wiring capacitance.
     - The estimator left out the MIM plates' own parasitics, each device's own straps and the
       layout's dummy fingers.
     - All three are now estimated (``doc/extraction_notes.rst``), and the estimated and
       extracted phase margins agree within 0.7 deg (0.6 deg with the final Cf).
   * - The sweep re-run with the mended estimator picked Cf of 35 um square in place of 30 um,
       which is beyond the MIM generator's 30 um side.
     - The strap and dummy terms lowered the light-load phase margin of the 30 um candidate
       below its PSRR margin.
     - Cf is drawn as two units of 24.75 um (the same area), and the sweep's Cf knob sets two
       units, as Cc's sets four.

Error model and schematics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Failure
     - Cause
     - Fix
   * - The first amplifier deck of the model swept ``fb`` with the gate free and took 4 minutes
       for one supply at one corner.
     - With the kit's compatibility mode (``ngbehavior=hsa``), ngspice fell back to dynamic
       gmin stepping at every point of a high-gain DC sweep. In scratch runs at slow_cold the
       same sweep without the mode took half a second, but the floor current then differed by
       0.14%, so the mode stays.
     - The gate is held by a source and ``fb`` is swept over about 1 mV around a first-order
       estimate of the point where that source carries no current. One amplifier run takes
       about 1.5 s.
   * - The whole regulator's noise shares came back as an integrated plot, and the model
       stopped with "noise shares lack the total output density".
     - A second ``noise`` analysis at one frequency leaves its plots in another order, so
       ``setplot previous`` reached the wrong one.
     - The shares are taken at two frequencies (1 and 10 kHz), where the order is that of the
       first analysis.
   * - The first sum of the device noise shares came to a quarter of the total, which the
       check read as a negative generator.
     - It counted a MOS device's own entry only at one level of hierarchy, so the extracted
       cells' devices were left out.
     - A MOS device's entry is any ``onoise.m.`` name that ends in no generator suffix.

Supply transients and the current limit
---------------------------------------

The runs in this table are ``signoff sim`` runs of the named bench, or scratch copies of their
run folders, on the extracted core (at tt unless a corner is named). The sizing sweeps
(``make size``) ran on estimated wires.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Failure
     - Cause
     - Fix
   * - The first sweep of Cff (3.0 to 4.8 pF) with Cc of 70 to 90 um left the worst line step
       at 66 to 109 mV (fast_hot_rc_high and slow_hot_low_supply), and a smaller Cc reached
       only 58.9 mV. More Cff shrank the excursion at the start of the supply ramp and grew the
       one at its end.
     - At a supply edge the NMOS cascode's gate ``ncasc`` followed ``fa`` (0.47 of ``vin`` at
       1 MHz), so the cascode passed little of Cff's charge on to the gate.
     - 2 pF (``CNC``) from ``ncasc`` to ``vss`` in the bias cell. The line step fell to 33 mV.
   * - With ``ncasc`` decoupled and Cf of 35 um, the light-load margin at fast_hot was 49.6 deg,
       below the 50 deg target.
     - The decoupling took the margin. The runs did not separate how, beyond showing that a
       wider fast path gave it back.
     - Cf of 40 um (3.2 pF), and a new sweep of Cc and Cff at that Cf.
   * - PSRR at 1 MHz, 6.8 dB at slow_hot_low_supply with Cff of 4.2 pF, stayed at 5.9 to
       6.9 dB for Cff of 3.6 to 5.4 pF, and at 6.5 dB with a pass device of L 1 um and twice the
       width (5.4 dB at L 2 um). Scratch copies of ``psrr`` runs.
     - At 1 MHz the NMOS cascode's gate followed ``fa`` at 0.47 of ``vin``, so little of Cff's
       charge reached the gate, which stayed 6% off ``vin``. The pass device's gds was not the
       limit.
     - 2 pF on ``ncasc`` (the third attempt, kept): 16.5 dB at worst in the sign-off run of
       commit de6fcb5. The row stays unmet, on ``signoff/pending``.
   * - A plain diode-connected replica of the pass device (W 0.42 / L 0.5 um) on the gate, the
       Vsg clamp of the plan, gave ``systematic_error_heavy`` of -56.2 mV at tt (-74.7 mV at
       -40 C and 2.7 V), ``function_typical`` of 1.744 V and a 35.4 mA short. A W 1 replica,
       for a 16.2 mA limit, gave -111 mV (-154 mV worst). Scratch copy at tt.
     - The diode carries 2.5 uA (4.8 uA for W 1) at 5 mA, and its low resistance loads the
       high-impedance gate, so the DC loop gain at 5 mA fell from 113.4 dB to 40.7 dB.
     - A sense loop: a W 0.42 sense copy of the pass device with a cascode on ``out`` is held
       against a threshold current mirrored from ``pbias``, and only the excess pulls the gate
       up, through a PMOS mirror.
   * - With the sense loop as first drawn, the ``loop`` bench found no phase margin at 5 mA at
       fast_hot_rc_high, slow_hot_low_supply and fast_hot_low_supply: the loop gain's phase
       read -175 to -180 deg from 0.1 Hz down.
     - The clamp ran at nanoamps in weak inversion, and the path from ``out`` through the sense
       cascode's gate to the clamp closed a positive local loop around the pass device.
     - ``MBZ``, a copy of ``MPR`` of about 0.6 uA on the pull-up mirror's diode, so the clamp
       is fully off until the excess passes it. The limit rose by about 2 mA.
   * - A sense cascode driven from a level shift of ``out``, so that the sense copy sees the
       pass device's Vds, let the limit act at 7.0 mA at slow_cold and 8.9 mA at tt, too near
       the 5 mA full load. Not kept.
     - In a short the pass device's larger Vds raises its current about 1.7 times over its
       current at the same gate drive in regulation.
     - The cascode's gate stays on ``out``. The limit then acts on a short, and an overload at
       2.7 V is ended by dropout (see the datasheet's limitations).
   * - A DC sweep of the load in the ``limit`` bench had not finished after 2.5 CPU-minutes at
       tt.
     - Once the limit binds, ngspice needs gmin stepping at every point.
     - The onset is read from a slow transient ramp of the load, and the limit from an
       operating point with the short in place.
   * - The lockout's first cut gave 61 mV of hysteresis at fast_hot against 88 mV at
       slow_cold, and widening the hysteresis switch to W 10 gave 48 mV and raised the falling
       trip by 30 mV.
     - The hysteresis and ``en`` switches were driven from the comparator's output, whose low
       level (the 0.28 to 0.37 V drop across its degeneration) sits near the NMOS threshold at
       125 C, so the switch was only half on at the rising trip.
     - Two inverters drive both switches from rail to rail.
   * - The ``lockout`` bench read the hysteresis 15 mV too wide.
     - At a ramp of 2 mV/us the comparator's delay moved each trip.
     - The bench ramps at 0.1 mV/us, where halving the rate moves a trip by at most 0.5 mV.
   * - With 110 mV of hysteresis, 24 fixed-seed samples at tt gave a falling trip of sigma
       37 mV, and one sample tripped at 2.295 V, below the 2.3 V dip of ``power_up``. Larger
       comparator devices brought sigma only to 34 mV.
     - The trip follows the bias core's current, whose own mismatch is 4.9% (sigma), with a
       correlation of 0.90.
     - A 70 um hysteresis unit raises the falling trip by 30 mV and leaves the rising one,
       so the hysteresis is 80 mV and the falling trip sits near 2.43 V.
   * - The headroom tests failed once the bench's exclusions named the lockout's devices.
     - The tests' recorded tables lacked those devices.
     - The tables were written again from a tt run.
   * - Once the lockout, the current limit and the six-unit folding sinks were in, ``signoff
       sim`` of ``iq`` gave 102.1 uA at fast_hot against the project row's 100 uA at every corner. Halving the
       lockout's current saved only about 1 uA and moved the falling trip to 2.62 V at tt.
     - Every bias current grows at fast_hot (low R, 125 C): in an operating point made from
       that run's deck, the floor sink carried 31 uA for its 20 uA at tt, and the amplifier
       38 uA.
     - A floor of 16 uA (``MNF`` of W 16 um): 95.9 uA at fast_hot and 69.8 uA at tt in
       the sign-off run of commit de6fcb5, where the light-load margin at fast_hot is 53.0 deg. Scratch runs
       of ``loop`` at fast_hot put the floor's cost at 1.4 deg.
   * - After the lockout was merged, the ``limit`` bench's operating point with the short in
       place read 1800 mA at tt and fast_hot_low_supply, and ``current_limit`` failed.
     - ngspice's gmin and source stepping both failed on the shorted circuit, and the operating
       point it returned was the unshorted one (1.8 V on the 1 Ohm).
     - The limit is read from the end of the transient that applies the short at 0.05 mA,
       20 us after the short, where the load has faded to microamps. It agrees with the earlier
       operating point within 0.03% at the corners where that one converged.

Trim hardware and the error budget by group
-------------------------------------------

The runs in this table are ``signoff sim`` runs of the named bench, or scratch copies of their
run folders, on the extracted core (at tt unless a corner is named).

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Failure
     - Cause
     - Fix
   * - With the code latches in place and the code lines and strobe tied low, the ``dc`` bench
       read 22.0 mV of ``systematic_error_light`` at tt, 125 C and 2.7 V (code 0), and one of
       its 50 mismatch samples read 22.1 mV. A scratch copy at -40 C and 3.3 V left ``sel4`` at
       0.91 V.
     - Every operating point of the whole regulator needs gmin stepping or ngspice's transient
       fallback (finding 37). Either can write the bistable latches on its way, or stop on
       their metastable point, and ``.nodeset`` on the latch nodes does not survive the
       stepping.
     - The fixture drives the code lines and the strobe from one code source, at the level of
       ``out``, and holds the latches transparent on code 16 in every bench but ``startup``,
       which powers up with the strobe low and reads the code (row ``power_up_code``). Nodesets
       near the regulating point and on the lockout cut the fallbacks from 8 to 5 of the
       ``dc`` bench's 57 runs at tt.
   * - The first ``trim`` bench, one ``op`` for each code, gave garbage at slow_cold (a span of
       0.06 mV, 21 rising steps) and at slow_hot_low_supply.
     - Every one of its 32 operating points at slow_cold ended in the transient fallback, which
       runs 10 us from the supplies at their full value by default, shorter than the latches'
       write delay of up to 8 us after ``out`` is good. A DC sweep of the code did no better,
       because each point must flip latches by Newton's method and falls back all the same.
     - The bench steps the code in one transient, 12 us a code, and averages the last 2 us of
       each. The fallback of every configuration now runs 50 us (``optran`` in ``[spice]
       init``, and in the model's own decks).
   * - With the longer fallback, the ``loop`` bench took 63 s at slow_cold on one core, and the
       faults' clean run of the whole configuration, which sign-off runs on one core, had not
       ended after an hour.
     - Before the fallback, ngspice tries gmin stepping and source stepping, which fail on the
       whole regulator at nearly every operating point and cost most of the time. A scratch
       test at tt, 125 C and 2.7 V converged by Newton's method alone once the lockout's switch
       on ``en`` (``MUE``) or the pull-up ``MPU`` was taken out, so the lockout and the pull-up
       take part; the cause is not found yet (finding 37).
     - Not fixed. Going straight to the transient op after a failed Newton
       (``optran 1 0 0 500n 50u 0``) took the ``loop`` bench at slow_cold to 14.5 s and the
       ``dc`` bench to 16 s from 46 s, but in ``.ci/run`` on commit 6bdefdd the transient op
       then failed with "timestep too small" at fast_hot, -40 C and 3.3 V, and the model's
       amplifier deck lost its balance point at every corner. Skipping only the source
       stepping failed the model's whole-regulator deck in the same way. The default order is
       kept, with the longer fallback, and the faults' clean run, which sign-off runs on one
       core, is what makes CI long.
   * - The transient ``trim`` bench read every code one code late at slow_cold.
     - The code lines were the bits of ``floor()`` of the code source's voltage, and the
       source's ramp ends a hair below the next integer.
     - The fixture rounds the code to the nearest integer before it takes the bits.
   * - The trim bench altered ``vtrim$index`` in a loop, and codes 0 to 31 gave a pattern of
       steps from -17 mV to 20 mV.
     - ngspice did not substitute the loop variable in the source's name, so the alter did
       nothing, and ``>`` and ``<`` in ``let`` lines are read as redirections.
     - One alter for each line, and ``gt``, ``lt`` and ``le`` in comparisons. The lines are now
       driven from one code source in any case.
   * - The model bench stopped: ``noise generators with no valid density`` for the code latches'
       devices.
     - The kit gives their fully-on NMOS devices (drivers and write stacks at a rail) nan
       thermal noise.
     - The whole regulator's noise check leaves out the generators of ``xtrim``, whose logic
       reaches ``out`` only through the tree's switch gates. The other devices must still make
       up the whole total within 2%.
   * - The ``loop`` bench's first feedback-pole figure was 5.4 kHz at fast_hot, 0.004 of the
       crossover.
     - The supply drove the loop, so the pair's own capacitance from its tail, which follows
       ``vin``, coupled into ``fb_ea`` and swamped the divider's share at low frequency.
     - A current into ``out`` drives the loop for that run. The figure is 15.9 to 21 times the
       crossover.
   * - ``saturation_headroom`` read -1954 mV with the trim cell in place.
     - The latches' and drivers' devices sit at a rail by design, and so do the tree's
       switches.
     - The headroom bench leaves out every device of the blocks ``xtrim`` and ``xdivider``
       (``--exclude-block``), with the reason in the configuration.
   * - With the trimmed divider in place, ``poly_resistor_noise`` read 1.18 with the noise
       probed at ``fb``.
     - ``fb`` sits behind the tree, whose conducting switches the kit gives wrong thermal noise.
     - The divider's noise is probed at the centre tap ``tap16`` above the tree, and the
       switches' 4kTR is the model's own term from their measured resistance.
