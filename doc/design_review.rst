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
     - Logic cases ``never_trips`` and ``slow`` in ``tests/test_ctrl.py``. The top bench at the slow corner in
       sign-off.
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
     - Logic cases ``saturate_high`` and ``saturate_low``. The top bench prints the calibration code, also at the
       two crossings that put the code nearest the ends of its range (``doc/crossings.rst``).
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
     - The top bench prints ``reset_level_mv``. Over 30 mismatch samples the reset level lies 43.4, 46.4 and
       40.3 mV below the start comparator's trip at 0.6 V at tt, slow and fast, which is 17.2, 19.3 and 14.8 sigma
       of the two combined (``make crossings``, ``doc/crossings.rst`` section 2).
   * - R2
     - With both passives +10% at 85 C, a tt code of 250 leaves 33 codes (2.6% of IR) for mismatch, while a 2 mV
       threshold mismatch in the NMOS mirror and the offsets of refbuf and vtoi can take 4.5%.
     - serious
     - The random error of IR is budgeted at 2.5% (3 sigma) in all: amplifier offsets below about 2 mV sigma and
       mirror ratios below about 0.4% sigma, with large devices in strong inversion.
     - The ramp bench's trim search under ``make crossings`` gave codes 455 to 472 in 10 mismatch samples at ss,
       2.97 V, 85 C with wcs passives (39 codes left) and 33 to 46 in 10 samples at ff, 3.63 V, -40 C with bcs
       passives (33 codes left), ``doc/crossings.rst`` section 3.

3 Findings from simulating the landed design
--------------------------------------------

The landed design was simulated beyond its sign-off runs, at the DAC codes the loop can visit, with other column
inputs and at the crossings, and its benches were read against what they claim. The table gives each failing case
and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The stability bench held the DAC at code 240. At the fast corner the reference buffer had 49.6 deg at code
       255 and 49.7 deg at code 511, because every bit switched to VR loads it with its switch and leg and takes
       ladder current from the output stage.
     - serious
     - The nulling resistor of the Miller amplifier went from 60 to 120 um (about 31 kOhm), which holds the zero
       near the output pole as the ladder starves the output device. Both miller instances, the buffer and the
       V-to-I amplifier, carry it, and the drawn core was redrawn with it.
     - The stability bench measures every loop at codes 0, 127, 240, 255, 256 and 511 and prints the worst with its
       code. With the extracted core the buffer has 73.7, 82.5 and 64.2 deg at tt, slow and fast (code 255), the
       V-to-I loop 100.7, 110.2 and 92.6 deg. The crossings in ``doc/crossings.rst``.
   * - V2
     - Whole-circuit runs with other column inputs stopped with a timestep too small near a trip, a power-down or
       the arming, one in every attempt, and one calibration comparator latched at the start comparator's trip
       (c_cal = 0).
     - serious
     - Logic outputs reach their buffers with 4 ns edges instead of 1 ns, because a small deck of the DAC and a
       counter stopped at every level-shifter flip with 1 ns edges and a 10 ns step limit. Every node of a disabled
       comparator has a level (30 nA sinks from VBIAS on the pair, latch, fold and reference nodes, a slow clamp
       on the PMOS tails, the latch held in its untripped state), and its output latch is two ratioed inverters
       with no series node. The output stage stays clear for 170 to 300 ns after arming, so that the latch
       reports only once both input paths are awake. Without that blanking the held comparator tripped at arming
       in 1 of 30 mismatch samples. The whole-circuit bench holds the DAC code at the searched code and carries
       the three range inputs as columns 3 to 5 of the same run. The range column at VREFL + 1022.5 LSB read
       1021 at fast, because a window of whole counts let the full scale lie at 1022 to 1025 counts; the loop now
       times the start and calibration trips to half a count and holds 2048 to 2050 half counts, where the
       architecture had 1023 to 1024 counts (``doc/design_notes.rst``).
     - Rows of the project: the largest number of attempts of any whole-circuit run (at most 1), conversion
       records that no working circuit produces (none), and the range columns read 0, 1022 or 1023, and 1023,
       at every corner. The whole circuit at the crossings in ``doc/crossings.rst``. The retry stays as a logged
       fallback. Before the trip delays went from 1 ps to 1 ns, the calibration from power-up at fast
       (``bench/top.py --calibrate``) stopped once in its seventh conversion, and later ``make top`` at tt in
       conversions 9 and 2. With the loop timed to half a count ``make top`` at tt completed at its first attempt.
       The cause of the earlier stops was not found (``doc/design_notes.rst``). The whole-circuit deck integrates
       with Gear, since the trapezoidal rule stopped at the first release at the code_low crossing.
   * - V3
     - The offset bench's operating point failed at the slow corner, so the comparator had no slow figure.
     - minor
     - ``rshunt=1e12``, as in the whole-generator decks.
     - The offset bench at every corner in sign-off.
   * - V4
     - The offset bench's budget figure added the trip level to delay times slope, although the delay is counted
       from the crossing of INN and already holds it.
     - minor
     - The equivalent trip at the real slope is delay times slope. Its spread over 0.6 to 2.2 V is 1.31, 0.82 and
       1.59 mV at tt, slow and fast, against the 0.78 mV budget. Its bow at 1.4 V against the line through the
       0.6 and 2.2 V trips, the part that calibration leaves, is 0.07, 0.41 and -0.59 mV.
     - The offset bench prints ``trip_spread_mv`` and ``trip_bow_mv``. The budget stays listed in
       ``signoff/pending`` (budget_delay).
   * - V5
     - The ramp's linearity window was placed by count from the release, so after the 40 mV reset shift it fitted
       0.718 to 1.997 V at tt and missed the top of 10 to 90% of full scale (0.760 to 2.040 V).
     - minor
     - The window starts at the ramp's crossing of VREFL plus 102 counts.
     - ``tests/test_measure.py`` has a ramp that starts below VREFL and bends inside the corrected window only.
   * - V6
     - The calibrated full scale, set by the calibration comparator's trip at VREFH less the start comparator's at
       VREFL, spread 5.19 mV sigma (3.3 LSB) over 30 mismatch samples, and the 0.6 V side spread 4.12 mV against
       2.65 mV at 2.2 V.
     - serious
     - The PMOS input pair and current switch went from 8u/0.5u to 16u/1u, and the column load followed. The
       0.6 V side now spreads 2.21 mV and the full scale 3.66 mV sigma (2.34 LSB). Power is unchanged, the line's
       capacitance to VDD fell from 689 to 502 fF, and the gate area of the three devices grew from 12 to 48 um2
       a comparator. Section 3 of ``doc/design_notes.rst`` has the table.
     - Stretch row ``fullscale_trip`` of the project (sigma of 30 samples). The spread is still above the 2 LSB
       full-scale limit and stays listed in ``signoff/pending`` (fullscale_mismatch).
   * - V7
     - DR9 claimed that longer devices may take more than 3.3 V of VGS, which the kit's process specification does
       not allow, and the level shifters' pull-downs (L = 0.45 um) saw the full VDD from drain to source.
     - minor
     - DR9 corrected. The pull-downs are 2.7u/0.6u, which keeps their W/L. The datasheet states the 10% excess at
       3.63 V.
     - Reading the netlists. The DAC, stability and top benches exercise the level shifters at every corner.
   * - V8
     - Three columns at one input, each powering down after capture, moved the ramp 4.94 mV at fast.
     - serious
     - Enable wiring kept apart from bias and input nets; the tails fade over microseconds.
     - Ramp bench with the logic's enables.

4 Findings of the review of the half-count loop
-----------------------------------------------

The half-count loop and the whole-circuit bench were read again after the drawn core landed, and each finding was
shown with a phase model of the loop's rule or a whole-circuit run with only the stimulus changed. The table gives
each failing case and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The window of 2048 to 2050 half counts sat one half count high. The search ends one code shallow and
       tracking steps up once, so the loop locks at the window's shallow end, where a start trip just before a
       clock edge leaves the full-scale error at -2.0 LSB and the 90% input reads +2.
     - serious
     - The window is 2047 to 2049 half counts, centred on 1024 counts (``rtl/ashslope_ctrl.sv``).
     - Logic cases ``phases_typical``, ``phases_slow`` and ``phases_fast`` in Icarus print the spread over the clock
       phase: -1.47 to +0.09 LSB of full-scale error and 0 or +1 at the 90% input over the conversions whose count
       lies in the window. The model row ``fullscale_model`` takes the worst over ten clock phases. The logic
       bench's phase cases found the cost: in a conversion whose count a step of the phase has carried to 2046,
       the column at VREFL + 1022.5 LSB reads 1021, and the loop steps down at that conversion's decision.
   * - W2
     - The whole-circuit search accepted any code whose count lay in the window, so tt and slow were measured at
       the window's steep end, the most favourable to the 90% column.
     - serious
     - ``bench/top.py`` holds the code on which the loop locks, the smallest whose count is at most the window's
       top, and its last run holds the code below it in the first conversion, which must lie above the top.
     - Top bench at every corner prints ``c_cal_half_below`` and ``straddle``; ``tests/test_top.py`` runs the
       search against tables of counts, one with a step that jumps the window.
   * - W3
     - The held run at tt needed code 237 where ``make top`` locked on 234, which looked like a node settling
       over the first conversions.
     - serious
     - No node settles. Code 234 held on the schematic core gave 2049 half counts in all 13 conversions, and
       code 237 on the extracted core 2048 in every conversion run. The extracted core's 31 fF from RAMP to VSUM
       adds 0.24% to C_INT, 2.4 codes (``doc/design_notes.rst``).
     - The model takes every transistor figure from the extracted core, and ``model_agreement`` compares it
       with the transistors at the lock code.
   * - W4
     - At fast a DAC step of 1.62 counts, a DNL of +0.3 step within the DAC row, is wider than the window of 1.5
       counts, so at some clock phases no code lands in the window and the loop toggles between two codes.
     - minor
     - None needed. The model ran the loop from power-up at ten clock phases with each of the 30 mismatch tables of
       the DAC bench at fast: no sample changed its code after lock, and the worst full-scale error over
       conversions 12 to 32 was -1.47 LSB.
     - ``make crossings``, ``doc/crossings.rst`` section 5.
   * - W5
     - Three mismatch samples of the whole circuit at tt read code errors of +1, +5 and -3 LSB, and the column at
       VREFL + 1022.5 LSB read 1020 and 1021 in two of them. Column offsets are uncorrected, as the specification
       allows, and the start comparator's offset moves every code.
     - reported
     - Reported in the datasheet with the model's figures under mismatch.
     - ``make crossings`` runs the whole circuit at tt in 10 fixed-seed mismatch samples and the model with the
       offset bench's 30 samples, ``doc/crossings.rst`` sections 4 and 5.
   * - M1
     - The model's runs from start codes 0 and 511 needed 119 conversions at tt from 511, and from 0 at slow the
       search never rose above code 255, because it set one bit a step and relied on the reset value of 256.
     - serious
     - The search halves a bracket of codes and ends on the lock code from any start (``doc/design_notes.rst``).
     - Model bench figures ``conversions_to_lock_from_0`` and ``conversions_to_lock_from_511`` at every corner;
       the logic bench's case ``start_code`` and its reference of every search step.

5 Findings of the review of the model and the sign-off runs
-----------------------------------------------------------

The model bench and the sign-off runs were read again before the comparator was drawn. Each case was shown on the
landed design or on a copy of it with one function changed. The table gives each failing case and what now covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - The ramp and supply benches trimmed to the code nearest 1023.5 counts, not by the loop's rule, and held
       238, 437 and 56 at 2046.0, 2046.4 and 2046.1 half counts, below the window's foot, where the loop holds
       237, 435 and 55.
     - moderate
     - ``bench/ramp_trim.sp`` holds the smallest code whose count is at most 2049 half counts. A slope estimate
       gives the code, the code below it is run first and must lie above 2049, and a miss moves both by one.
     - The ramp and supply benches print ``code``, ``half_counts`` and ``half_counts_below``. At tt the ramp
       bench held 237 at 2048.1 half counts with 236 at 2050.1 (``signoff sim signoff/ashslope.toml ramp
       --corner tt``).
   * - X2
     - The model's C_INT was solved from the transistor ramp's slope at code 240, so the V-to-I and mirror gain
       cancelled out of every model figure. A copy whose gain step returned twice the real gain passed both
       model rows at tt and printed C_INT as 25.63 pF.
     - serious
     - C_INT comes from a block run of its own (``bench/model_cint.sp``): two known currents drawn from VSUM in
       turn on the extracted core, C = delta I / delta slope. The bench prints it beside the capacitance between
       VSUM and RAMP in the extracted netlist (12.843 against 12.840 pF at tt). The transistor ramps only check
       the model.
     - Model bench, ``c_int_pf`` and ``c_int_netlist_pf``. Known-answer and garbled-input tests of the gain,
       parameter, delay and C_INT steps in ``tests/test_model_bench.py``. The copy with the gain doubled was
       run once more at tt. Its loop rejected every record and its bench stopped, so every model row counts as
       missed, and before it stopped it logged +7.78 LSB of full-scale error and +100.8% agreement.
   * - X3
     - The model's lock code was taken at clock phase 0 only (236 at tt), while the other phases and the whole
       circuit lock on 237, and the transistors at 236 give 2050.1 half counts, outside the window.
     - minor
     - The bench prints ``lock_code_low`` and ``lock_code_high`` over the ten phases (236 and 237 at tt) and
       compares the model with a transistor ramp at every lock code found, and at codes 0 and 511.
     - Model bench, ``ramp_end_error_pct`` (the worst over the lock codes), ``ramp_end_error_code0_pct`` and
       ``ramp_end_error_code511_pct``.
   * - X4
     - The 10 MHz supply run steps at 10 ns, ten steps a period.
     - minor
     - The difference is recorded beside the figure. At tt and code 237 the run gave 2.565 mV p-p with 10 ns
       steps, 2.288 with 2 ns and 2.279 with 1 ns, so the sign-off figure reads about 12% high. The row misses
       its 0.8 mV p-p either way and stays pending with its three recorded attempts.
     - Supply bench at 10 MHz with 2 ns and 1 ns steps, on copies of the deck, recorded in ``signoff/pending``.
   * - X5
     - The logic bench checked full scale at conversion 12 only and ran on typed-in ideal comparator laws.
     - minor
     - Full scale is checked in every conversion from the lock to conversion 32. A case (``phases_measured``)
       runs the logic with the trip levels and delays that the model bench's comparator run measured at tt.
     - Logic bench, every case; ``tests/cases/logic_params.py`` writes the case's parameter file.
   * - X6
     - The datasheet's plots printed a temporary run folder of one machine in their titles.
     - minor
     - ``doc/plots.py`` titles each plot with the commit and the configuration of its run.
     - ``tests/test_plots.py``, ``test_title_names_commit_and_configuration``.
