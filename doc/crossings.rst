.. ------------------------------------------------------------------
.. crossings.rst  benches at the crossings and mismatch margins
.. ------------------------------------------------------------------
.. Written by bench/crossings.py (make crossings). Do not edit by hand.

ashslope crossings and mismatch margins
=======================================

1 Crossings
-----------

The shortest bench of each block was run once at each crossing of the specification's ranges below, outside sign-off, on the netlists that sign-off simulates (the drawn ramp core extracted). The whole circuit is run at every crossing and at the two that put the calibration code nearest the ends of its range.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Crossing
     - Transistors, supply, temperature, passives
   * - slow_cold
     - ss, 2.97 V, -40 C, typical passives
   * - fast_hot_low
     - ff, 2.97 V, 85 C, typical passives
   * - ss_bcs_cold
     - ss, 3.3 V, -40 C, passives bcs
   * - ss_bcs_hot
     - ss, 3.3 V, 85 C, passives bcs
   * - ff_wcs_cold
     - ff, 3.3 V, -40 C, passives wcs
   * - ff_wcs_hot
     - ff, 3.3 V, 85 C, passives wcs
   * - code_high
     - ss, 2.97 V, 85 C, passives wcs
   * - code_low
     - ff, 3.63 V, -40 C, passives bcs

Each figure below was printed by the command in the last column, with bench/crossings.toml as the configuration. A row's verdict is signoff's, against the limit of the specification.

.. list-table::
   :header-rows: 1
   :widths: 12 9 34 25 20

   * - Crossing
     - Bench
     - Figures
     - Rows
     - Command
   * - slow_cold
     - stability
     - ota_pm_deg = 64.366, vtoi_pm_deg = 104.32, refbuf_pm_deg = 75.42, refbuf_worst_code = 255
     - ota_phase_margin met: 64.3663 deg (at least 55) at slow_cold; vtoi_phase_margin met: 104.318 deg (at least 55) at slow_cold; refbuf_phase_margin met: 75.4204 deg (at least 55) at slow_cold
     - ``signoff sim bench/crossings.toml stability --corner slow_cold -j 1 --out build/crossings/stability-slow_cold --samples 0``
   * - slow_cold
     - dac
     - dnl_worst_step = 0.050922
     - dac_nominal measured: 0.0509224 step (no limit) at slow_cold
     - ``signoff sim bench/crossings.toml dac --corner slow_cold -j 1 --out build/crossings/dac-slow_cold --samples 0``
   * - slow_cold
     - offset
     - trip_mv_0p6 = 0.9715, trip_mv_1p4 = 0.972, trip_mv_2p2 = 1.089, delay_ns_0p6 = 67.887, delay_ns_1p4 = 67.843, delay_ns_2p2 = 58.683
     - offset_nominal measured: 0.972 mV (no limit) at slow_cold
     - ``signoff sim bench/crossings.toml offset --corner slow_cold -j 1 --out build/crossings/offset-slow_cold --samples 0``
   * - slow_cold
     - ramp
     - code = 228, deviation_mv = 0.25261
     - ramp_linearity met: 0.252614 mV (at most 1.56) at slow_cold
     - ``signoff sim bench/crossings.toml ramp --corner slow_cold -j 1 --out build/crossings/ramp-slow_cold --samples 0``
   * - slow_cold
     - top
     - code_error_lsb = 1, columns_converted = 3, range_columns_read = 3, calibration_code = 228, c_cal_half = 2048, c_cal_half_below = 2050, fullscale_error_lsb = -0.0079667, attempts = 1, spurious_counts = 0
     - code_error met: 1 LSB (at least -2, at most 2) at slow_cold; function_typical met: 3 (at least 3) at slow_cold; function_corners met: 3 (at least 3) at slow_cold; top_attempts met: 1 (at most 1) at slow_cold; top_spurious met: 0 (at most 0) at slow_cold; range_function met: 3 (at least 3) at slow_cold
     - ``signoff sim bench/crossings.toml top --corner slow_cold -j 1 --out build/crossings/top-slow_cold --samples 0``
   * - fast_hot_low
     - stability
     - ota_pm_deg = 67.764, vtoi_pm_deg = 97.707, refbuf_pm_deg = 71.69, refbuf_worst_code = 255
     - ota_phase_margin met: 67.764 deg (at least 55) at fast_hot_low; vtoi_phase_margin met: 97.7068 deg (at least 55) at fast_hot_low; refbuf_phase_margin met: 71.6903 deg (at least 55) at fast_hot_low
     - ``signoff sim bench/crossings.toml stability --corner fast_hot_low -j 1 --out build/crossings/stability-fast_hot_low --samples 0``
   * - fast_hot_low
     - dac
     - dnl_worst_step = 0.080001
     - dac_nominal measured: 0.0800014 step (no limit) at fast_hot_low
     - ``signoff sim bench/crossings.toml dac --corner fast_hot_low -j 1 --out build/crossings/dac-fast_hot_low --samples 0``
   * - fast_hot_low
     - offset
     - trip_mv_0p6 = 1.2462, trip_mv_1p4 = 1.268, trip_mv_2p2 = 1.236, delay_ns_0p6 = 79.298, delay_ns_1p4 = 68.228, delay_ns_2p2 = 65.799
     - offset_nominal measured: 1.268 mV (no limit) at fast_hot_low
     - ``signoff sim bench/crossings.toml offset --corner fast_hot_low -j 1 --out build/crossings/offset-fast_hot_low --samples 0``
   * - fast_hot_low
     - ramp
     - code = 249, deviation_mv = 0.19643
     - ramp_linearity met: 0.196426 mV (at most 1.56) at fast_hot_low
     - ``signoff sim bench/crossings.toml ramp --corner fast_hot_low -j 1 --out build/crossings/ramp-fast_hot_low --samples 0``
   * - fast_hot_low
     - top
     - code_error_lsb = 1, columns_converted = 3, range_columns_read = 3, calibration_code = 248, c_cal_half = 2049, c_cal_half_below = 2051, fullscale_error_lsb = -1.2306, attempts = 1, spurious_counts = 0
     - code_error met: 1 LSB (at least -2, at most 2) at fast_hot_low; function_typical met: 3 (at least 3) at fast_hot_low; function_corners met: 3 (at least 3) at fast_hot_low; top_attempts met: 1 (at most 1) at fast_hot_low; top_spurious met: 0 (at most 0) at fast_hot_low; range_function met: 3 (at least 3) at fast_hot_low
     - ``signoff sim bench/crossings.toml top --corner fast_hot_low -j 1 --out build/crossings/top-fast_hot_low --samples 0``
   * - ss_bcs_cold
     - stability
     - ota_pm_deg = 62.129, vtoi_pm_deg = 98.253, refbuf_pm_deg = 66.987, refbuf_worst_code = 127
     - ota_phase_margin met: 62.1288 deg (at least 55) at ss_bcs_cold; vtoi_phase_margin met: 98.2526 deg (at least 55) at ss_bcs_cold; refbuf_phase_margin met: 66.9866 deg (at least 55) at ss_bcs_cold
     - ``signoff sim bench/crossings.toml stability --corner ss_bcs_cold -j 1 --out build/crossings/stability-ss_bcs_cold --samples 0``
   * - ss_bcs_cold
     - dac
     - dnl_worst_step = 0.05793
     - dac_nominal measured: 0.0579296 step (no limit) at ss_bcs_cold
     - ``signoff sim bench/crossings.toml dac --corner ss_bcs_cold -j 1 --out build/crossings/dac-ss_bcs_cold --samples 0``
   * - ss_bcs_cold
     - offset
     - trip_mv_0p6 = 1.1125, trip_mv_1p4 = 1.112, trip_mv_2p2 = 1.078, delay_ns_0p6 = 71.591, delay_ns_1p4 = 71.454, delay_ns_2p2 = 58.527
     - offset_nominal measured: 1.112 mV (no limit) at ss_bcs_cold
     - ``signoff sim bench/crossings.toml offset --corner ss_bcs_cold -j 1 --out build/crossings/offset-ss_bcs_cold --samples 0``
   * - ss_bcs_cold
     - ramp
     - code = 39, deviation_mv = 0.2469
     - ramp_linearity met: 0.246902 mV (at most 1.56) at ss_bcs_cold
     - ``signoff sim bench/crossings.toml ramp --corner ss_bcs_cold -j 1 --out build/crossings/ramp-ss_bcs_cold --samples 0``
   * - ss_bcs_cold
     - top
     - code_error_lsb = 0, columns_converted = 3, range_columns_read = 3, calibration_code = 39, c_cal_half = 2048, c_cal_half_below = 2050, fullscale_error_lsb = -0.6246, attempts = 1, spurious_counts = 0
     - code_error met: 0 LSB (at least -2, at most 2) at ss_bcs_cold; function_typical met: 3 (at least 3) at ss_bcs_cold; function_corners met: 3 (at least 3) at ss_bcs_cold; top_attempts met: 1 (at most 1) at ss_bcs_cold; top_spurious met: 0 (at most 0) at ss_bcs_cold; range_function met: 3 (at least 3) at ss_bcs_cold
     - ``signoff sim bench/crossings.toml top --corner ss_bcs_cold -j 1 --out build/crossings/top-ss_bcs_cold --samples 0``
   * - ss_bcs_hot
     - stability
     - ota_pm_deg = 64.127, vtoi_pm_deg = 92.039, refbuf_pm_deg = 63.909, refbuf_worst_code = 255
     - ota_phase_margin met: 64.1271 deg (at least 55) at ss_bcs_hot; vtoi_phase_margin met: 92.0392 deg (at least 55) at ss_bcs_hot; refbuf_phase_margin met: 63.9086 deg (at least 55) at ss_bcs_hot
     - ``signoff sim bench/crossings.toml stability --corner ss_bcs_hot -j 1 --out build/crossings/stability-ss_bcs_hot --samples 0``
   * - ss_bcs_hot
     - dac
     - dnl_worst_step = 0.091406
     - dac_nominal measured: 0.091406 step (no limit) at ss_bcs_hot
     - ``signoff sim bench/crossings.toml dac --corner ss_bcs_hot -j 1 --out build/crossings/dac-ss_bcs_hot --samples 0``
   * - ss_bcs_hot
     - offset
     - trip_mv_0p6 = 1.3876, trip_mv_1p4 = 1.421, trip_mv_2p2 = 1.33, delay_ns_0p6 = 88.479, delay_ns_1p4 = 81.856, delay_ns_2p2 = 71.463
     - offset_nominal measured: 1.421 mV (no limit) at ss_bcs_hot
     - ``signoff sim bench/crossings.toml offset --corner ss_bcs_hot -j 1 --out build/crossings/offset-ss_bcs_hot --samples 0``
   * - ss_bcs_hot
     - ramp
     - code = 56, deviation_mv = 0.22888
     - ramp_linearity met: 0.22888 mV (at most 1.56) at ss_bcs_hot
     - ``signoff sim bench/crossings.toml ramp --corner ss_bcs_hot -j 1 --out build/crossings/ramp-ss_bcs_hot --samples 0``
   * - ss_bcs_hot
     - top
     - code_error_lsb = 1, columns_converted = 3, range_columns_read = 3, calibration_code = 56, c_cal_half = 2048, c_cal_half_below = 2050, fullscale_error_lsb = -0.074027, attempts = 1, spurious_counts = 0
     - code_error met: 1 LSB (at least -2, at most 2) at ss_bcs_hot; function_typical met: 3 (at least 3) at ss_bcs_hot; function_corners met: 3 (at least 3) at ss_bcs_hot; top_attempts met: 1 (at most 1) at ss_bcs_hot; top_spurious met: 0 (at most 0) at ss_bcs_hot; range_function met: 3 (at least 3) at ss_bcs_hot
     - ``signoff sim bench/crossings.toml top --corner ss_bcs_hot -j 1 --out build/crossings/top-ss_bcs_hot --samples 0``
   * - ff_wcs_cold
     - stability
     - ota_pm_deg = 69.416, vtoi_pm_deg = 111.1, refbuf_pm_deg = 82.753, refbuf_worst_code = 511
     - ota_phase_margin met: 69.4158 deg (at least 55) at ff_wcs_cold; vtoi_phase_margin met: 111.101 deg (at least 55) at ff_wcs_cold; refbuf_phase_margin met: 82.7526 deg (at least 55) at ff_wcs_cold
     - ``signoff sim bench/crossings.toml stability --corner ff_wcs_cold -j 1 --out build/crossings/stability-ff_wcs_cold --samples 0``
   * - ff_wcs_cold
     - dac
     - dnl_worst_step = 0.059747
     - dac_nominal measured: 0.0597469 step (no limit) at ff_wcs_cold
     - ``signoff sim bench/crossings.toml dac --corner ff_wcs_cold -j 1 --out build/crossings/dac-ff_wcs_cold --samples 0``
   * - ff_wcs_cold
     - offset
     - trip_mv_0p6 = 1.1088, trip_mv_1p4 = 1.059, trip_mv_2p2 = 1.004, delay_ns_0p6 = 67.307, delay_ns_1p4 = 60.077, delay_ns_2p2 = 53.806
     - offset_nominal measured: 1.059 mV (no limit) at ff_wcs_cold
     - ``signoff sim bench/crossings.toml offset --corner ff_wcs_cold -j 1 --out build/crossings/offset-ff_wcs_cold --samples 0``
   * - ff_wcs_cold
     - ramp
     - code = 436, deviation_mv = 0.31493
     - ramp_linearity met: 0.314926 mV (at most 1.56) at ff_wcs_cold
     - ``signoff sim bench/crossings.toml ramp --corner ff_wcs_cold -j 1 --out build/crossings/ramp-ff_wcs_cold --samples 0``
   * - ff_wcs_cold
     - top
     - code_error_lsb = 1, columns_converted = 3, range_columns_read = 3, calibration_code = 435, c_cal_half = 2049, c_cal_half_below = 2050, fullscale_error_lsb = -0.60601, attempts = 1, spurious_counts = 0
     - code_error met: 1 LSB (at least -2, at most 2) at ff_wcs_cold; function_typical met: 3 (at least 3) at ff_wcs_cold; function_corners met: 3 (at least 3) at ff_wcs_cold; top_attempts met: 1 (at most 1) at ff_wcs_cold; top_spurious met: 0 (at most 0) at ff_wcs_cold; range_function met: 3 (at least 3) at ff_wcs_cold
     - ``signoff sim bench/crossings.toml top --corner ff_wcs_cold -j 1 --out build/crossings/top-ff_wcs_cold --samples 0``
   * - ff_wcs_hot
     - stability
     - ota_pm_deg = 68.419, vtoi_pm_deg = 102.72, refbuf_pm_deg = 78.485, refbuf_worst_code = 511
     - ota_phase_margin met: 68.4191 deg (at least 55) at ff_wcs_hot; vtoi_phase_margin met: 102.718 deg (at least 55) at ff_wcs_hot; refbuf_phase_margin met: 78.485 deg (at least 55) at ff_wcs_hot
     - ``signoff sim bench/crossings.toml stability --corner ff_wcs_hot -j 1 --out build/crossings/stability-ff_wcs_hot --samples 0``
   * - ff_wcs_hot
     - dac
     - dnl_worst_step = 0.071681
     - dac_nominal measured: 0.0716809 step (no limit) at ff_wcs_hot
     - ``signoff sim bench/crossings.toml dac --corner ff_wcs_hot -j 1 --out build/crossings/dac-ff_wcs_hot --samples 0``
   * - ff_wcs_hot
     - offset
     - trip_mv_0p6 = 1.3715, trip_mv_1p4 = 1.25, trip_mv_2p2 = 1.219, delay_ns_0p6 = 83.803, delay_ns_1p4 = 67.405, delay_ns_2p2 = 65.078
     - offset_nominal measured: 1.25 mV (no limit) at ff_wcs_hot
     - ``signoff sim bench/crossings.toml offset --corner ff_wcs_hot -j 1 --out build/crossings/offset-ff_wcs_hot --samples 0``
   * - ff_wcs_hot
     - ramp
     - code = 462, deviation_mv = 0.19858
     - ramp_linearity met: 0.198583 mV (at most 1.56) at ff_wcs_hot
     - ``signoff sim bench/crossings.toml ramp --corner ff_wcs_hot -j 1 --out build/crossings/ramp-ff_wcs_hot --samples 0``
   * - ff_wcs_hot
     - top
     - code_error_lsb = 0, columns_converted = 3, range_columns_read = 3, calibration_code = 461, c_cal_half = 2048, c_cal_half_below = 2050, fullscale_error_lsb = -0.74207, attempts = 1, spurious_counts = 0
     - code_error met: 0 LSB (at least -2, at most 2) at ff_wcs_hot; function_typical met: 3 (at least 3) at ff_wcs_hot; function_corners met: 3 (at least 3) at ff_wcs_hot; top_attempts met: 1 (at most 1) at ff_wcs_hot; top_spurious met: 0 (at most 0) at ff_wcs_hot; range_function met: 3 (at least 3) at ff_wcs_hot
     - ``signoff sim bench/crossings.toml top --corner ff_wcs_hot -j 1 --out build/crossings/top-ff_wcs_hot --samples 0``
   * - code_high
     - top
     - code_error_lsb = 1, columns_converted = 3, range_columns_read = 3, calibration_code = 462, c_cal_half = 2048, c_cal_half_below = 2050, fullscale_error_lsb = -0.146, attempts = 1, spurious_counts = 0
     - code_error met: 1 LSB (at least -2, at most 2) at code_high; function_typical met: 3 (at least 3) at code_high; function_corners met: 3 (at least 3) at code_high; top_attempts met: 1 (at most 1) at code_high; top_spurious met: 0 (at most 0) at code_high; range_function met: 3 (at least 3) at code_high
     - ``signoff sim bench/crossings.toml top --corner code_high -j 1 --out build/crossings/top-code_high --samples 0``
   * - code_high
     - model
     - fullscale_error_lsb = -1.4062, ramp_end_error_pct = 0.012851, lock_code = 461, conversions_to_lock = 10, conversions_to_lock_from_0 = 8, conversions_to_lock_from_511 = 9, code_changes_after_lock = 0
     - fullscale_model met: -1.40625 LSB (at least -2, at most 2) at code_high; model_agreement met: 0.0128512 % (at least -0.2, at most 0.2) at code_high; model_dnl measured: -0.0312796 LSB (no limit) at code_high; model_inl measured: -0.121235 LSB (no limit) at code_high; model_lock_from_0 measured: 8 (no limit) at code_high; model_lock_from_511 measured: 9 (no limit) at code_high; model_code_error measured: 1 LSB (no limit) at code_high
     - ``signoff sim bench/crossings.toml model --corner code_high -j 1 --out build/crossings/model-code_high --samples 0``
   * - code_low
     - top
     - code_error_lsb = 1, columns_converted = 3, range_columns_read = 3, calibration_code = 39, c_cal_half = 2047, c_cal_half_below = 2050, fullscale_error_lsb = 0.24769, attempts = 1, spurious_counts = 0
     - code_error met: 1 LSB (at least -2, at most 2) at code_low; function_typical met: 3 (at least 3) at code_low; function_corners met: 3 (at least 3) at code_low; top_attempts met: 1 (at most 1) at code_low; top_spurious met: 0 (at most 0) at code_low; range_function met: 3 (at least 3) at code_low
     - ``signoff sim bench/crossings.toml top --corner code_low -j 1 --out build/crossings/top-code_low --samples 0``
   * - code_low
     - model
     - fullscale_error_lsb = -1.4375, ramp_end_error_pct = 0.017542, lock_code = 39, conversions_to_lock = 10, conversions_to_lock_from_0 = 9, conversions_to_lock_from_511 = 10, code_changes_after_lock = 0
     - fullscale_model met: -1.4375 LSB (at least -2, at most 2) at code_low; model_agreement met: 0.0175418 % (at least -0.2, at most 0.2) at code_low; model_dnl measured: -0.0316053 LSB (no limit) at code_low; model_inl measured: 0.230957 LSB (no limit) at code_low; model_lock_from_0 measured: 9 (no limit) at code_low; model_lock_from_511 measured: 10 (no limit) at code_low; model_code_error measured: 1 LSB (no limit) at code_low
     - ``signoff sim bench/crossings.toml model --corner code_low -j 1 --out build/crossings/model-code_low --samples 0``
   * - tt
     - model
     - fullscale_error_lsb = -1.4375, ramp_end_error_pct = 0.015185, lock_code = 236, conversions_to_lock = 10, conversions_to_lock_from_0 = 11, conversions_to_lock_from_511 = 9, code_changes_after_lock = 0
     - fullscale_model met: -1.4375 LSB (at least -2, at most 2) at tt; model_agreement met: 0.0151852 % (at least -0.2, at most 0.2) at tt; model_dnl measured: 0.0321337 LSB (no limit) at tt; model_inl measured: 0.16838 LSB (no limit) at tt; model_lock_from_0 measured: 11 (no limit) at tt; model_lock_from_511 measured: 9 (no limit) at tt; model_code_error measured: 1 LSB (no limit) at tt
     - ``signoff sim bench/crossings.toml model --corner tt -j 1 --out build/crossings/model-tt --samples 0``
   * - fast
     - model
     - fullscale_error_lsb = -1.4375, ramp_end_error_pct = 0.0064343, lock_code = 56, conversions_to_lock = 9, conversions_to_lock_from_0 = 10, conversions_to_lock_from_511 = 9, code_changes_after_lock = 0
     - fullscale_model met: -1.4375 LSB (at least -2, at most 2) at fast; model_agreement met: 0.00643429 % (at least -0.2, at most 0.2) at fast; model_dnl measured: -0.0316645 LSB (no limit) at fast; model_inl measured: 0.343175 LSB (no limit) at fast; model_lock_from_0 measured: 10 (no limit) at fast; model_lock_from_511 measured: 9 (no limit) at fast; model_code_error measured: 1 LSB (no limit) at fast
     - ``signoff sim bench/crossings.toml model --corner fast -j 1 --out build/crossings/model-fast --samples 0``

2 Reset margin under mismatch
-----------------------------

The integrator resets below VREFL so that the start comparator stays untripped while it is armed. The margin is the reset level less the start comparator's trip level at 0.6 V, in units of the combined sigma of the two, from 30 mismatch samples of each at each sign-off corner. The reset level comes from the reset bench and the trip level from the offset bench's slow ramp.

.. list-table::
   :header-rows: 1
   :widths: 8 16 16 12 10 38

   * - Corner
     - Reset level, mean (sigma), mV
     - Trip at 0.6 V, mean (sigma), mV
     - Difference, mV
     - Margin, sigma
     - Commands
   * - tt
     - -42.47 (1.05)
     - 0.92 (2.28)
     - -43.39
     - 17.2
     - ``signoff sim bench/crossings.toml reset --corner tt -j 3 --out build/crossings/reset-tt`` and ``signoff sim bench/crossings.toml offset --corner tt -j 3 --out build/crossings/trip-tt``
   * - slow
     - -45.69 (1.19)
     - 0.67 (2.08)
     - -46.36
     - 19.3
     - ``signoff sim bench/crossings.toml reset --corner slow -j 3 --out build/crossings/reset-slow`` and ``signoff sim bench/crossings.toml offset --corner slow -j 3 --out build/crossings/trip-slow``
   * - fast
     - -39.27 (0.94)
     - 1.02 (2.54)
     - -40.29
     - 14.8
     - ``signoff sim bench/crossings.toml reset --corner fast -j 3 --out build/crossings/reset-fast`` and ``signoff sim bench/crossings.toml offset --corner fast -j 3 --out build/crossings/trip-fast``

3 Calibration code under mismatch
---------------------------------

The ramp bench's trim search finds the code that the calibration loop would hold. It ran over 10 mismatch samples at the two crossings that put the code nearest the ends of the DAC range, 0 and 511.

.. list-table::
   :header-rows: 1
   :widths: 12 40 14 34

   * - Crossing
     - Codes of the samples
     - Smallest margin to 0 or 511, codes
     - Command
   * - code_high
     - 467 460 455 455 456 462 472 463 464 464
     - 39
     - ``signoff sim bench/crossings.toml ramp --corner code_high -j 3 --out build/crossings/code-code_high``
   * - code_low
     - 44 37 33 33 33 39 46 39 41 39
     - 33
     - ``signoff sim bench/crossings.toml ramp --corner code_low -j 3 --out build/crossings/code-code_low``

4 Whole circuit under mismatch
------------------------------

The whole circuit ran at tt in 10 fixed-seed mismatch samples, each at the lock code of its own circuit, found as in sign-off. Column offsets are uncorrected, as the specification allows, and its code error row holds for nominal devices only. The full-scale error is that of the calibration: the input at which a column with the calibration comparator's own trip and delay would turn from 1022 to 1023, read from the last ramp, so a column's own offset adds to it.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 9 8 29 10 10

   * - Sample
     - Code error, LSB
     - Full-scale error, LSB
     - Lock code
     - c_start
     - Range columns (below VREFL, VREFL + 1022.5 LSB, above VREFH)
     - Attempts
     - Spurious records
   * - tt_sample_1
     - +1
     - -0.91
     - 237
     - 34
     - 0 1021 1023
     - 1
     - 0
   * - tt_sample_2
     - +5
     - +0.02
     - 242
     - 31
     - 0 1019 1023
     - 1
     - 0
   * - tt_sample_3
     - -3
     - -0.39
     - 235
     - 34
     - 0 1021 1023
     - 1
     - 0
   * - tt_sample_4
     - +4
     - -0.62
     - 239
     - 33
     - 0 1023 1023
     - 1
     - 0
   * - tt_sample_5
     - -3
     - -0.68
     - 236
     - 33
     - 0 1023 1023
     - 2
     - 0
   * - tt_sample_6
     - +1
     - -0.49
     - 247
     - 32
     - 0 1022 1023
     - 1
     - 0
   * - tt_sample_7
     - -2
     - -0.11
     - 240
     - 33
     - 0 1019 1023
     - 2
     - 0
   * - tt_sample_8
     - -3
     - -0.68
     - 240
     - 33
     - 0 1021 1023
     - 2
     - 0
   * - tt_sample_9
     - -3
     - -1.28
     - 234
     - 31
     - 0 1021 1022
     - 1
     - 0
   * - tt_sample_10
     - +2
     - -1.30
     - 246
     - 32
     - 0 1022 1023
     - 1
     - 0

Attempts is the largest number of ngspice attempts of any of the sample's runs. A second attempt repeats a run that stopped with a timestep too small with a shorter step limit. The sign-off rows hold the whole circuit to one attempt at tt, slow and fast with nominal devices only.

Command: ``signoff sim bench/crossings.toml top --corner tt -j 3 --out build/crossings/top-mismatch``.

5 Model under mismatch
----------------------

The model ran the loop from power-up at ten clock phases with the parameters of its own bench at the corner, once for each mismatch sample of the DAC bench, with that sample's 512-code table in place of the nominal one, and once for each mismatch sample of the offset bench at tt, with the start comparator at that sample's 0.6 V trip, the calibration comparator at its 2.2 V trip and the three measured columns at its 1.4 V trip. The full-scale columns stay nominal, so the calibration comparator's own offset counts in the model's full-scale error, where section 4 takes a column matched to it. Each figure is the worst over conversions 12 to 32 and the phases, and a code change after conversion 12 means that no code held the count in the window.

.. list-table::
   :header-rows: 1
   :widths: 20 16 12 14 12 14

   * - Samples
     - Full-scale error, LSB
     - Samples beyond 2 LSB
     - Code error, LSB
     - Latest lock, conversion
     - Samples whose code changes after lock
   * - DAC samples, tt (30)
     - -1.47 to -0.78
     - 0
     - +1 to +2
     - 10
     - 0
   * - DAC samples, fast (30)
     - -1.47 to -0.59
     - 0
     - +1 to +1
     - 10
     - 0
   * - offset samples, tt (30)
     - -5.03 to +4.62
     - 17
     - -4 to +4
     - never
     - 0
