.. Written by nepreg/datasheet.py from the sign-off run of .ci/run on commit dae1713 (2026-12-26). Do not edit: run it again.

Electrical characteristics
--------------------------

Every figure is from the sign-off run of .ci/run on commit dae1713 (2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 20 12 10

   * - Row
     - Limit
     - At tt
     - Worst
     - Where
     - Margin
     - Source
   * - function_typical
     - 1.764 to 1.836 V
     - 1.8000 V
     - 1.8000 V, judged at tt only
     - tt
     - 0.0360 V
     - extracted core
   * - function_corners
     - 1.764 to 1.836 V
     - 1.8001 V
     - 1.8002 V
     - fast_hot_rc_high
     - 0.0358 V
     - extracted core
   * - systematic_error_light
     - ±20 mV
     - 0.16688 mV
     - 0.22883 mV
     - fast_hot_rc_high temp=125 vdd=2.7
     - 19.8 mV
     - extracted core
   * - systematic_error_heavy
     - ±20 mV
     - 0.083249 mV
     - 0.094204 mV
     - fast_hot temp=125 vdd=2.7
     - 19.9 mV
     - extracted core
   * - mismatch_error
     - ±18 mV
     - 11.647 mV
     - 11.647 mV
     - tt, 3sigma of 50 samples
     - 6.35 mV
     - extracted core
   * - regulation_low_supply
     - ±18 mV
     - not judged at tt
     - 0.070712 mV, judged at slow_cold only
     - slow_cold
     - 17.9 mV
     - extracted core
   * - phase_margin_light
     - at least 45 deg
     - 63.625 deg
     - 53.904 deg
     - fast_hot_low_supply
     - 8.90 deg
     - extracted core
   * - phase_margin_heavy
     - at least 45 deg
     - 82.958 deg
     - 79.141 deg
     - fast_hot_low_supply
     - 34.1 deg
     - extracted core
   * - load_step_undershoot
     - at most 150 mV
     - 75.586 mV
     - 105.88 mV
     - slow_hot_low_supply
     - 44.1 mV
     - extracted core
   * - startup_time
     - at most 20 us
     - 11.777 us
     - 14.876 us
     - slow_cold
     - 5.12 us
     - extracted core
   * - bias_startup_time
     - at most 20 us
     - 6.0986 us
     - 7.5595 us
     - slow_cold_rc_low
     - 12.4 us
     - extracted core
   * - psrr_10k
     - at least 35 dB
     - 84.367 dB
     - 68.608 dB
     - fast_hot_low_supply
     - 33.6 dB
     - extracted core
   * - psrr_1m (stretch)
     - at least 20 dB
     - 21.002 dB
     - 16.990 dB
     - slow_hot_low_supply
     - unmet by 3.01 dB
     - extracted core
   * - quiescent_current
     - at most 100 uA
     - 69.734 uA
     - 69.734 uA, judged at tt only
     - tt
     - 30.3 uA
     - extracted core
   * - model_dc_agreement
     - ±3 mV
     - -0.033333 mV
     - -0.084184 mV
     - slow_cold
     - 2.92 mV
     - model, blocks as extracted core
   * - output_noise (stretch)
     - at most 60 uV rms
     - 33.780 uV rms
     - 42.520 uV rms
     - slow_hot_low_supply
     - 17.5 uV rms
     - model, blocks as extracted core
   * - logic_bench
     - at most 0 failures
     - not built
     - not built
     - 
     - 
     - listed in signoff/pending
   * - logic_reset
     - at most 0 outputs
     - not built
     - not built
     - 
     - 
     - listed in signoff/pending
   * - flow_setup_slack
     - at least 0 ns
     - not built
     - not built
     - 
     - 
     - listed in signoff/pending
   * - flow_hold_slack
     - at least 0 ns
     - not built
     - not built
     - 
     - 
     - listed in signoff/pending
   * - flow_route_violations
     - at most 0 violations
     - not built
     - not built
     - 
     - 
     - listed in signoff/pending
   * - power_up_peak (project row)
     - at most 1.98 V
     - 1.8042 V
     - 1.8366 V
     - fast_hot_low_supply
     - 0.143 V
     - extracted core
   * - brownout_peak (project row)
     - at most 1.98 V
     - 1.8159 V
     - 1.8340 V
     - fast_hot_low_supply
     - 0.146 V
     - extracted core
   * - uvlo_falling (project row)
     - at least 2.05 V
     - 2.4210 V
     - 2.4210 V
     - tt
     - 0.371 V
     - extracted core
   * - uvlo_rising (project row)
     - at most 2.65 V
     - 2.5005 V
     - 2.5226 V
     - slow_cold
     - 0.127 V
     - extracted core
   * - uvlo_hysteresis (project row)
     - at least 50 mV
     - 79.410 mV
     - 79.410 mV
     - fast_hot
     - 29.4 mV
     - extracted core
   * - phase_margin_cload (project row)
     - at least 45 deg
     - 60.563 deg
     - 50.042 deg
     - fast_hot
     - 5.04 deg
     - extracted core
   * - quiescent_current_corners (stretch) (project row)
     - at most 100 uA
     - 69.734 uA
     - 95.783 uA
     - fast_hot
     - 4.22 uA
     - extracted core
   * - current_limit (project row)
     - 8 to 30 mA
     - 17.529 mA
     - 14.263 mA
     - slow_cold
     - 6.26 mA
     - extracted core
   * - clamp_off (project row)
     - at most 100 nA
     - 0.0000013342 nA
     - 0.010029 nA
     - fast_hot_low_supply
     - 100.0 nA
     - extracted core
   * - clamp_off_dc (project row)
     - at most 100 nA
     - 0.0000013337 nA
     - 0.010021 nA
     - fast_hot_low_supply
     - 100.0 nA
     - extracted core
   * - short_ringing (project row)
     - at most 10 %
     - 0.056621 %
     - 0.059449 %
     - slow_cold
     - 9.94 %
     - extracted core
   * - saturation_headroom (project row)
     - at least 50 mV
     - 121.79 mV
     - 71.186 mV
     - slow_cold
     - 21.2 mV
     - extracted core
   * - line_step (project row)
     - ±90 mV
     - 21.766 mV
     - 29.101 mV
     - fast_hot_rc_high
     - 60.9 mV
     - extracted core
   * - power_up_code (project row)
     - 16 to 16 code
     - 16.000 code
     - 16.000 code
     - tt
     - 0 code
     - extracted core
   * - fb_pole (project row)
     - at least 10 times fc
     - 24.596 times fc
     - 15.769 times fc
     - fast_hot_low_supply
     - 5.77 times fc
     - extracted core
   * - trim_span_up (project row)
     - at least 18 mV
     - 21.873 mV
     - 21.737 mV
     - fast_hot_rc_high
     - 3.74 mV
     - extracted core
   * - trim_span_down (project row)
     - at least 18 mV
     - 20.037 mV
     - 19.937 mV
     - fast_hot_rc_high
     - 1.94 mV
     - extracted core
   * - trim_step (project row)
     - at most 1.5 mV
     - 1.3820 mV
     - 1.3890 mV
     - slow_cold_rc_low
     - 0.111 mV
     - extracted core
   * - trim_monotonic (project row)
     - at most 0 steps
     - 0 steps
     - 0 steps
     - tt
     - 0 steps
     - extracted core
   * - trim_keep (project row)
     - ±1 mV
     - 0 mV
     - 0 mV
     - tt
     - 1.00 mV
     - extracted core
   * - model_vout (project row)
     - 1.764 to 1.836 V
     - 1.8001 V
     - 1.8002 V
     - fast_hot_rc_high
     - 0.0358 V
     - model, blocks as extracted core
   * - model_mismatch_3sigma (project row)
     - at most 18 mV
     - 11.873 mV
     - 11.873 mV, judged at tt only
     - tt
     - 6.13 mV
     - model, blocks as extracted core
   * - model_sensitivity_error (project row)
     - at most 10 %
     - 1.8144 %
     - 3.2159 %
     - fast_hot
     - 6.78 %
     - model, blocks as extracted core
   * - poly_resistor_noise (project row)
     - 0.9 to 1.5
     - 1.1291
     - 1.1281
     - fast_hot_rc_high
     - 0.228
     - model, blocks as extracted core

Other figures
-------------

The benches print these beside the rows, in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - At tt
     - Worst or range
     - Where
     - Source
   * - crossover at 0.05 mA
     - 1.071 MHz
     - 0.812 to 1.34 MHz
     - over the corners
     - extracted core
   * - output pole at 0.05 mA
     - 1.820 MHz
     - 1.321 MHz
     - slow_hot_low_supply
     - extracted core
   * - gain margin at 0.05 mA
     - 13.52 dB
     - 11.01 dB
     - fast_hot_low_supply
     - extracted core
   * - phase margin with no load (below the 0.05 mA minimum)
     - 42.99 deg
     - 35.56 deg
     - fast_hot_low_supply
     - extracted core
   * - gain margin with no load
     - 11.29 dB
     - 9.071 dB
     - fast_hot_low_supply
     - extracted core
   * - phase margin at 0.05 mA with 20 pF added on out
     - 60.56 deg
     - 50.04 deg
     - fast_hot
     - extracted core
   * - phase margin at 5 mA with 20 pF added on out
     - 82.81 deg
     - 78.91 deg
     - fast_hot_low_supply
     - extracted core
   * - quiescent current at 0.05 mA
     - 69.73 uA
     - 95.78 uA
     - fast_hot
     - extracted core
   * - load release overshoot
     - 79.90 mV
     - 108.8 mV
     - slow_hot_low_supply
     - extracted core
   * - line step 2.7 to 3.6 V in 1 us, 0.05 mA
     - 21.77 mV
     - 29.10 mV
     - fast_hot_rc_high
     - extracted core
   * - line step 3.6 to 2.7 V in 1 us, 0.05 mA
     - -16.28 mV
     - -21.52 mV
     - fast_hot_rc_high
     - extracted core
   * - line step 2.7 to 3.6 V in 1 us, 5 mA
     - 20.47 mV
     - 27.39 mV
     - fast_hot_rc_high
     - extracted core
   * - line step 3.6 to 2.7 V in 1 us, 5 mA
     - -15.53 mV
     - -20.73 mV
     - fast_hot_rc_high
     - extracted core
   * - lockout falling threshold
     - 2.421 V
     - 2.42 to 2.44 V
     - over the corners
     - extracted core
   * - lockout rising threshold
     - 2.500 V
     - 2.50 to 2.52 V
     - over the corners
     - extracted core
   * - current into a 1 Ohm short
     - 17.53 mA
     - 14.3 to 23.4 mA
     - over the corners
     - extracted core
   * - load at which the output falls below 1.764 V, 0.5 mA/us ramp
     - 24.21 mA
     - 13.74 mA
     - fast_hot_rc_high
     - extracted core
   * - peak current as the short is applied
     - 102.0 mA
     - 120.7 mA
     - slow_cold
     - extracted core
   * - settling of the short's current
     - 0.2480 us
     - 0.6062 us
     - slow_cold
     - extracted core
   * - peak output at start-up (10 us ramp)
     - 1.801 V
     - 1.807 V
     - fast_hot
     - extracted core
   * - vin when the bias reaches 90%
     - 2.012 V
     - 2.041 V
     - slow_cold_rc_low
     - extracted core
   * - feedback pole through the divider and the tree
     - 26.52 MHz
     - 14.62 MHz
     - slow_hot_low_supply
     - extracted core
   * - smallest trim step
     - 1.322 mV
     - 1.316 mV
     - fast_hot_rc_high
     - extracted core
   * - resistance of the tree's conducting path at code 16
     - 16.01 kOhm
     - 37.89 kOhm
     - slow_hot_low_supply
     - model, blocks as extracted core
   * - amplifier gain at the pass gate's voltage
     - 80.75 dB
     - 72.14 dB
     - fast_hot
     - model, blocks as extracted core
   * - output noise, whole regulator's .noise
     - 33.05 uV rms
     - 42.21 uV rms
     - slow_hot_low_supply
     - extracted core

Quiescent current
-----------------

Supply current at 0.05 mA less the load, at each corner. The specification's limit of 100 uA applies at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iq
     - Source
   * - tt
     - 69.7 uA
     - extracted core
   * - fast_hot
     - 95.8 uA (highest)
     - extracted core
   * - fast_hot_low_supply
     - 91.3 uA
     - extracted core
   * - fast_hot_rc_high
     - 72.6 uA
     - extracted core
   * - slow_cold
     - 51.3 uA
     - extracted core
   * - slow_cold_rc_low
     - 67.7 uA
     - extracted core
   * - slow_hot_low_supply
     - 71.6 uA
     - extracted core

Error budget
------------

Each term is referred to the output, with the reference excluded. Systematic terms are the worst over the corners, 2.7 to 3.6 V and both loads. The model's mismatch lines are untrimmed, one for each group of devices: each device's sensitivity in its block's bench at the corner times its sigma from a bench of copies of it under the kit's mismatch, summed in squares. The transistors' mismatch is from fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Term
     - Kind
     - Share
     - Where
     - Source
   * - amplifier offset, systematic (pair, mirror, sinks)
     - worst case
     - -0.00044 mV
     - fast_hot_rc_high
     - model, blocks as extracted core
   * - divider ratio, systematic
     - worst case
     - 0.0864 mV
     - slow_hot_low_supply
     - model, blocks as extracted core
   * - finite loop gain at 0.05 mA
     - worst case
     - 0.0975 mV
     - fast_hot_low_supply
     - model, blocks as extracted core
   * - finite loop gain at 5 mA
     - worst case
     - -0.0156 mV
     - slow_cold
     - model, blocks as extracted core
   * - spread over load and supply (2.7 to 3.6 V)
     - worst case
     - 0.0969 mV
     - fast_hot_low_supply
     - model, blocks as extracted core
   * - systematic total, model's output less 1.8 V
     - worst case
     - 0.171 mV
     - fast_hot_rc_high
     - model, blocks as extracted core
   * - systematic total, transistors
     - worst case
     - 0.229 mV
     - fast_hot_rc_high temp=125 vdd=2.7
     - extracted core
   * - model less transistors
     - worst case
     - -0.0842 mV
     - slow_cold
     - model, blocks as extracted core
   * - input pair, mismatch
     - 3 sigma, model, largest over the corners
     - 8.75 mV
     - fast_hot
     - model, blocks as extracted core
   * - NMOS sinks and cascodes, mismatch
     - 3 sigma, model, largest over the corners
     - 5.3 mV
     - slow_cold
     - model, blocks as extracted core
   * - PMOS mirror, cascodes and tail, mismatch
     - 3 sigma, model, largest over the corners
     - 6.43 mV
     - slow_cold
     - model, blocks as extracted core
   * - bias cell, mismatch
     - 3 sigma, model, largest over the corners
     - 0.0157 mV
     - fast_hot
     - model, blocks as extracted core
   * - divider halves, mismatch
     - 3 sigma, model, largest over the corners
     - 3.57 mV
     - slow_cold
     - model, blocks as extracted core
   * - trim segment and fine string, mismatch
     - 3 sigma, model, largest over the corners
     - 0.113 mV
     - slow_cold_rc_low
     - model, blocks as extracted core
   * - mismatch, model's groups in squares
     - 3 sigma, model
     - 11.9 mV
     - tt
     - model, blocks as extracted core
   * - mismatch, model's groups in squares
     - 3 sigma, model, largest over the corners
     - 12.5 mV
     - slow_cold
     - model, blocks as extracted core
   * - mismatch, transistors
     - 3 sigma about the mean, 50 samples
     - 11.3 mV
     - tt
     - extracted core

Output noise
------------

Noise from 10 Hz to 100 kHz at 0.05 mA and the corner's supply, with the reference and its 10 kOhm excluded.

.. list-table::
   :header-rows: 1

   * - Share
     - At tt
     - Worst
     - Where
     - Source
   * - model, total
     - 33.8 uV rms
     - 42.5 uV rms
     - slow_hot_low_supply
     - model, blocks as extracted core
   * - model, amplifier
     - 25.4 uV rms
     - 29.2 uV rms
     - slow_hot_low_supply
     - model, blocks as extracted core
   * - model, divider
     - 19.8 uV rms
     - 25.1 uV rms
     - fast_hot_rc_high
     - model, blocks as extracted core
   * - model, bias
     - 0.2 uV rms
     - 0.3 uV rms
     - fast_hot_rc_high
     - model, blocks as extracted core
   * - model, tree switches
     - 10.3 uV rms
     - 18.3 uV rms
     - slow_hot_low_supply
     - model, blocks as extracted core
   * - whole regulator, .noise
     - 33.0 uV rms
     - 42.2 uV rms
     - slow_hot_low_supply
     - extracted core

Area
----

Area is reported only. The drawn cells give their layout's bounding box and the others the outline that their floorplan estimate places.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Basis
   * - ``nepreg_ea``
     - 4,873
     - drawn layout, bounding box
   * - ``nepreg_comp``
     - 7,477
     - drawn layout, bounding box
   * - ``nepreg_divider``
     - 8,051
     - drawn layout, bounding box
   * - ``nepreg_bias``
     - 34,884
     - floorplan estimate
   * - ``nepreg_pass``
     - 5,778
     - floorplan estimate
   * - ``nepreg_cout``
     - 65,488
     - floorplan estimate
   * - ``nepreg_trim``
     - 14,048
     - floorplan estimate
   * - sum of the blocks
     - 140,600
     - wiring between blocks excluded
   * - whole regulator
     - 504,779
     - outline of the top floorplan, blocks at their floorplan estimates in rows, with the empty space that rows of unequal width leave
