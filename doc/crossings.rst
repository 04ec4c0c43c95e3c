.. ------------------------------------------------------------------
.. crossings.rst  benches at the crossings and mismatch margins
.. ------------------------------------------------------------------
.. Written by bench/crossings.py (make crossings). Do not edit by hand.

ashslope crossings and mismatch margins
=======================================

1 Crossings
-----------

The shortest bench of each block was run once at each crossing of the specification's ranges below, outside sign-off, on the netlists that sign-off simulates (the drawn ramp core extracted). The whole circuit ran at the two crossings that put the calibration code nearest the ends of its range.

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
     - ota_pm_deg = 73.178, vtoi_pm_deg = 106.71, refbuf_pm_deg = 75.455, refbuf_worst_code = 255
     - ota_phase_margin met: 73.1779 deg (at least 55) at slow_cold; vtoi_phase_margin met: 106.71 deg (at least 55) at slow_cold; refbuf_phase_margin met: 75.4548 deg (at least 55) at slow_cold
     - ``signoff sim bench/crossings.toml stability --corner slow_cold -j 1 --out build/crossings/stability-slow_cold --samples 0``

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
