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
`doc/sizing.rst`). The last sweep ran 12 candidates of Cc, Cff and the divider's cancelling
capacitor `CX` at a 40 um Cf, after earlier sweeps of Cc, Cf and Cff, and picked
`l2_cc45_cf40_cff50_cx18`: Cc of 2.7 pF, Cf of 3.2 pF, Cff of 3.0 pF and `CX` of 0.47 pF, with
pair units of W 20 and L 2 um. Every candidate must meet the targets (phase margin 50 deg at
both loads, the feedback pole 12 times the crossover, undershoot 130 mV, PSRR at 10 kHz 37 dB),
the line step's 60 mV and PSRR at 1 MHz's 20 dB are aims that rank them, and the largest
smallest margin decides among the nearest. Cff reaches the gate only if the NMOS cascode's gate
stays put on a supply edge, so `ncasc` carries 2 pF to `vss`. Without it the worst line step of
the first sweep was 59 to 109 mV whatever Cff's value.

The pull-up of the pass gate lets go only 2 to 3 us after the bias current runs, so the loop
never has to follow a supply ramp of up to about 5 us. The undervoltage lockout re-arms the same
release whenever `vin` falls below 2.42 to 2.44 V and lets go above 2.50 to 2.52 V (results
below), so a supply that dips into dropout and returns switches the output off and on instead of
carrying it up with the supply. The lockout's trips follow a fraction of `vin` against the bias
current, and the window between 2.05 and 2.65 V leaves room for their spread. The current limit
compares a sense copy of the pass device with a threshold current and pulls the gate up with the
excess. A diode-connected replica on the gate, the plainer clamp, loaded the gate so much that
the error at 5 mA grew to -56 mV (a scratch `signoff sim` run at tt on the extracted core, on
the design before the trim hardware). `doc/failures.rst` keeps these and every other failure
met.

The trim segment and its fine string are 1.20% of the divider's string, which puts code 0 about
22 mV above code 16 and code 31 about 20 mV below, with steps of 1.32 to 1.39 mV over the
corners of the results below, inside the 1.5 mV row with the largest step next to code 0. The
tree's switches carry no divider current. Their resistance and the tap's (about 76 kOhm seen
from `fb` at tt in a scratch run of the divider alone) against the amplifier's input capacitance
(about 0.35 pF, by hand) would put a pole near five times the crossover, so `CX` across the
upper half cancels the tap's share, and the row `fb_pole` holds the rest above ten times the
crossover. The code latches are bistable, so every bench except `startup` holds them transparent
on code 16 through the fixture, and `startup` powers up with the strobe low and reads the code
from the select lines (row `power_up_code`).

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

Every figure below comes from the sign-off run of `.ci/run` on a fresh clone of commit dae1713
on 2026-12-26, with the whole circuit simulated as transistors in ngspice. The commits after
dae1713 change documents only, so the circuits, benches and rows are the ones that run judged.
The drawn cells run their extracted layouts (capacitance only), and the other leaves and the
level above run their schematics with estimated wires ("extracted core"). The worst case is over
seven corners: the specification's tt, slow_cold and fast_hot, and four crossings (ff at 3.6 V
and 125 C with high R and C, ss at 2.7 V and -40 C with low R and C, ss and ff at 2.7 V and
125 C). The margin is the worst figure's distance to the nearest limit. The figure of
`mismatch_error` is the end of the band of larger magnitude, the mean plus or minus 3 sigma over
50 samples. A row that the specification judges at one corner says so in place of a worst case.

<!-- results: written by nepreg/datasheet.py from the last sign-off run -->
| Row | Limit | At tt | Worst | Where | Margin | Source |
|---|---|---|---|---|---|---|
| function_typical | 1.764 to 1.836 V | 1.8000 V | 1.8000 V, judged at tt only | tt | 0.0360 V | extracted core |
| function_corners | 1.764 to 1.836 V | 1.8001 V | 1.8002 V | fast_hot_rc_high | 0.0358 V | extracted core |
| systematic_error_light | ±20 mV | 0.16688 mV | 0.22883 mV | fast_hot_rc_high temp=125 vdd=2.7 | 19.8 mV | extracted core |
| systematic_error_heavy | ±20 mV | 0.083249 mV | 0.094204 mV | fast_hot temp=125 vdd=2.7 | 19.9 mV | extracted core |
| mismatch_error | ±18 mV | 11.647 mV | 11.647 mV | tt, 3sigma of 50 samples | 6.35 mV | extracted core |
| regulation_low_supply | ±18 mV | not judged at tt | 0.070712 mV, judged at slow_cold only | slow_cold | 17.9 mV | extracted core |
| phase_margin_light | at least 45 deg | 63.625 deg | 53.904 deg | fast_hot_low_supply | 8.90 deg | extracted core |
| phase_margin_heavy | at least 45 deg | 82.958 deg | 79.141 deg | fast_hot_low_supply | 34.1 deg | extracted core |
| load_step_undershoot | at most 150 mV | 75.586 mV | 105.88 mV | slow_hot_low_supply | 44.1 mV | extracted core |
| startup_time | at most 20 us | 11.777 us | 14.876 us | slow_cold | 5.12 us | extracted core |
| bias_startup_time | at most 20 us | 6.0986 us | 7.5595 us | slow_cold_rc_low | 12.4 us | extracted core |
| psrr_10k | at least 35 dB | 84.367 dB | 68.608 dB | fast_hot_low_supply | 33.6 dB | extracted core |
| psrr_1m (stretch) | at least 20 dB | 21.002 dB | 16.990 dB | slow_hot_low_supply | unmet by 3.01 dB | extracted core |
| quiescent_current | at most 100 uA | 69.734 uA | 69.734 uA, judged at tt only | tt | 30.3 uA | extracted core |
| model_dc_agreement | ±3 mV | -0.033333 mV | -0.084184 mV | slow_cold | 2.92 mV | model, blocks as extracted core |
| output_noise (stretch) | at most 60 uV rms | 33.780 uV rms | 42.520 uV rms | slow_hot_low_supply | 17.5 uV rms | model, blocks as extracted core |
| logic_bench | at most 0 failures | not built | not built |  |  | listed in signoff/pending |
| logic_reset | at most 0 outputs | not built | not built |  |  | listed in signoff/pending |
| flow_setup_slack | at least 0 ns | not built | not built |  |  | listed in signoff/pending |
| flow_hold_slack | at least 0 ns | not built | not built |  |  | listed in signoff/pending |
| flow_route_violations | at most 0 violations | not built | not built |  |  | listed in signoff/pending |
| power_up_peak (project row) | at most 1.98 V | 1.8042 V | 1.8366 V | fast_hot_low_supply | 0.143 V | extracted core |
| brownout_peak (project row) | at most 1.98 V | 1.8159 V | 1.8340 V | fast_hot_low_supply | 0.146 V | extracted core |
| uvlo_falling (project row) | at least 2.05 V | 2.4210 V | 2.4210 V | tt | 0.371 V | extracted core |
| uvlo_rising (project row) | at most 2.65 V | 2.5005 V | 2.5226 V | slow_cold | 0.127 V | extracted core |
| uvlo_hysteresis (project row) | at least 50 mV | 79.410 mV | 79.410 mV | fast_hot | 29.4 mV | extracted core |
| phase_margin_cload (project row) | at least 45 deg | 60.563 deg | 50.042 deg | fast_hot | 5.04 deg | extracted core |
| quiescent_current_corners (stretch) (project row) | at most 100 uA | 69.734 uA | 95.783 uA | fast_hot | 4.22 uA | extracted core |
| current_limit (project row) | 8 to 30 mA | 17.529 mA | 14.263 mA | slow_cold | 6.26 mA | extracted core |
| clamp_off (project row) | at most 100 nA | 0.0000013342 nA | 0.010029 nA | fast_hot_low_supply | 100.0 nA | extracted core |
| clamp_off_dc (project row) | at most 100 nA | 0.0000013337 nA | 0.010021 nA | fast_hot_low_supply | 100.0 nA | extracted core |
| short_ringing (project row) | at most 10 % | 0.056621 % | 0.059449 % | slow_cold | 9.94 % | extracted core |
| saturation_headroom (project row) | at least 50 mV | 121.79 mV | 71.186 mV | slow_cold | 21.2 mV | extracted core |
| line_step (project row) | ±90 mV | 21.766 mV | 29.101 mV | fast_hot_rc_high | 60.9 mV | extracted core |
| power_up_code (project row) | 16 to 16 code | 16.000 code | 16.000 code | tt | 0 code | extracted core |
| fb_pole (project row) | at least 10 times fc | 24.596 times fc | 15.769 times fc | fast_hot_low_supply | 5.77 times fc | extracted core |
| trim_span_up (project row) | at least 18 mV | 21.873 mV | 21.737 mV | fast_hot_rc_high | 3.74 mV | extracted core |
| trim_span_down (project row) | at least 18 mV | 20.037 mV | 19.937 mV | fast_hot_rc_high | 1.94 mV | extracted core |
| trim_step (project row) | at most 1.5 mV | 1.3820 mV | 1.3890 mV | slow_cold_rc_low | 0.111 mV | extracted core |
| trim_monotonic (project row) | at most 0 steps | 0 steps | 0 steps | tt | 0 steps | extracted core |
| trim_keep (project row) | ±1 mV | 0 mV | 0 mV | tt | 1.00 mV | extracted core |
| model_vout (project row) | 1.764 to 1.836 V | 1.8001 V | 1.8002 V | fast_hot_rc_high | 0.0358 V | model, blocks as extracted core |
| model_mismatch_3sigma (project row) | at most 18 mV | 11.873 mV | 11.873 mV, judged at tt only | tt | 6.13 mV | model, blocks as extracted core |
| model_sensitivity_error (project row) | at most 10 % | 1.8144 % | 3.2159 % | fast_hot | 6.78 % | model, blocks as extracted core |
| poly_resistor_noise (project row) | 0.9 to 1.5 | 1.1291 | 1.1281 | fast_hot_rc_high | 0.228 | model, blocks as extracted core |
<!-- end of results -->

"Model" means the error model of `nepreg/model.py`, whose parameters come from block runs at the
same corner. The datasheet, `doc/datasheet.rst`, adds the figures that the
benches print beside the rows, the error budget, the curves and the areas.

The records of `make compare`, `make mismatch300` and `make model-mismatch300` and the
datasheet's curves were made on the design before the trim hardware (commits eb34f37 and
c6f0b20, 2026-12-25) and have not been made again since. On that design the estimated and the
extracted netlists gave phase margins within 0.6 deg of each other at every corner and load
(`doc/phase_margins.rst`, `doc/extraction.rst`, with the reasons for the nets that differ in
`doc/extraction_notes.rst`); 300 fixed-seed samples of the `dc` bench at tt on the extracted
core gave for the error at 0.05 mA a sigma of 3.86 mV, a 3 sigma of 11.6 mV about the mean and a
range of -8.8 to 13.0 mV (`doc/mismatch300.rst`); and the model's budget by group, with blocks
as extracted core, gave a 3 sigma of 11.88 mV, 1.025 times those samples' 11.59 mV
(`doc/model_mismatch300.rst`). On the present design, the 50 samples of `mismatch_error` in the
run above (extracted core) give a band of -10.9 to 11.6 mV (a 3 sigma of 11.3 mV about the
mean), and the row `model_mismatch_3sigma` is 1.019 times the band's end (goal
`model_mismatch_ratio`).

In that run `signoff/nepreg_ea.toml`, `signoff/nepreg_comp.toml` and
`signoff/nepreg_divider.toml` end in SIGNOFF PASS, and `signoff/nepreg.toml` ends in SIGNOFF
OPEN: 37 of its 42 rows pass, both goals pass and all six planted faults are caught, and the
five rows that fail are the locked rows of the code register's bench, reset test and flow, whose
benches are not built. The stretch row `psrr_1m` is missed at three corners and printed. These
six rows stand on `signoff/pending`, which CI prints, with every other part of the trimmed grade
that is not built yet (the register, its planted fault, the production trim and the mixed-signal
run), the amplifier mirror's second dummies, the supply edges faster than 1 us, and two notes on
the tool notes found while building the model. Only a last line of SIGNOFF PASS is signed off.

## Building and testing

You build the netlists, the wired netlists and the layouts, and run the main bench at typical,
with

    make

and run the whole check (pytest, then `signoff run` on every configuration in `signoff/`) with

    make test

`.ci/run` installs what the build needs, runs `make test` and prints `signoff/pending`. On a
fresh clone of commit dae1713 on 8 cores, with an empty HOME, it took 2535 s on 2026-12-26 (57 s
of pytest, 1166 s of the regulator's rows, 1159 s of its six planted faults, the rest the build
and the drawn cells' runs), apt and pip included. The faults' clean run of the rows that they
aim at runs on one core, and most operating points of the whole regulator end in ngspice's
transient fallback (`doc/failures.rst`), which is most of that time.

After a sign-off run, `make datasheet RUN="words naming the run"` writes the datasheet's tables
(`doc/datasheet_tables.rst`) and the results table above from `build/signoff`.

A chip that integrates the regulator places `xschem/nepreg.sym`, which netlists to
`x1 vin vss ref out trim0 trim1 trim2 trim3 trim4 trim_we nepreg`. The symbol has no schematic
behind it (`default_schematic=ignore`), so the chip's netlist takes the subcircuit from
`spice/nepreg.spice` and the leaf netlists.

These targets stay outside CI and record their results under `doc/`:

| Target | Run | Writes |
|---|---|---|
| `make size` | the sizing sweep of Cc, Cff and the divider's `CX`, each candidate in its own copy under `build/size/` with its wires regenerated from the floorplans (61.4 min for 12 candidates, six at once on one core each, in its last run) | `doc/sizing.rst` |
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
