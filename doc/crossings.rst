.. ------------------------------------------------------------------
.. crossings.rst  benches at the crossings and mismatch margins
.. ------------------------------------------------------------------
.. Written by bench/crossings.py (make crossings). Do not edit by hand.

ashslope crossings and mismatch margins
=======================================

1 Crossings
-----------

The shortest bench of each block was run once at each crossing of the specification's ranges below, outside sign-off, on the netlists that sign-off simulates (the drawn ramp core extracted). The whole circuit is run at the two crossings that put the calibration code nearest the ends of its range.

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
     - ota_pm_deg = 64.861, vtoi_pm_deg = 104.32, refbuf_pm_deg = 75.42, refbuf_worst_code = 255
     - ota_phase_margin met: 64.8608 deg (at least 55) at slow_cold; vtoi_phase_margin met: 104.318 deg (at least 55) at slow_cold; refbuf_phase_margin met: 75.4204 deg (at least 55) at slow_cold
     - ``signoff sim bench/crossings.toml stability --corner slow_cold -j 1 --out build/crossings/stability-slow_cold --samples 0``
   * - slow_cold
     - dac
     - dnl_worst_step = 0.050919
     - dac_nominal measured: 0.0509194 step (no limit) at slow_cold
     - ``signoff sim bench/crossings.toml dac --corner slow_cold -j 1 --out build/crossings/dac-slow_cold --samples 0``
   * - slow_cold
     - offset
     - trip_mv_0p6 = 1.1229, trip_mv_1p4 = 1.122, trip_mv_2p2 = 1.178, delay_ns_0p6 = 75.219, delay_ns_1p4 = 75.186, delay_ns_2p2 = 65.3
     - offset_nominal measured: 1.122 mV (no limit) at slow_cold
     - ``signoff sim bench/crossings.toml offset --corner slow_cold -j 1 --out build/crossings/offset-slow_cold --samples 0``
   * - slow_cold
     - ramp
     - code = 228, deviation_mv = 0.26854
     - ramp_linearity met: 0.268538 mV (at most 1.56) at slow_cold
     - ``signoff sim bench/crossings.toml ramp --corner slow_cold -j 1 --out build/crossings/ramp-slow_cold --samples 0``
   * - fast_hot_low
     - stability
     - ota_pm_deg = 67.888, vtoi_pm_deg = 97.707, refbuf_pm_deg = 71.691, refbuf_worst_code = 255
     - ota_phase_margin met: 67.8875 deg (at least 55) at fast_hot_low; vtoi_phase_margin met: 97.7074 deg (at least 55) at fast_hot_low; refbuf_phase_margin met: 71.691 deg (at least 55) at fast_hot_low
     - ``signoff sim bench/crossings.toml stability --corner fast_hot_low -j 1 --out build/crossings/stability-fast_hot_low --samples 0``
   * - fast_hot_low
     - dac
     - dnl_worst_step = 0.08
     - dac_nominal measured: 0.08 step (no limit) at fast_hot_low
     - ``signoff sim bench/crossings.toml dac --corner fast_hot_low -j 1 --out build/crossings/dac-fast_hot_low --samples 0``
   * - fast_hot_low
     - offset
     - trip_mv_0p6 = 1.4896, trip_mv_1p4 = 1.412, trip_mv_2p2 = 1.38, delay_ns_0p6 = 90.825, delay_ns_1p4 = 77.96, delay_ns_2p2 = 75.571
     - offset_nominal measured: 1.412 mV (no limit) at fast_hot_low
     - ``signoff sim bench/crossings.toml offset --corner fast_hot_low -j 1 --out build/crossings/offset-fast_hot_low --samples 0``
   * - fast_hot_low
     - ramp
     - code = 249, deviation_mv = 0.17018
     - ramp_linearity met: 0.170177 mV (at most 1.56) at fast_hot_low
     - ``signoff sim bench/crossings.toml ramp --corner fast_hot_low -j 1 --out build/crossings/ramp-fast_hot_low --samples 0``
   * - ss_bcs_cold
     - stability
     - ota_pm_deg = 62.628, vtoi_pm_deg = 98.253, refbuf_pm_deg = 66.987, refbuf_worst_code = 127
     - ota_phase_margin met: 62.6279 deg (at least 55) at ss_bcs_cold; vtoi_phase_margin met: 98.2526 deg (at least 55) at ss_bcs_cold; refbuf_phase_margin met: 66.9866 deg (at least 55) at ss_bcs_cold
     - ``signoff sim bench/crossings.toml stability --corner ss_bcs_cold -j 1 --out build/crossings/stability-ss_bcs_cold --samples 0``
   * - ss_bcs_cold
     - dac
     - dnl_worst_step = 0.05794
     - dac_nominal measured: 0.0579398 step (no limit) at ss_bcs_cold
     - ``signoff sim bench/crossings.toml dac --corner ss_bcs_cold -j 1 --out build/crossings/dac-ss_bcs_cold --samples 0``
   * - ss_bcs_cold
     - offset
     - trip_mv_0p6 = 1.2631, trip_mv_1p4 = 1.262, trip_mv_2p2 = 1.185, delay_ns_0p6 = 79.674, delay_ns_1p4 = 79.621, delay_ns_2p2 = 66.408
     - offset_nominal measured: 1.262 mV (no limit) at ss_bcs_cold
     - ``signoff sim bench/crossings.toml offset --corner ss_bcs_cold -j 1 --out build/crossings/offset-ss_bcs_cold --samples 0``
   * - ss_bcs_cold
     - ramp
     - code = 39, deviation_mv = 0.14304
     - ramp_linearity met: 0.143037 mV (at most 1.56) at ss_bcs_cold
     - ``signoff sim bench/crossings.toml ramp --corner ss_bcs_cold -j 1 --out build/crossings/ramp-ss_bcs_cold --samples 0``
   * - ss_bcs_hot
     - stability
     - ota_pm_deg = 64.457, vtoi_pm_deg = 92.04, refbuf_pm_deg = 63.909, refbuf_worst_code = 255
     - ota_phase_margin met: 64.4567 deg (at least 55) at ss_bcs_hot; vtoi_phase_margin met: 92.0398 deg (at least 55) at ss_bcs_hot; refbuf_phase_margin met: 63.909 deg (at least 55) at ss_bcs_hot
     - ``signoff sim bench/crossings.toml stability --corner ss_bcs_hot -j 1 --out build/crossings/stability-ss_bcs_hot --samples 0``
   * - ss_bcs_hot
     - dac
     - dnl_worst_step = 0.091404
     - dac_nominal measured: 0.0914044 step (no limit) at ss_bcs_hot
     - ``signoff sim bench/crossings.toml dac --corner ss_bcs_hot -j 1 --out build/crossings/dac-ss_bcs_hot --samples 0``
   * - ss_bcs_hot
     - offset
     - trip_mv_0p6 = 1.6273, trip_mv_1p4 = 1.603, trip_mv_2p2 = 1.483, delay_ns_0p6 = 100.03, delay_ns_1p4 = 93.01, delay_ns_2p2 = 82.02
     - offset_nominal measured: 1.603 mV (no limit) at ss_bcs_hot
     - ``signoff sim bench/crossings.toml offset --corner ss_bcs_hot -j 1 --out build/crossings/offset-ss_bcs_hot --samples 0``
   * - ss_bcs_hot
     - ramp
     - code = 56, deviation_mv = 0.14824
     - ramp_linearity met: 0.148238 mV (at most 1.56) at ss_bcs_hot
     - ``signoff sim bench/crossings.toml ramp --corner ss_bcs_hot -j 1 --out build/crossings/ramp-ss_bcs_hot --samples 0``
   * - ff_wcs_cold
     - stability
     - ota_pm_deg = 69.67, vtoi_pm_deg = 111.1, refbuf_pm_deg = 82.753, refbuf_worst_code = 511
     - ota_phase_margin met: 69.6701 deg (at least 55) at ff_wcs_cold; vtoi_phase_margin met: 111.102 deg (at least 55) at ff_wcs_cold; refbuf_phase_margin met: 82.7528 deg (at least 55) at ff_wcs_cold
     - ``signoff sim bench/crossings.toml stability --corner ff_wcs_cold -j 1 --out build/crossings/stability-ff_wcs_cold --samples 0``
   * - ff_wcs_cold
     - dac
     - dnl_worst_step = 0.059735
     - dac_nominal measured: 0.0597352 step (no limit) at ff_wcs_cold
     - ``signoff sim bench/crossings.toml dac --corner ff_wcs_cold -j 1 --out build/crossings/dac-ff_wcs_cold --samples 0``
   * - ff_wcs_cold
     - offset
     - trip_mv_0p6 = 1.2503, trip_mv_1p4 = 1.178, trip_mv_2p2 = 1.114, delay_ns_0p6 = 75.709, delay_ns_1p4 = 68.464, delay_ns_2p2 = 62.046
     - offset_nominal measured: 1.178 mV (no limit) at ff_wcs_cold
     - ``signoff sim bench/crossings.toml offset --corner ff_wcs_cold -j 1 --out build/crossings/offset-ff_wcs_cold --samples 0``
   * - ff_wcs_cold
     - ramp
     - code = 436, deviation_mv = 0.25042
     - ramp_linearity met: 0.250424 mV (at most 1.56) at ff_wcs_cold
     - ``signoff sim bench/crossings.toml ramp --corner ff_wcs_cold -j 1 --out build/crossings/ramp-ff_wcs_cold --samples 0``
   * - ff_wcs_hot
     - stability
     - ota_pm_deg = 68.549, vtoi_pm_deg = 102.72, refbuf_pm_deg = 78.486, refbuf_worst_code = 511
     - ota_phase_margin met: 68.5486 deg (at least 55) at ff_wcs_hot; vtoi_phase_margin met: 102.718 deg (at least 55) at ff_wcs_hot; refbuf_phase_margin met: 78.4856 deg (at least 55) at ff_wcs_hot
     - ``signoff sim bench/crossings.toml stability --corner ff_wcs_hot -j 1 --out build/crossings/stability-ff_wcs_hot --samples 0``
   * - ff_wcs_hot
     - dac
     - dnl_worst_step = 0.071679
     - dac_nominal measured: 0.0716788 step (no limit) at ff_wcs_hot
     - ``signoff sim bench/crossings.toml dac --corner ff_wcs_hot -j 1 --out build/crossings/dac-ff_wcs_hot --samples 0``
   * - ff_wcs_hot
     - offset
     - trip_mv_0p6 = 1.5933, trip_mv_1p4 = 1.408, trip_mv_2p2 = 1.376, delay_ns_0p6 = 95.523, delay_ns_1p4 = 78.423, delay_ns_2p2 = 76.133
     - offset_nominal measured: 1.408 mV (no limit) at ff_wcs_hot
     - ``signoff sim bench/crossings.toml offset --corner ff_wcs_hot -j 1 --out build/crossings/offset-ff_wcs_hot --samples 0``
   * - ff_wcs_hot
     - ramp
     - code = 461, deviation_mv = 0.19164
     - ramp_linearity met: 0.191642 mV (at most 1.56) at ff_wcs_hot
     - ``signoff sim bench/crossings.toml ramp --corner ff_wcs_hot -j 1 --out build/crossings/ramp-ff_wcs_hot --samples 0``

These runs have no results yet: top-code_high, top-code_low, code-code_low.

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
     - 1.74 (2.19)
     - -44.21
     - 18.2
     - ``signoff sim bench/crossings.toml reset --corner tt -j 3 --out build/crossings/reset-tt`` and ``signoff sim bench/crossings.toml offset --corner tt -j 3 --out build/crossings/trip-tt``
   * - slow
     - -45.69 (1.19)
     - 1.41 (2.07)
     - -47.11
     - 19.7
     - ``signoff sim bench/crossings.toml reset --corner slow -j 3 --out build/crossings/reset-slow`` and ``signoff sim bench/crossings.toml offset --corner slow -j 3 --out build/crossings/trip-slow``
   * - fast
     - -39.27 (0.94)
     - 1.97 (2.33)
     - -41.24
     - 16.4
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
     - 466 460 456 456 455 461 467 459 466 467
     - 44
     - ``signoff sim bench/crossings.toml ramp --corner code_high -j 3 --out build/crossings/code-code_high``
