# Nepreg

Nepreg is a capless 1.8 V linear regulator IP for the always-on domain of an automotive
sensor-interface chip, on SKY130 with g5v0d10v5 devices only. It runs from a 2.7 to 3.6 V rail,
takes a 0.9 V reference through 10 kOhm, and drives 0.05 to 5 mA into 100 pF of on-chip MIM
capacitance. The output holds 1.8 V within 2% untrimmed from -40 to 125 C, so the error
amplifier's offset and the divider's matching set most of the sizing.

A PMOS-input folded-cascode amplifier drives the gate of a PMOS pass device. A res_high_po
divider of gain 2 feeds the output back, and a Miller network (MIM capacitor and res_high_po
nulling resistor) runs from the output to the pass gate. A weak-inversion beta multiplier with
its own start-up branch biases the amplifier, sinks a 20 uA floor from the output, and holds the
pass gate at `vin` while it is still down.

```
 vin ─┬────────────────┬─────────────────────┐
      │                │                     │
 nepreg_bias ─bias──▶ nepreg_ea ──gate──┬──▶ nepreg_pass ──┬──▶ out
   │  │ gate pull-up   ▲ ref   ▲ fb     │                  │
   │  └────────────────┼───────┼────────┤                  │
   │                   │       │        └── nepreg_comp ───┤
   │                   │       └─────────── nepreg_divider ┤
   └── floor sink ─────┼───────────────────────────────────┤
                       │                    nepreg_cout ───┘
                 0.9 V through 10 kOhm
```

| Cell | Ports | Contents |
|---|---|---|
| `nepreg_bias` | vin vss out gate pbias pcasc nbias ncasc | beta multiplier (K = 4, 28 kOhm), start-up branch, cascode bias, 20 uA floor sink, pass-gate pull-up |
| `nepreg_ea` | vin vss ref fb gate pbias pcasc nbias ncasc | folded cascode, input pair of four units a side (160 um2 a side) |
| `nepreg_comp` | out gate vss | Cc 8 pF (cap_mim_m3_1) in series with Rz 716 Ohm (res_high_po) |
| `nepreg_pass` | vin gate out | pfet_g5v0d10v5, 1500 um / 0.5 um |
| `nepreg_divider` | out fb vss | twelve res_high_po units of 1.41 um by 65 um, six a half |
| `nepreg_cout` | out vss | cap_mim_m3_1, 50 units of 2 pF |
| `nepreg` | vin vss ref out | level above the leaves, with the estimated top-level wires |

## Results

Every figure below comes from `signoff run signoff/nepreg.toml`, run by `make signoff` on
2026-12-25 on this tree. The whole circuit was simulated as transistors in ngspice, on the
schematic netlists with estimated wires (`build/wired/`). No layout exists yet, so no figure is
from an extracted netlist. The worst case is taken over seven corners: the specification's tt,
slow_cold and fast_hot, and the four crossings of `signoff/nepreg.toml`.

| Row | Limit | At tt | Worst | Where | Netlist |
|---|---|---|---|---|---|
| function_typical | 1.764 to 1.836 V | 1.79999 V | | tt only | schematic, estimated wires |
| function_corners | 1.764 to 1.836 V | 1.80013 V | 1.80023 V | slow_hot_low_supply | schematic, estimated wires |
| systematic_error_light | ±20 mV | 0.13 mV | 0.23 mV | slow_cold, 125 C, 2.7 V | schematic, estimated wires |
| systematic_error_heavy | ±20 mV | -0.011 mV | -0.044 mV | slow_cold, -40 C, 2.7 V | schematic, estimated wires |
| mismatch_error | at most 18 mV | 12.0 mV (3 sigma, 50 samples) | | tt only | schematic, estimated wires |
| regulation_low_supply | ±18 mV | | -0.012 mV | slow_cold only | schematic, estimated wires |
| phase_margin_light | at least 45 deg | 59.3 deg | 53.3 deg | fast_hot | schematic, estimated wires |
| phase_margin_heavy | at least 45 deg | 83.1 deg | 81.5 deg | fast_hot | schematic, estimated wires |
| load_step_undershoot | at most 150 mV | 102.4 mV | 142.6 mV | slow_hot_low_supply | schematic, estimated wires |
| startup_time | at most 20 us | 7.34 us | 9.53 us | slow_cold | schematic, estimated wires |
| bias_startup_time | at most 20 us | 5.25 us | 6.61 us | slow_cold_rc_low | schematic, estimated wires |
| psrr_10k | at least 35 dB | 40.4 dB | 37.7 dB | slow_hot_low_supply | schematic, estimated wires |
| quiescent_current | at most 100 uA | 64.9 uA | | tt only | schematic, estimated wires |
| psrr_1m (stretch) | at least 20 dB | 2.7 dB | 1.4 dB | slow_hot_low_supply, unmet | schematic, estimated wires |
| model_dc_agreement | ±3 mV | not measured | | the model is not built | none |
| output_noise (stretch) | at most 60 uV rms | not measured | | the model is not built | none |

The benches print more figures than the rows judge. From the same run:

| Figure | At tt | Worst | Where |
|---|---|---|---|
| crossover at 0.05 mA | 0.96 MHz | 0.70 to 1.22 MHz | over the corners |
| output pole at 0.05 mA | 1.50 MHz | 1.10 MHz | fast_hot_rc_high |
| gain margin at 0.05 mA | 18.5 dB | 16.5 dB | fast_hot |
| load release overshoot | 115 mV | 161 mV (1.961 V peak) | slow_hot_low_supply |
| peak output at start-up | 1.875 V | 1.891 V | fast_hot_rc_high |
| `vin` when the bias reaches 90% | 1.73 V | 1.78 V | slow_cold |

The open items are listed in `signoff/pending`, which CI prints. The last line of the run reads
SIGNOFF OPEN, so the IP is not signed off.

## Building and testing

You build the netlists and the wired netlists, and run the main bench at typical, with

    make

and run the whole check (pytest, then `signoff run` on every configuration in `signoff/`) with

    make test

`.ci/run` installs what the build needs, runs `make test` and prints `signoff/pending`. On a
fresh clone on 8 cores, with an empty HOME, the whole of `.ci/run` took 44 to 54 s in three runs on 2026-12-25 (52 s in the last),
apt and pip included: about 25 s for pytest and 20 s for the sign-off run, of which 14 s is the
spec check over seven corners and 5 s the two planted faults.

Two longer runs stay outside CI. `make size` sweeps the input pair's unit size and the two
compensation capacitors, each candidate in its own copy under `build/size/` with the wires
regenerated from the floorplans, and writes the table and the pick to `doc/sizing.rst`.
`make mismatch300` runs the `dc` bench at tt with 300 mismatch samples and writes the spread of
the output error to `doc/mismatch300.rst`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS counts as signed off |
| ngspice 45 | every bench |
| xschem | netlists of the leaf schematics |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | device models, xschem symbols, the Magic technology file that the wire estimator reads |
| Python 3 with NumPy, pytest | the schematic writer, the wire estimator, the measurements and their tests |
| make, patch | the build and the planted faults |

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | a description of each leaf cell, from which `nepreg/schematic.py` types out the schematic |
| `xschem/` | the leaf schematics, generated from `cells/` and committed |
| `spice/` | `nepreg.spice`, the hand-written level above the leaves |
| `floorplan/` | a floorplan for each leaf and one for the top level (format in `doc/floorplan.rst`) |
| `nepreg/` | the schematic writer, the wire estimator and the bench measurements |
| `benches/` | ngspice decks, one for each bench of the sign-off configuration |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review, the design failures, the floorplan format, the sizing sweep and the 300-sample mismatch run |
