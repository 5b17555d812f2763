Nepreg datasheet
================

Nepreg is a 1.8 V linear regulator for the always-on domain of a chip on SKY130. It needs no
external capacitor: 100 pF of MIM capacitance sits inside the IP at its output. It runs from a
2.7 to 3.6 V rail, takes a 0.9 V reference through 10 kOhm, and drives loads of 0.05 to 5 mA.
The output holds 1.8 V within 2% from -40 to 125 C without trim. Every device is a 5 V
(g5v0d10v5) transistor, a res_high_po poly resistor or a cap_mim_m3_1 capacitor of the kit.

A PMOS-input folded-cascode amplifier drives the gate of a PMOS pass device. A res_high_po
divider of gain 2 feeds the output back to the amplifier. A Miller network (MIM capacitor in
series with a poly nulling resistor) runs from the output to the pass gate, and a second MIM
from the output into the amplifier's folding node gives the loop a fast path during a load step.
A third MIM, from the supply into the same node, carries the charge that the gate needs to
follow
a supply edge, so a line step does not have to appear at the output first. A beta-multiplier
bias with its own start-up branch feeds the amplifier, sinks a 16 uA floor from the output, and
holds the pass gate at the supply until the bias has run for 2 to 3 us, so the output can't
follow a fast supply ramp. An undervoltage lockout in the bias cell does the same while the
supply is below its threshold, and a current limit beside the pass device bounds the current
into a shorted output. The divider carries the trim hardware of a tighter grade: a short
segment between its halves with a fine string of 32 taps across it, a tree of NMOS switches
that puts one tap on the feedback node, and latches supplied by ``vin`` that hold the 5-bit
code. The untrimmed grade runs at code 16, the string's centre, which the latches take at
power-up.

::

    vin ─┬────────────────┬─────────────────────┐
         │                │                     │
    nepreg_bias ─bias──▶ nepreg_ea ──gate──┬──▶ nepreg_pass ──┬──▶ out
      │  │ gate pull-up   ▲ ref   ▲ fb  fa │  (current limit) │
      │  │ and lockout    │       │     │  │                  │
      │  └────────────────┼───────┼─────┼──┤                  │
      │                   │       │     └──┴── nepreg_comp ───┤
      │                   │       │         (Cff from vin)    │
      │                   │       └─────────── nepreg_divider ┤
      │                   │             ▲ sel, selb           │
      │ su                │        nepreg_trim ◀── trim0 to trim4, trim_we
      └── floor sink ─────┼───────────────────────────────────┤
                          │                    nepreg_cout ───┘
                    0.9 V through 10 kOhm

The code register that writes the latches (``nepreg_trim_reg``) and the production trim
procedure are not built yet (``signoff/pending``), so this datasheet covers the untrimmed grade
and the trim hardware as built.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - Pin
     - Direction
     - Description
   * - ``vin``
     - supply
     - 2.7 to 3.6 V rail. The pass device and the bias draw from it.
   * - ``vss``
     - ground
     - Ground and substrate. Every guard ring taps it.
   * - ``ref``
     - input
     - 0.9 V reference. The pin is a MOS gate, so a 10 kOhm source impedance adds no error.
   * - ``out``
     - output
     - 1.8 V, 0.05 to 5 mA. The 100 pF output capacitor is inside the IP. The loop is
       verified with up to 20 pF of external capacitance on ``out`` (row
       ``phase_margin_cload``); keep the load's own capacitance and its wiring below that. The
       current into a shorted output is bounded by ``current_limit``.
   * - ``trim0`` to ``trim4``
     - input
     - Trim code, ``trim4`` its most significant bit, at the levels of ``out`` (0 V and
       ``out``). Tie them to ``vss`` for the untrimmed grade.
   * - ``trim_we``
     - input
     - Write strobe of the code latches, at the levels of ``out``. The latches take the code
       while it is high and ``out`` has been good for 4 to 8 us. Tie it to ``vss`` for the
       untrimmed grade.

You place the IP with the symbol ``xschem/nepreg.sym``, which netlists to
``x1 vin vss ref out trim0 trim1 trim2 trim3 trim4 trim_we nepreg``. The subcircuit is
``spice/nepreg.spice`` with the leaf netlists built by ``make netlists``. The symbol has no
schematic behind it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - Condition
     - Range
     - Note
   * - Supply ``vin``
     - 2.7 to 3.6 V
     - A supply ramp of 1 us to 1 ms from 0 V is allowed. Below the lockout's falling threshold
       (at least 2.05 V) the output is off. Supply steps and dips are covered under "Supply
       transients and short circuit".
   * - Junction temperature
     - -40 to 125 C
     -
   * - Load current
     - 0.05 to 5 mA
     - Steps with 1 us edges. The 0.05 mA minimum is part of the loop's stability; the margins
       with no load at all are given below as figures, outside the specified range.
   * - Reference
     - 0.9 V
     - Through 10 kOhm. Its noise and error are not part of this datasheet.
   * - Process
     - SKY130 tt, ss and ff
     - Resistor and capacitor corners high and low, with the transistors' slow and fast.

The figures below are judged at seven corners: tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C,
high R and C), fast_hot (ff, 3.6 V, 125 C, low R and C), and four crossings: fast_hot_rc_high
(ff, 3.6 V, 125 C, high R and C), slow_cold_rc_low (ss, 2.7 V, -40 C, low R and C),
slow_hot_low_supply (ss, 2.7 V, 125 C, high R and C) and fast_hot_low_supply (ff, 2.7 V, 125 C,
low R and C). The DC rows also run at 2.7, 3.3 and 3.6 V and at -40 and 125 C at every corner.

Sources of the figures
~~~~~~~~~~~~~~~~~~~~~~

Each figure carries a source tag, read from the netlists that its own run simulated (the
``cells.spice`` that sign-off writes into the run's folder), not from the figure's name:

- **extracted core**: the whole regulator as transistors in ngspice, with ``nepreg_ea``,
  ``nepreg_comp`` and ``nepreg_divider`` extracted from their drawn layouts (capacitance only)
  and ``nepreg_bias``, ``nepreg_pass``, ``nepreg_cout`` and the level above as schematics with
  estimated wires.
- **schematic, estimated wires**: the same with every leaf a schematic with estimated wires.
  The records of ``make compare`` (``doc/phase_margins.rst``) are of this kind.
- **model, blocks as** followed by one of the above: the error model of ``nepreg/model.py``,
  described below, whose parameters come from block runs at the same corner on those netlists.

Mismatch figures are untrimmed, at the power-up code 16. The locked row ``mismatch_error``
bounds both ends of the band, the mean less and plus 3 sigma over 50 samples, within -18 to
18 mV. Its figure below is the end of larger magnitude, and the error budget gives the 3 sigma
about the mean.

A row that the specification judges at one corner only (``function_typical``,
``mismatch_error``, ``regulation_low_supply``, ``quiescent_current``) says so in place of a
worst case. The supply current at every corner is given in its own table.

.. include:: datasheet_tables.rst

Supply transients and short circuit
-----------------------------------

A supply edge moves the pass gate through Cff, so the output holds within the row ``line_step``
(90 mV) for a step of 2.7 to 3.6 V and back with 1 us edges, at both loads. The tables give the
figures of each edge. Edges faster than 1 us are not covered by a row, and the loop can't follow
them: on the design before the trim hardware, in scratch copies of the ``line_step`` runs of
the sign-off run of commit de6fcb5 (extracted core) with 100 ns edges, the step from 2.7 to
3.6 V took the output to 2.32 V (0.05 mA) and 2.38 V (5 mA) at tt, and up to 2.46 V at
slow_cold. These runs were not repeated on the present design. Keep the supply's edges at 1 us
or slower.

Below the lockout's falling threshold the pass gate is held at ``vin`` and the output is off.
The lockout is released at its rising threshold, and the pull-up lets go of the gate about 2 to
3 us later, as at a power-up. Both thresholds are well below the specified 2.7 V and well above
the 1.9 V at which the output leaves regulation at 5 mA, so every dip into dropout switches the
output off and back on rather than carrying it with the returning supply. The row
``brownout_peak`` bounds the output over dips to 0, 1.5, 1.6, 1.9 and 2.3 V, held 20 us and
returning in 0.1 and 1 us. Once the lockout trips, the load and the floor sink take the output
down: in ``signoff sim`` runs of the ``lockout`` bench at 0.05 mA on the extracted core, on a
design before the last sizing and the trim hardware, it fell below 0.18 V 2.2 to 3.7 us after
the trip, and stayed there until the release.

A short on ``out`` is held by the current limit, a sense copy of the pass device compared with a
threshold current from the bias. The row ``current_limit`` gives the current into a 1 Ohm short,
and the tables give its range over the corners, the peak as the short is applied and its
settling. The ``limit`` bench also ramps the load at 0.5 mA/us and prints the load at which the
output falls below 1.764 V (``onset_ma``). In the sign-off run of ``.ci/run`` on commit dae1713
on the extracted core it is 13.7 to 24.2 mA at the corners of 3.3 and 3.6 V, above which the
output folds back to the limit, and 60 to 85 mA at the corners of 2.7 V, where dropout sets it.
At 2.7 V the limit does not act while the output regulates, because the sense copy's Vds is the
pass device's less the cascode's Vsg and puts it in triode, so an overload is ended by dropout,
and the limit takes over once the output has fallen. The limit is off at 5 mA, in DC and over
the load step (rows ``clamp_off_dc`` and ``clamp_off``).

Trim hardware
-------------

The divider's two halves (six res_high_po units of 1.41 by 65 um each) are joined through a
short segment ``RS`` with a fine string of 32 equal units (``RF1`` to ``RF32``) across it. The
segment and its string are 1.20% of the whole string at tt and 27 C, so each code moves the
tap by 1/32 of that. A binary tree of five levels of NMOS switches (W 1, L 0.5 um) puts one of
the 32 taps on ``fb``: code 0 is the segment's lower end and gives the highest output, code 31
the lowest, and code 16 the string's centre, where the untrimmed grade runs. No divider current
flows through a switch, so the switches add no DC error. Their resistance and the tap's lie in
series with the amplifier's input capacitance, and the capacitor ``CX`` across the upper half
cancels most of that pole. The row ``fb_pole`` holds what remains at ten times the crossover
or more.

``nepreg_trim`` holds the code in five latches supplied by ``vin``. Each latch drives ``sel``
and its complement ``selb`` rail to rail, so every level of the tree conducts one branch. The
latches take the code on ``trim0`` to ``trim4`` while ``trim_we`` is high and a detector in the
cell has seen ``out`` above about 1.0 to 1.35 V for 4 to 8 us (scratch block runs of the cell
with the bias cell at the corners of the configuration, which sign-off does not repeat). They
ignore ``trim_we`` while ``out`` is down and for that time after it returns, because the
register that drives them is supplied by ``out``. The latches come up at code 16 at power-up,
preset by the bias's dead-bias sense ``su`` and skewed towards that state, so a chip that never
writes a code gets the untrimmed grade. A short of ``out`` while ``vin`` stays keeps the code
(row ``trim_keep``). A dip of ``vin`` deep enough to stop the latches loses it, and the part
comes back at code 16.

The rows ``trim_span_up`` and ``trim_span_down`` (at least 18 mV each way from code 16),
``trim_step`` (at most 1.5 mV) and ``trim_monotonic`` hold the code's effect at every corner,
from the ``trim`` bench, which steps the code from 0 to 31 in a transient with the latches
transparent. The tables above give the figures. The production trim procedure and the code
register are not built yet.

Error model
-----------

The model predicts the DC output and the output noise from the blocks, each simulated alone at
the corner that sign-off sets. The DC output is

.. math::

   V_{OUT} = \frac{V_{REF} + V_{OS} + \Delta V_A}{\beta}, \qquad
   \Delta V_A = \frac{V_G - V_{BAL}}{A}

where :math:`\beta` is the divider's ratio, :math:`V_{OS}` the amplifier's input offset at its
balance point :math:`V_{BAL}` (the gate voltage at which the output equals the load mirror's
diode voltage), :math:`V_G` the gate voltage at which the pass device carries the load, the
divider's current and the floor, and :math:`A` the amplifier's gain between the balance point
and :math:`V_G`. The offset holds the systematic offsets of the input pair, the load mirror
and the folding sinks, referred to the input. :math:`\Delta V_A` is the finite loop gain's
error, which moves with the load (through :math:`V_G`) and the supply (through :math:`V_G`
and :math:`A`).

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Block run
     - Deck
     - Parameters
   * - Amplifier with its bias
     - ``benches/model/amplifier.sp``
     - :math:`V_{OS}`, :math:`V_{BAL}`, :math:`A` and the floor current. The gate is held by a
       source at each voltage and ``fb`` is swept across the value at which that source carries
       no current, so the loop's balance is found without closing it.
   * - Divider
     - ``benches/model/divider.sp``
     - :math:`\beta`, its current at 1.8 V, and its noise at the tap with the output held.
   * - Pass device
     - ``benches/model/pass.sp``
     - Current against gate voltage at 1.8 and 1.81 V of output, so :math:`V_G`,
       :math:`g_m` and :math:`g_{ds}` at each load and supply.
   * - Amplifier noise
     - ``benches/model/amplifier_noise.sp``
     - Input-referred noise of the amplifier with its bias, and of a copy biased by noiseless
       sources, so the bias's share is their difference.
   * - Whole regulator
     - ``benches/model/regulator.sp``
     - The transistors' DC output at each supply and load, its output noise, and each device's
       noise share at 1 kHz.

The model runs at 2.7, 3.3 and 3.6 V and at 0.05 and 5 mA, and its bench prints
``dc_delta_mv``, the model less the transistors at the worst of those six points. The whole
systematic error is a fraction of a millivolt at every corner, so that row alone can't tell a
good model from one that returns twice the reference. Two more rows give the model teeth:
``model_vout`` holds the model's own output within 2% of 1.8 V at every corner, and the planted
fault ``divider_off_centre_model`` (the feedback tap one unit off centre, in schematic and
layout alike) moves it to 1.546 V at every corner in the sign-off run of ``.ci/run`` on commit
dae1713 (model, blocks as extracted core).
``model_mismatch_3sigma`` gives the output's 3 sigma from a budget by device group. Each
device's sigma of Vgs (of resistance, for a poly unit) comes from a bench of 400 copies of that
device at its own size and operating point, with the kit's mismatch switched on and a fixed seed.
Each device's sensitivity :math:`S_i` comes from its block's own bench, with BSIM4 ``delvto``
shifted by 10 mV each way (1% of resistance for a poly unit). The budget is

.. math::

   3\sigma_{g} = 3 \sqrt{\sum_{i \in g} (S_i\,\sigma_i)^2}, \qquad
   3\sigma_{OUT} = \sqrt{\sum_g (3\sigma_g)^2}

over the groups: the input pair, the NMOS sinks and cascodes, the PMOS mirror, cascodes and
tail, the bias cell, the divider's halves, and the trim segment with its fine string. Dummies,
the tree's switches (no divider current flows through them), the code latches, the pass cell,
the compensation and the output capacitor are left out, each with its reason in
``nepreg/model.py``. The transistors' ``mismatch_error`` draws its own samples, and a goal holds
the ratio of the two between 0.75 and 1.33. The row ``model_sensitivity_error`` checks the
sensitivities against the whole regulator at every corner: for each group the device of largest
sensitivity is shifted in the whole regulator, and the output's shift must lie within 10% of
the one that the budget's own table predicts, so a group that the budget leaves out fails it
(the planted fault ``model_drops_sinks``). The budget's lines are in the error budget table.
``make model-mismatch300`` compares the budget with 300 samples of the whole regulator
(``doc/model_mismatch300.rst``, whose run was on the design before the trim hardware).

The output noise density is the amplifier's input-referred noise (bias included), the
divider's noise at its centre tap above the tree, and the thermal noise 4kTR of the tree's
conducting switches, whose resistance the divider's bench measures, over :math:`\beta`, which
holds below the loop's 1 MHz crossover. The switches get their own term because the kit gives a
fully-on g5v0d10v5 NMOS wrong thermal noise.
It is integrated from 10 Hz to 100 kHz. The pass device's and the floor sink's noise currents
are suppressed by the loop gain and left out. The reference and its 10 kOhm are excluded; the
whole regulator's ``.noise`` runs with the 10 kOhm marked noiseless. Two checks guard the noise
figures against the kit's models. The row ``poly_resistor_noise`` compares the divider's noise
at its tap with the thermal noise of its two halves in parallel, so a poly resistor that makes
no noise in ``.noise`` fails it. The model also reads each device's noise share at 1 kHz from
the whole regulator and fails its run when a share is not a number or the shares do not add up
to the total, which is how a fully-on g5v0d10v5 NMOS with negative thermal noise would show.
The code latches' devices are left out of that check, because the kit gives their fully-on
devices nan and they reach ``out`` only through the switch gates; the other devices must still
make up the total within 2%. Outside the latches, the fully-on NMOS devices are ``MSN`` of the
bias, which holds ``su`` low once the bias runs, and the conducting NMOS of the lockout's two
inverters. Their drains reach only gates that draw no current. In the model bench of the
sign-off run of ``.ci/run`` on commit dae1713 (the whole regulator's ``.noise``, extracted core)
no share outside the latches was negative or not a number at any of the seven corners, and the
share of ``MSN`` at 1 kHz was at most 2.1e-14 V/sqrt(Hz) (fast_hot_rc_high) against a total of
2.0e-7 to 2.4e-7 V/sqrt(Hz).

Curves
------

Each curve is drawn by ``make plots`` (``nepreg/plots.py``) from a bench run at tt on the
extracted core. ``doc/plots.rst`` names each run, its date and the figures read off each curve,
which the script checks against the bench's own. The curves were drawn on the design before the
trim hardware (commits eb34f37 and de6fcb5) and have not been drawn again since, so they show
the shapes, and the tables above give the present design's figures.

.. figure:: plot_loop.png

   Loop gain and phase at 0.05 and 5 mA (bench ``loop``, Tian's method).

.. figure:: plot_psrr.png

   Supply rejection at 5 mA (bench ``psrr``).

.. figure:: plot_load_step.png

   Output during a load step from 0.05 to 5 mA and back, 1 us edges (bench ``step``).

.. figure:: plot_startup.png

   Start-up with a 10 us supply ramp from 0 V, both loads (bench ``startup``).

.. figure:: plot_line_step.png

   Output during a supply step from 2.7 to 3.6 V and back, 1 us edges, both loads (bench
   ``line_step``).

.. figure:: plot_dips.png

   Output during supply dips to 0, 1.5, 1.6, 1.9 and 2.3 V, each held 20 us, with 100 ns and
   1 us edges, both loads (bench ``power_up``). Every dip passes below the lockout's falling
   threshold, so the output is switched off and comes back as at a power-up.

.. figure:: plot_noise.png

   Output noise density from the model, with each block's share and the whole regulator's
   ``.noise`` (bench ``model``).

.. figure:: plot_mismatch.png

   Mismatch-only output error at 0.05 mA over 300 fixed-seed samples (``make mismatch300``).

Schematics
----------

The leaves are hand-kept xschem schematics under ``xschem/``; ``make schematic-pictures``
draws these pictures from them.

.. figure:: schematic_nepreg_ea.png

   Error amplifier ``nepreg_ea``.

.. figure:: schematic_nepreg_comp.png

   Compensation ``nepreg_comp``.

.. figure:: schematic_nepreg_bias.png

   Bias, start-up and pass-gate pull-up ``nepreg_bias``.

.. figure:: schematic_nepreg_pass.png

   Pass device ``nepreg_pass``.

.. figure:: schematic_nepreg_divider.png

   Divider ``nepreg_divider`` with its trim segment, fine string and switch tree.

.. figure:: schematic_nepreg_trim.png

   Code latches ``nepreg_trim``.

.. figure:: schematic_nepreg_cout.png

   Output capacitor ``nepreg_cout``.

Layout
------

The amplifier, the compensation and the divider are drawn by Magic scripts under ``layout/``;
``make pictures`` draws these pictures. The bias, the pass device, the output capacitor and the
code latches are not drawn yet, and their area above is the floorplan's estimate.

.. figure:: layout_nepreg_ea.png

   ``nepreg_ea``: the input pair as a common-centroid array in a ring of dummies.

.. figure:: layout_nepreg_comp.png

   ``nepreg_comp``: Cc in four units, Cf in two, Cff in four from ``vin``, Rz along the gap.

.. figure:: layout_nepreg_divider.png

   ``nepreg_divider``: the halves in a row whose two halves share their centroid and their
   second moment, a dummy at each end; below it the fine string with the segment at its
   centre, the switch tree in rows of equal pairs, and ``CX``.

Limitations
-----------

PSRR at 1 MHz, a stretch row, is unmet at three of the seven corners in the sign-off run of
``.ci/run`` on commit dae1713 on the extracted core: 17.0 dB at worst (slow_hot_low_supply),
17.1 dB at fast_hot_rc_high and 18.9 dB at slow_cold, and 21.0 dB at tt. Three design attempts
were made, and Cff with a held cascode gate raised it from 3.2 dB. The rest would need more
current in the folding branches or a faster cascode. Supply edges faster than 1 us carry the
output well above 1.8 V (see "Supply transients and short circuit"). At 2.7 V the current limit
does not act on an overload while the output still regulates. The loop is verified down to
0.05 mA of load and with up to 20 pF of external capacitance, and mismatch is untrimmed: the
trim hardware is built, but the code register and the production trim procedure of the trimmed
grade are not. ``signoff/pending`` lists what is open.
