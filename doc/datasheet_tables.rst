.. Written by nepreg/datasheet.py from .ci/run on a fresh clone of commit 51cff98, 2026-12-25. Do not edit: run it again.

Electrical characteristics
--------------------------

Every figure is from .ci/run on a fresh clone of commit 51cff98, 2026-12-25.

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
     - 1.8000 V
     - tt
     - 0.0360 V
     - extracted core
   * - function_corners
     - 1.764 to 1.836 V
     - 1.8001 V
     - 1.8001 V
     - fast_hot
     - 0.0359 V
     - extracted core
   * - systematic_error_light
     - ±20 mV
     - 0.074484 mV
     - 0.088780 mV
     - fast_hot temp=125 vdd=3.6
     - 19.9 mV
     - extracted core
   * - systematic_error_heavy
     - ±20 mV
     - 0.031372 mV
     - 0.038995 mV
     - fast_hot temp=125 vdd=3.6
     - 20.0 mV
     - extracted core
   * - mismatch_error
     - at most 18 mV
     - 9.2091 mV
     - 9.2091 mV
     - tt, 3sigma of 50 samples
     - 8.79 mV
     - extracted core
   * - regulation_low_supply
     - ±18 mV
     - not judged at tt
     - -0.0014912 mV
     - slow_cold
     - 18.0 mV
     - extracted core
   * - phase_margin_light
     - at least 45 deg
     - 62.533 deg
     - 55.304 deg
     - fast_hot
     - 10.3 deg
     - extracted core
   * - phase_margin_heavy
     - at least 45 deg
     - 80.389 deg
     - 78.304 deg
     - fast_hot
     - 33.3 deg
     - extracted core
   * - load_step_undershoot
     - at most 150 mV
     - 80.892 mV
     - 110.60 mV
     - slow_hot_low_supply
     - 39.4 mV
     - extracted core
   * - startup_time
     - at most 20 us
     - 7.8420 us
     - 10.667 us
     - slow_cold
     - 9.33 us
     - extracted core
   * - bias_startup_time
     - at most 20 us
     - 5.2929 us
     - 6.6622 us
     - slow_cold_rc_low
     - 13.3 us
     - extracted core
   * - psrr_10k
     - at least 35 dB
     - 43.109 dB
     - 40.540 dB
     - slow_cold
     - 5.54 dB
     - extracted core
   * - psrr_1m (stretch)
     - at least 20 dB
     - 4.6349 dB
     - 3.2076 dB
     - slow_hot_low_supply
     - unmet by 16.8 dB
     - extracted core
   * - quiescent_current
     - at most 100 uA
     - 66.966 uA
     - 66.966 uA
     - tt
     - 33.0 uA
     - extracted core
   * - model_dc_agreement
     - ±3 mV
     - -0.032948 mV
     - -0.039121 mV
     - fast_hot
     - 2.96 mV
     - model
   * - output_noise (stretch)
     - at most 60 uV rms
     - 29.214 uV rms
     - 34.807 uV rms
     - slow_hot_low_supply
     - 25.2 uV rms
     - model
   * - power_up_peak (project row)
     - at most 1.98 V
     - 1.9258 V
     - 1.9404 V
     - fast_hot
     - 0.0396 V
     - extracted core
   * - saturation_headroom (project row)
     - at least 50 mV
     - 157.83 mV
     - 75.230 mV
     - fast_hot
     - 25.2 mV
     - extracted core
   * - model_vout (project row)
     - 1.764 to 1.836 V
     - 1.8000 V
     - 1.8000 V
     - fast_hot
     - 0.0360 V
     - model
   * - model_mismatch_3sigma (project row)
     - at most 18 mV
     - 9.5222 mV
     - 9.5222 mV
     - tt
     - 8.48 mV
     - model
   * - poly_resistor_noise (project row)
     - 0.9 to 1.5
     - 1.00000
     - 1.00000
     - tt
     - 0.1000
     - model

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
     - 0.9233 MHz
     - 0.703 to 1.16 MHz
     - over the corners
     - extracted core
   * - output pole at 0.05 mA
     - 1.634 MHz
     - 1.173 MHz
     - fast_hot_rc_high
     - extracted core
   * - gain margin at 0.05 mA
     - 14.70 dB
     - 12.78 dB
     - fast_hot
     - extracted core
   * - load release overshoot
     - 94.52 mV
     - 127.8 mV
     - slow_hot_low_supply
     - extracted core
   * - peak output at start-up (10 us ramp)
     - 1.910 V
     - 1.916 V
     - slow_cold_rc_low
     - extracted core
   * - vin when the bias reaches 90%
     - 1.747 V
     - 1.799 V
     - slow_cold_rc_low
     - extracted core
   * - amplifier gain at the pass gate's voltage
     - 86.57 dB
     - 77.19 dB
     - fast_hot
     - model
   * - output noise, whole regulator's .noise
     - 29.29 uV rms
     - 34.97 uV rms
     - slow_hot_low_supply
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
     - -0.000434 mV
     - fast_hot_rc_high
     - model
   * - divider ratio, systematic
     - worst case
     - -3.6e-10 mV
     - fast_hot
     - model
   * - finite loop gain at 0.05 mA
     - worst case
     - 0.05 mV
     - fast_hot
     - model
   * - finite loop gain at 5 mA
     - worst case
     - -0.00983 mV
     - slow_hot_low_supply
     - model
   * - spread over load and supply (2.7 to 3.6 V)
     - worst case
     - 0.0544 mV
     - fast_hot
     - model
   * - systematic total, model's output less 1.8 V
     - worst case
     - 0.05 mV
     - fast_hot
     - model
   * - systematic total, transistors
     - worst case
     - 0.0888 mV
     - fast_hot temp=125 vdd=3.6
     - extracted core
   * - model less transistors
     - worst case
     - -0.0391 mV
     - fast_hot
     - model
   * - amplifier input offset, mismatch
     - 3 sigma, 50 samples of the block
     - 8.99 mV
     - tt
     - model
   * - divider ratio, mismatch
     - 3 sigma, 50 samples of the block
     - 3.13 mV
     - tt
     - model
   * - mismatch, both terms
     - 3 sigma, 50 samples of the block
     - 9.52 mV
     - tt
     - model
   * - mismatch, transistors
     - 3 sigma about the mean, 50 samples
     - 9.7 mV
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
     - 29.2 uV rms
     - 34.8 uV rms
     - slow_hot_low_supply
     - model
   * - model, amplifier
     - 23.5 uV rms
     - 27.0 uV rms
     - slow_hot_low_supply
     - model
   * - model, divider
     - 17.4 uV rms
     - 22.1 uV rms
     - fast_hot_rc_high
     - model
   * - model, bias
     - 0.2 uV rms
     - 0.3 uV rms
     - slow_hot_low_supply
     - model
   * - whole regulator, .noise
     - 29.3 uV rms
     - 35.0 uV rms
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
     - 4,767
     - drawn layout, bounding box
   * - ``nepreg_comp``
     - 4,155
     - drawn layout, bounding box
   * - ``nepreg_divider``
     - 1,947
     - drawn layout, bounding box
   * - ``nepreg_bias``
     - 25,528
     - floorplan estimate
   * - ``nepreg_pass``
     - 2,439
     - floorplan estimate
   * - ``nepreg_cout``
     - 65,488
     - floorplan estimate
   * - sum of the blocks
     - 104,324
     - wiring between blocks excluded
   * - whole regulator
     - 453,313
     - outline of the top floorplan, blocks at their floorplan estimates in rows, with the empty space that rows of unequal width leave
