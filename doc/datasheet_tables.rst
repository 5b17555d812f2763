.. Written by nepreg/datasheet.py from the sign-off run of make signoff on commit de6fcb5 (2026-12-25). Do not edit: run it again.

Electrical characteristics
--------------------------

Every figure is from the sign-off run of make signoff on commit de6fcb5 (2026-12-25).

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
     - 1.8001 V
     - fast_hot_low_supply
     - 0.0359 V
     - extracted core
   * - systematic_error_light
     - ±20 mV
     - 0.10685 mV
     - 0.16826 mV
     - fast_hot temp=125 vdd=2.7
     - 19.8 mV
     - extracted core
   * - systematic_error_heavy
     - ±20 mV
     - 0.028552 mV
     - 0.099339 mV
     - slow_cold_rc_low temp=125 vdd=3.3
     - 19.9 mV
     - extracted core
   * - mismatch_error
     - ±18 mV
     - 12.428 mV
     - 12.428 mV
     - tt, 3sigma of 50 samples
     - 5.57 mV
     - extracted core
   * - regulation_low_supply
     - ±18 mV
     - not judged at tt
     - -0.0010176 mV, judged at slow_cold only
     - slow_cold
     - 18.0 mV
     - extracted core
   * - phase_margin_light
     - at least 45 deg
     - 61.897 deg
     - 52.950 deg
     - fast_hot
     - 7.95 deg
     - extracted core
   * - phase_margin_heavy
     - at least 45 deg
     - 81.154 deg
     - 79.112 deg
     - fast_hot
     - 34.1 deg
     - extracted core
   * - load_step_undershoot
     - at most 150 mV
     - 77.325 mV
     - 107.51 mV
     - slow_hot_low_supply
     - 42.5 mV
     - extracted core
   * - startup_time
     - at most 20 us
     - 11.766 us
     - 14.877 us
     - slow_cold
     - 5.12 us
     - extracted core
   * - bias_startup_time
     - at most 20 us
     - 5.3298 us
     - 6.7015 us
     - slow_cold_rc_low
     - 13.3 us
     - extracted core
   * - psrr_10k
     - at least 35 dB
     - 66.288 dB
     - 61.202 dB
     - slow_hot_low_supply
     - 26.2 dB
     - extracted core
   * - psrr_1m (stretch)
     - at least 20 dB
     - 19.791 dB
     - 16.531 dB
     - slow_hot_low_supply
     - unmet by 3.47 dB
     - extracted core
   * - quiescent_current
     - at most 100 uA
     - 69.842 uA
     - 69.842 uA, judged at tt only
     - tt
     - 30.2 uA
     - extracted core
   * - model_dc_agreement
     - ±3 mV
     - -0.065525 mV
     - -0.082763 mV
     - slow_cold_rc_low
     - 2.92 mV
     - model, blocks as extracted core
   * - output_noise (stretch)
     - at most 60 uV rms
     - 30.772 uV rms
     - 36.551 uV rms
     - slow_hot_low_supply
     - 23.4 uV rms
     - model, blocks as extracted core
   * - power_up_peak (project row)
     - at most 1.98 V
     - 1.8049 V
     - 1.8361 V
     - fast_hot_low_supply
     - 0.144 V
     - extracted core
   * - brownout_peak (project row)
     - at most 1.98 V
     - 1.8118 V
     - 1.8315 V
     - fast_hot_low_supply
     - 0.148 V
     - extracted core
   * - uvlo_falling (project row)
     - at least 2.05 V
     - 2.4211 V
     - 2.4211 V
     - tt
     - 0.371 V
     - extracted core
   * - uvlo_rising (project row)
     - at most 2.65 V
     - 2.5006 V
     - 2.5226 V
     - slow_cold
     - 0.127 V
     - extracted core
   * - uvlo_hysteresis (project row)
     - at least 50 mV
     - 79.436 mV
     - 79.436 mV
     - tt
     - 29.4 mV
     - extracted core
   * - phase_margin_cload (project row)
     - at least 45 deg
     - 58.852 deg
     - 49.095 deg
     - fast_hot
     - 4.09 deg
     - extracted core
   * - quiescent_current_corners (stretch) (project row)
     - at most 100 uA
     - 69.842 uA
     - 95.860 uA
     - fast_hot
     - 4.14 uA
     - extracted core
   * - current_limit (project row)
     - 8 to 30 mA
     - 17.529 mA
     - 14.261 mA
     - slow_cold
     - 6.26 mA
     - extracted core
   * - clamp_off (project row)
     - at most 100 nA
     - 0.0000013343 nA
     - 0.010030 nA
     - fast_hot_low_supply
     - 100.0 nA
     - extracted core
   * - clamp_off_dc (project row)
     - at most 100 nA
     - 0.0000013343 nA
     - 0.010021 nA
     - fast_hot_low_supply
     - 100.0 nA
     - extracted core
   * - short_ringing (project row)
     - at most 10 %
     - 0.033495 %
     - 0.051346 %
     - slow_cold
     - 9.95 %
     - extracted core
   * - saturation_headroom (project row)
     - at least 50 mV
     - 121.78 mV
     - 71.174 mV
     - slow_cold
     - 21.2 mV
     - extracted core
   * - line_step (project row)
     - ±90 mV
     - 24.531 mV
     - 32.993 mV
     - fast_hot_rc_high
     - 57.0 mV
     - extracted core
   * - model_vout (project row)
     - 1.764 to 1.836 V
     - 1.8000 V
     - 1.8001 V
     - fast_hot
     - 0.0359 V
     - model, blocks as extracted core
   * - model_mismatch_3sigma (project row)
     - at most 18 mV
     - 10.471 mV
     - 10.471 mV, judged at tt only
     - tt
     - 7.53 mV
     - model, blocks as extracted core
   * - poly_resistor_noise (project row)
     - 0.9 to 1.5
     - 1.00000
     - 1.00000
     - tt
     - 0.1000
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
     - 1.075 MHz
     - 0.811 to 1.36 MHz
     - over the corners
     - extracted core
   * - output pole at 0.05 mA
     - 1.716 MHz
     - 1.254 MHz
     - fast_hot_rc_high
     - extracted core
   * - gain margin at 0.05 mA
     - 12.09 dB
     - 10.20 dB
     - fast_hot
     - extracted core
   * - phase margin with no load (below the 0.05 mA minimum)
     - 41.63 deg
     - 35.20 deg
     - fast_hot
     - extracted core
   * - gain margin with no load
     - 10.25 dB
     - 8.709 dB
     - fast_hot
     - extracted core
   * - phase margin at 0.05 mA with 20 pF added on out
     - 58.85 deg
     - 49.09 deg
     - fast_hot
     - extracted core
   * - phase margin at 5 mA with 20 pF added on out
     - 81.00 deg
     - 78.88 deg
     - fast_hot
     - extracted core
   * - quiescent current at 0.05 mA
     - 69.84 uA
     - 95.86 uA
     - fast_hot
     - extracted core
   * - load release overshoot
     - 80.71 mV
     - 109.4 mV
     - slow_hot_low_supply
     - extracted core
   * - line step 2.7 to 3.6 V in 1 us, 0.05 mA
     - 24.53 mV
     - 32.99 mV
     - fast_hot_rc_high
     - extracted core
   * - line step 3.6 to 2.7 V in 1 us, 0.05 mA
     - -18.82 mV
     - -24.98 mV
     - fast_hot_rc_high
     - extracted core
   * - line step 2.7 to 3.6 V in 1 us, 5 mA
     - 22.02 mV
     - 29.74 mV
     - fast_hot_rc_high
     - extracted core
   * - line step 3.6 to 2.7 V in 1 us, 5 mA
     - -16.58 mV
     - -22.32 mV
     - fast_hot_rc_high
     - extracted core
   * - lockout falling threshold
     - 2.421 V
     - 2.42 to 2.44 V
     - over the corners
     - extracted core
   * - lockout rising threshold
     - 2.501 V
     - 2.50 to 2.52 V
     - over the corners
     - extracted core
   * - current into a 1 Ohm short
     - 17.53 mA
     - 14.3 to 23.4 mA
     - over the corners
     - extracted core
   * - load at which the output falls below 1.764 V, 0.5 mA/us ramp
     - 23.87 mA
     - 13.73 mA
     - fast_hot_rc_high
     - extracted core
   * - peak current as the short is applied
     - 101.8 mA
     - 120.5 mA
     - slow_cold
     - extracted core
   * - settling of the short's current
     - 0.2505 us
     - 0.5948 us
     - slow_cold
     - extracted core
   * - peak output at start-up (10 us ramp)
     - 1.801 V
     - 1.809 V
     - fast_hot
     - extracted core
   * - vin when the bias reaches 90%
     - 1.759 V
     - 1.809 V
     - slow_cold_rc_low
     - extracted core
   * - amplifier gain at the pass gate's voltage
     - 80.75 dB
     - 72.15 dB
     - fast_hot
     - model, blocks as extracted core
   * - output noise, whole regulator's .noise
     - 31.19 uV rms
     - 37.38 uV rms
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
     - 69.8 uA
     - extracted core
   * - fast_hot
     - 95.9 uA (highest)
     - extracted core
   * - fast_hot_low_supply
     - 91.4 uA
     - extracted core
   * - fast_hot_rc_high
     - 72.6 uA
     - extracted core
   * - slow_cold
     - 51.4 uA
     - extracted core
   * - slow_cold_rc_low
     - 67.8 uA
     - extracted core
   * - slow_hot_low_supply
     - 71.7 uA
     - extracted core

Error budget
------------

Each term is referred to the output, with the reference excluded. Systematic terms are the worst over the corners, 2.7 to 3.6 V and both loads; mismatch terms are untrimmed, from fixed-seed runs at tt.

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
     - -3.6e-10 mV
     - fast_hot
     - model, blocks as extracted core
   * - finite loop gain at 0.05 mA
     - worst case
     - 0.0974 mV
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
     - fast_hot
     - model, blocks as extracted core
   * - systematic total, model's output less 1.8 V
     - worst case
     - 0.097 mV
     - fast_hot
     - model, blocks as extracted core
   * - systematic total, transistors
     - worst case
     - 0.168 mV
     - fast_hot temp=125 vdd=2.7
     - extracted core
   * - model less transistors
     - worst case
     - -0.0828 mV
     - slow_cold_rc_low
     - model, blocks as extracted core
   * - amplifier input offset, mismatch
     - 3 sigma, 50 samples of the block
     - 9.99 mV
     - tt
     - model, blocks as extracted core
   * - divider ratio, mismatch
     - 3 sigma, 50 samples of the block
     - 3.13 mV
     - tt
     - model, blocks as extracted core
   * - mismatch, both terms
     - 3 sigma, 50 samples of the block
     - 10.5 mV
     - tt
     - model, blocks as extracted core
   * - mismatch, transistors
     - 3 sigma about the mean, 50 samples
     - 11.5 mV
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
     - 30.8 uV rms
     - 36.6 uV rms
     - slow_hot_low_supply
     - model, blocks as extracted core
   * - model, amplifier
     - 25.4 uV rms
     - 29.2 uV rms
     - slow_hot_low_supply
     - model, blocks as extracted core
   * - model, divider
     - 17.4 uV rms
     - 22.1 uV rms
     - fast_hot_rc_high
     - model, blocks as extracted core
   * - model, bias
     - 0.2 uV rms
     - 0.3 uV rms
     - fast_hot_rc_high
     - model, blocks as extracted core
   * - whole regulator, .noise
     - 31.2 uV rms
     - 37.4 uV rms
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
     - 1,947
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
   * - sum of the blocks
     - 120,448
     - wiring between blocks excluded
   * - whole regulator
     - 478,033
     - outline of the top floorplan, blocks at their floorplan estimates in rows, with the empty space that rows of unequal width leave
