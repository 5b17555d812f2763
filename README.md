# Nepreg

Nepreg is a capless 1.8 V linear regulator IP for the always-on domain of an automotive
sensor-interface chip, on SKY130 with g5v0d10v5 devices only. It runs from a 2.7 to 3.6 V rail,
takes a 0.9 V reference through 10 kOhm, and drives 0.05 to 5 mA into 100 pF of on-chip MIM
capacitance. The output holds 1.8 V within 2% untrimmed from -40 to 125 C, so the error
amplifier's offset and the divider's matching set most of the sizing.

A PMOS-input folded-cascode amplifier drives the gate of a PMOS pass device. A res_high_po
divider of gain 2 feeds the output back. A Miller network (MIM capacitor and res_high_po nulling
resistor) runs from the output to the pass gate, and a second MIM from the output into the
amplifier's output-side folding node (`fa`) gives the loop a fast path that pulls the gate down
as the output dips. A third MIM, Cff, from `vin` into `fa` carries the gate's charge on a supply
edge, so a line step needs no error at `fb`. A weak-inversion beta multiplier with its own
start-up branch biases the amplifier, sinks a 16 uA floor from the output, and holds the pass
gate at `vin` until the bias has run for 2 to 3 us. An undervoltage lockout in the bias cell
holds the gate the same way while `vin` is below its falling threshold (2.42 to 2.44 V), and a
sense loop beside the pass device limits the current into a shorted output (14.3 to 23.4 mA).
Both ranges are over the corners of the results below, on the extracted core. The divider
carries the trim hardware of a tighter grade: a segment with a fine string of 32 taps between
its halves, a five-level NMOS switch tree onto `fb`, and `vin`-supplied latches that hold a
5-bit code. The untrimmed grade runs at code 16, the string's centre, which the latches take at
power-up.

```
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
```

| Cell | Ports | Contents | View signed off |
|---|---|---|---|
| `nepreg_bias` | vin vss out gate pbias pcasc nbias ncasc su | beta multiplier (K = 4, 28 kOhm), start-up branch, cascode bias with 2 pF on the NMOS cascode gate, 16 uA floor sink, pass-gate pull-up released by a 2 pF delay charged from the core current, undervoltage lockout (res_high_po ladder from `vin`, degenerated comparator, 80 mV of hysteresis); `su`, the dead-bias sense, presets the code latches | schematic with estimated wires |
| `nepreg_ea` | vin vss ref fb gate fa pbias pcasc nbias ncasc | folded cascode, input pair of four units a side (W 20, L 2 um), common-centroid, folding sinks of six bias units a side, drawn | extracted layout |
| `nepreg_comp` | vin out gate fa vss | Cc 2.7 pF (four cap_mim_m3_1 units) in series with Rz 716 Ohm (res_high_po), Cf 3.2 pF (two units) from `out` to `fa`, Cff 3.0 pF (four units) from `vin` to `fa`, drawn | extracted layout |
| `nepreg_pass` | vin gate out pbias vss | pfet_g5v0d10v5, 1500 um / 0.5 um, and the current limit: a W 0.42 um sense copy with a cascode on `out`, a threshold current from `pbias`, and a PMOS mirror that pulls the gate up with the excess | schematic with estimated wires |
| `nepreg_divider` | out fb vss sel0 to sel4 selb0 to selb4 | twelve res_high_po units of 1.41 um by 65 um, six a half, in a row whose halves share their centroid and second moment; between the halves a segment `RS` (8.865 um) with a fine string of 32 units (6 um) across it, 1.20% of the string; a tree of 62 NMOS switches (W 1, L 0.5 um) that puts tap 0 to 31 on `fb`; `CX` (0.47 pF, as `make size` picked it) across the upper half; drawn | extracted layout |
| `nepreg_cout` | out vss | cap_mim_m3_1, 50 units of 2 pF | schematic with estimated wires |
| `nepreg_trim` | vin vss out su trim0 to trim4 trim_we sel0 to sel4 selb0 to selb4 | five `vin`-supplied latches written from the `out`-level code while `trim_we` is high and `out` has been good for 4 to 8 us, preset to code 16 by `su` and by their power-up skew, each driving `sel` and `selb` rail to rail | schematic with estimated wires |
| `nepreg` | vin vss ref out trim0 to trim4 trim_we | level above the leaves, with the estimated top-level wires | hand-written SPICE |

## Design choices

The amplifier was sized by its estimated wires against every corner (`make size`,
`doc/sizing.rst`). The last sweep ran 12 candidates of Cc and Cff at a 40 um Cf, after two
sweeps of 24 that had also varied Cf, and picked `l2_cc45_cf40_cff50`: Cc of 2.7 pF, Cf of
3.2 pF and Cff of 3.0 pF, with pair units of W 20 and L 2 um. Every candidate must meet the
targets (phase margin 50 deg at both loads, undershoot 130 mV, PSRR at 10 kHz 37 dB), the line
step's 60 mV and PSRR at 1 MHz's 20 dB are aims that rank them, and the largest smallest margin
decides among the nearest. Cff reaches the gate only if the NMOS cascode's gate stays put on a
supply edge, so `ncasc` carries 2 pF to `vss`. Without it the worst line step of the first
sweep was 59 to 109 mV whatever Cff's value.

The pull-up of the pass gate lets go only 2 to 3 us after the bias current runs, so the loop
never has to follow a supply ramp of up to about 5 us. The undervoltage lockout re-arms the same
release whenever `vin` falls below 2.42 to 2.44 V and lets go above 2.50 to 2.52 V (results
below), so a supply that dips into dropout and returns switches the output off and on instead of
carrying it up with the supply. The lockout's trips follow a fraction of `vin` against the bias
current, and the window between 2.05 and 2.65 V leaves room for their spread. The current limit
compares a sense copy of the pass device with a threshold current and pulls the gate up with the
excess. A diode-connected replica on the gate, the plainer clamp, loaded the gate so much that
the error at 5 mA grew to -56 mV (a scratch `signoff sim` run at tt on the extracted core).
`doc/failures.rst` keeps these and every other failure met.

The trim segment and its fine string are 1.20% of the divider's string, which puts code 0 about
22 mV above code 16 and code 31 about 20 mV below, with steps of 1.32 to 1.39 mV, inside the
1.5 mV row with the largest step next to code 0. The tree's switches carry no divider current.
Their resistance and the tap's (about 76 kOhm seen from `fb` at tt in a scratch run of the
divider alone) against the amplifier's input capacitance (about 0.35 pF, by hand) would put a
pole near five times the crossover, so `CX` across the upper half cancels the tap's share, and the row `fb_pole` holds the rest above ten times the crossover. The
code latches are bistable, so every bench except `startup` holds them transparent on code 16
through the fixture, and `startup` powers up with the strobe low and reads the code from the
select lines (row `power_up_code`).

Every drawn cell is a Magic Tcl script under `layout/` that places the kit's devices with
Magic's generators and draws its own wires. The amplifier's input pair is a two-dimensional
common-centroid array (A B B A over B A A B) in a ring of dummies, its sinks and load mirror are
interdigitated with a dummy at each end, and `ref` and `fb` run on equal lines between the
pair's rows. The divider's halves sit in one row as D U L U L L L U U U L U L D, which gives the
upper half (at -5.5, -3.5, 0.5, 1.5, 2.5 and 4.5 pitches from the centre) and the lower half
equal sums and equal sums of squares of their offsets. The fine string lies in a second row
with `RS` at its centre and a dummy at each end, and the tree below it in rows of equal pairs.
The pictures are `doc/layout_nepreg_ea.png`, `doc/layout_nepreg_comp.png` and
`doc/layout_nepreg_divider.png`.

## Results

Every figure below comes from the sign-off run of `make signoff` on commit de6fcb5 on
2026-12-25, with the whole circuit simulated as transistors in ngspice. The drawn cells run
their extracted layouts (capacitance only), and the other leaves and the level above run their
schematics with estimated wires ("extracted core"). The worst case is over seven corners: the
specification's tt, slow_cold and fast_hot, and four crossings (ff at 3.6 V and 125 C with high
R and C, ss at 2.7 V and -40 C with low R and C, ss and ff at 2.7 V and 125 C). The margin is
the worst figure's distance to the nearest limit. The figure of `mismatch_error` is the end of
the band of larger magnitude, the mean plus or minus 3 sigma over 50 samples. A row that the
specification judges at one corner says so in place of a worst case.

<!-- results: written by nepreg/datasheet.py from the last sign-off run -->
| Row | Limit | At tt | Worst | Where | Margin | Source |
|---|---|---|---|---|---|---|
| function_typical | 1.764 to 1.836 V | 1.8000 V | 1.8000 V, judged at tt only | tt | 0.0360 V | extracted core |
| function_corners | 1.764 to 1.836 V | 1.8001 V | 1.8001 V | fast_hot_low_supply | 0.0359 V | extracted core |
| systematic_error_light | ±20 mV | 0.10685 mV | 0.16826 mV | fast_hot temp=125 vdd=2.7 | 19.8 mV | extracted core |
| systematic_error_heavy | ±20 mV | 0.028552 mV | 0.099339 mV | slow_cold_rc_low temp=125 vdd=3.3 | 19.9 mV | extracted core |
| mismatch_error | ±18 mV | 12.428 mV | 12.428 mV | tt, 3sigma of 50 samples | 5.57 mV | extracted core |
| regulation_low_supply | ±18 mV | not judged at tt | -0.0010176 mV, judged at slow_cold only | slow_cold | 18.0 mV | extracted core |
| phase_margin_light | at least 45 deg | 61.897 deg | 52.950 deg | fast_hot | 7.95 deg | extracted core |
| phase_margin_heavy | at least 45 deg | 81.154 deg | 79.112 deg | fast_hot | 34.1 deg | extracted core |
| load_step_undershoot | at most 150 mV | 77.325 mV | 107.51 mV | slow_hot_low_supply | 42.5 mV | extracted core |
| startup_time | at most 20 us | 11.766 us | 14.877 us | slow_cold | 5.12 us | extracted core |
| bias_startup_time | at most 20 us | 5.3298 us | 6.7015 us | slow_cold_rc_low | 13.3 us | extracted core |
| psrr_10k | at least 35 dB | 66.288 dB | 61.202 dB | slow_hot_low_supply | 26.2 dB | extracted core |
| psrr_1m (stretch) | at least 20 dB | 19.791 dB | 16.531 dB | slow_hot_low_supply | unmet by 3.47 dB | extracted core |
| quiescent_current | at most 100 uA | 69.842 uA | 69.842 uA, judged at tt only | tt | 30.2 uA | extracted core |
| model_dc_agreement | ±3 mV | -0.065525 mV | -0.082763 mV | slow_cold_rc_low | 2.92 mV | model, blocks as extracted core |
| output_noise (stretch) | at most 60 uV rms | 30.772 uV rms | 36.551 uV rms | slow_hot_low_supply | 23.4 uV rms | model, blocks as extracted core |
| power_up_peak (project row) | at most 1.98 V | 1.8049 V | 1.8361 V | fast_hot_low_supply | 0.144 V | extracted core |
| brownout_peak (project row) | at most 1.98 V | 1.8118 V | 1.8315 V | fast_hot_low_supply | 0.148 V | extracted core |
| uvlo_falling (project row) | at least 2.05 V | 2.4211 V | 2.4211 V | tt | 0.371 V | extracted core |
| uvlo_rising (project row) | at most 2.65 V | 2.5006 V | 2.5226 V | slow_cold | 0.127 V | extracted core |
| uvlo_hysteresis (project row) | at least 50 mV | 79.436 mV | 79.436 mV | tt | 29.4 mV | extracted core |
| phase_margin_cload (project row) | at least 45 deg | 58.852 deg | 49.095 deg | fast_hot | 4.09 deg | extracted core |
| quiescent_current_corners (stretch) (project row) | at most 100 uA | 69.842 uA | 95.860 uA | fast_hot | 4.14 uA | extracted core |
| current_limit (project row) | 8 to 30 mA | 17.529 mA | 14.261 mA | slow_cold | 6.26 mA | extracted core |
| clamp_off (project row) | at most 100 nA | 0.0000013343 nA | 0.010030 nA | fast_hot_low_supply | 100.0 nA | extracted core |
| clamp_off_dc (project row) | at most 100 nA | 0.0000013343 nA | 0.010021 nA | fast_hot_low_supply | 100.0 nA | extracted core |
| short_ringing (project row) | at most 10 % | 0.033495 % | 0.051346 % | slow_cold | 9.95 % | extracted core |
| saturation_headroom (project row) | at least 50 mV | 121.78 mV | 71.174 mV | slow_cold | 21.2 mV | extracted core |
| line_step (project row) | ±90 mV | 24.531 mV | 32.993 mV | fast_hot_rc_high | 57.0 mV | extracted core |
| model_vout (project row) | 1.764 to 1.836 V | 1.8000 V | 1.8001 V | fast_hot | 0.0359 V | model, blocks as extracted core |
| model_mismatch_3sigma (project row) | at most 18 mV | 10.471 mV | 10.471 mV, judged at tt only | tt | 7.53 mV | model, blocks as extracted core |
| poly_resistor_noise (project row) | 0.9 to 1.5 | 1.00000 | 1.00000 | tt | 0.1000 | model, blocks as extracted core |
<!-- end of results -->

"Model" means the error model of `nepreg/model.py`, whose parameters come from block runs at the
same corner. The datasheet, `doc/datasheet.rst`, adds the figures that the
benches print beside the rows, the error budget, the curves and the areas.

The estimated and the extracted netlists are compared in `doc/phase_margins.rst` (the phase
margins differ by at most 0.6 deg at every corner and load) and `doc/extraction.rst`, with the
reasons for the nets that differ in `doc/extraction_notes.rst`. Mismatch from 300 fixed-seed
samples at tt (`make mismatch300`, `doc/mismatch300.rst`, 2026-12-25) gives for the error at
0.05 mA a sigma of 3.86 mV, a 3 sigma of 11.6 mV about the mean and a range of -8.8 to
13.0 mV, against a band of -10.6 to 12.4 mV (a 3 sigma of 11.5 mV) from the 50 samples of the
sign-off row. Both runs simulate the extracted core. The model's own 300 samples of the
amplifier and of the divider (`make model-mismatch300`, `doc/model_mismatch300.rst`,
2026-12-25) give a 3 sigma of 11.54 mV, 0.996 times the transistors' 11.59 mV.

The last lines of the four sign-off runs read SIGNOFF PASS. `signoff/pending`, which CI prints,
holds the unmet stretch row `psrr_1m` (16.5 dB at worst in the results above, against 20 dB,
after three recorded design attempts) and every part of the trimmed grade that is not built yet:
the trim cells and their code register, the trimmed divider, their benches and rows, the planted
logic fault, the error budget by device group with its sensitivity row, and the design-review
findings that wait for them.

## Building and testing

You build the netlists, the wired netlists and the layouts, and run the main bench at typical,
with

    make

and run the whole check (pytest, then `signoff run` on every configuration in `signoff/`) with

    make test

`.ci/run` installs what the build needs, runs `make test` and prints `signoff/pending`. On a
fresh clone of commit 27bb5a1 on 8 cores, with an empty HOME, it took 388 s on 2026-12-25
(about 31 s of pytest, 146 s of the regulator's rows, 186 s of its five planted faults, the
rest the build and the drawn cells' runs), apt and pip included.

After a sign-off run, `make datasheet RUN="words naming the run"` writes the datasheet's tables
(`doc/datasheet_tables.rst`) and the results table above from `build/signoff`.

A chip that integrates the regulator places `xschem/nepreg.sym`, which netlists to
`x1 vin vss ref out nepreg`. The symbol has no schematic behind it (`default_schematic=ignore`),
so the chip's netlist takes the subcircuit from `spice/nepreg.spice` and the leaf netlists.

These targets stay outside CI and record their results under `doc/`:

| Target | Run | Writes |
|---|---|---|
| `make size` | the sizing sweep, each candidate in its own copy under `build/size/` with its wires regenerated from the floorplans (11.8 min for 12 candidates, two at once on one core each, in its last run) | `doc/sizing.rst` |
| `make mismatch300` | the `dc` bench at tt with 300 mismatch samples (5.0 min, two runs at once) | `doc/mismatch300.rst` |
| `make compare` | extraction of the drawn cells and the `loop` bench on the estimated and the extracted netlists | `doc/extraction.rst`, `doc/phase_margins.rst` |
| `make pictures` | a picture of each drawn cell with KLayout's Python module (`$PYTHON_EXE`) | `doc/layout_*.png` |
| `make schematic-pictures` | a picture of each leaf schematic, exported by xschem as SVG and converted by ImageMagick | `doc/schematic_*.png` |
| `make model-mismatch300` | `make mismatch300`, then the model bench at tt with 300 samples of the amplifier and of the divider | `doc/model_mismatch300.rst` |
| `make plots` | the `loop`, `psrr`, `step`, `startup`, `line_step`, `power_up` and `model` benches at tt under `build/plots/`, and the datasheet's curves from them and from the run of `make mismatch300` | `doc/plot_*.png`, `doc/plots.rst` |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS counts as signed off |
| ngspice 45 | every bench |
| xschem | netlists and pictures of the leaf schematics |
| Magic | the drawn cells, run by their `layout/*.tcl` scripts |
| KLayout (Python module) | the layout pictures |
| ImageMagick | the schematic pictures |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | device models, xschem symbols, Magic's device generators and technology file, KLayout's layer colours |
| Python 3 with NumPy, pytest | the netlist check, the wire estimator, the measurements, the sweep, the comparison and their tests |
| Matplotlib | the datasheet plots |
| make, patch | the build and the planted faults |

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | the leaf schematics, drawn and kept by hand, and `nepreg.sym`, the regulator's symbol for the chip level |
| `spice/` | `nepreg.spice`, the hand-written level above the leaves |
| `layout/` | the Magic Tcl script of each drawn cell |
| `floorplan/` | a floorplan for each leaf and one for the top level (format in `doc/floorplan.rst`) |
| `nepreg/` | the netlist check, the wire estimator, the bench measurements, the error model, the sizing sweep, the mismatch summary, the comparison, the layout and schematic pictures, the datasheet plots and the datasheet's tables |
| `benches/` | ngspice decks, one for each bench of the sign-off configuration, and under `benches/model/` the block decks that the model runs |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet with its tables and plots, the design review, the design failures, the floorplan format, the sizing sweep, the mismatch runs, the comparisons and the layout and schematic pictures |
