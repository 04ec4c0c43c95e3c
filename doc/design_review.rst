.. ------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ------------------------------------------------------------------

ashslope design review
======================

1 Findings against the plan
---------------------------

The plan was read against the specification by reviewers who had no part in it, each working concrete cases through
it. Every finding below was shown with a failing case, and the plan was changed before design work began. No
requirement was eased. The table gives the finding, its severity, the fix and the test or run that would fail if it
came back.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The search cleared a bit whenever the calibration comparator did not trip. At the slow corner code 256 ends the
       ramp near 1.94 V, every bit clears and tracking then needs about 450 conversions.
     - serious
     - An untripped calibration comparator counts as too shallow in the search and in tracking. The calibration count
       is never limited.
     - Logic cases ``never_trips`` and ``slow`` in ``tests/test_ctrl.py``. The top bench at the slow corner is still
       to be run (listed in ``signoff/pending``).
   * - DR2
     - A single-stage OTA holds VSUM about 4.4 mV below VREFL while it sources the ramp current, so the 10% column
       read 2.5 LSB high at every corner.
     - serious
     - A start comparator against VREFL defines the code origin, so offsets shared by the ramp and the comparators
       cancel.
     - The top bench prints ``c_start`` and ``reset_level_mv`` with the code error.
   * - DR3
     - The comparators' common delay was not budgeted. A 60 ns delay moved the 10% code by three counts.
     - serious
     - The start comparator cancels the common delay. Only its variation with crossing level stays in the budget.
     - The offset bench prints trip level and delay at 0.6, 1.4 and 2.2 V. Top code error.
   * - DR4
     - The columns had no bias line from the IP.
     - serious
     - The bias block drives VBIAS, and its current is in the power budget.
     - The top bench takes every column's VBIAS from the IP. Power bench.
   * - DR5
     - The two-flop latency was not allowed for. An input below VREFL read 1022, and a late calibration crossing
       arrived after the decision.
     - serious
     - Codes are raw counts less ``c_start``, limited to 0 and 1023. Captures close before the reset, and the search
       decides after it.
     - Logic case ``out_of_range`` (input below VREFL, above VREFH, crossing in the last counts).
   * - DR6
     - The DAC range paired each passive corner with the temperature that helps it, and an unsaturated tracker wrapped
       from 511 to 0.
     - serious
     - Centre the design at code 240 +/- 10 and saturate the search at 0 and 511.
     - Logic cases ``saturate_high`` and ``saturate_low``. The top bench prints the calibration code. The crossings
       with both passives at one end are still to be run.
   * - DR7
     - 5% ripple on the ramp current left too little of the supply budget for the OTA.
     - minor
     - Allow 2% of IR, keep the capacitance from RAMP to VDD below 0.9 pF.
     - Supply bench.
   * - DR8
     - The 50% input sat on a code edge.
     - minor
     - Inputs at VREFL + (k + 0.5) LSB for k = 102, 512 and 921.
     - Top bench inputs.
   * - DR9
     - The kit's process specification (HV-NMOS and HV-PMOS sections) rates VGS at 3.3 V at 27 C for L of at least
       0.6 um (NMOS) and 0.5 um (PMOS), and allows no more for longer devices. At VDD = 3.63 V every switch whose
       gate swings to VDD exceeds that rating by 10%.
     - minor
     - No fix in the circuit, because the analog supply range is the specification's. Devices whose gate swings to
       VDD, and the level shifters' pull-downs that see the full VDD from drain to source, use L of at least 0.6 um
       (NMOS) or 0.5 um (PMOS), the lengths for which the rating is given. The datasheet states the 10% excess at
       the top of the supply range.
     - Reading the netlists. The datasheet.

2 Findings of the second review
-------------------------------

A second reading of the plan and the specification found two more cases. Nothing was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An OTA offset of +5 mV or a start-comparator offset of -4 mV leaves RAMP above VREFL in reset. The start
       comparator then trips when it is armed, every column reads 0 and the search runs to code 0.
     - serious
     - The OTA carries a deliberate input shift (an rppd resistor in the source of its inverting-side input device,
       fed by half of a tail current derived from IREF), so the integrator resets about 40 mV below VREFL, beyond
       the combined 4-sigma offsets. Captures open at count 0, and the conversion grows to 1152 counts so that the
       captures close at count 1103.
     - The top bench prints ``reset_level_mv``, which came out at -41.9, -45.6 and -38.3 mV at tt, slow and fast.
       Top with offset extremes is still to be run (listed in ``signoff/pending``).
   * - R2
     - With both passives +10% at 85 C, a tt code of 250 leaves 33 codes (2.6% of IR) for mismatch, while a 2 mV
       threshold mismatch in the NMOS mirror and the offsets of refbuf and vtoi can take 4.5%.
     - serious
     - The random error of IR is budgeted at 2.5% (3 sigma) in all: amplifier offsets below about 2 mV sigma and
       mirror ratios below about 0.4% sigma, with large devices in strong inversion.
     - The ramp bench's trim search at the slow corner moved to 85 C needs code 459, and at the fast corner moved
       to -40 C code 37, so 52 and 37 codes (about 5.1 and 3.6% of IR) are left for mismatch with nominal
       devices. A mismatch run of the required code at these extremes is still to be run (listed in
       ``signoff/pending``).
