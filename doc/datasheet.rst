.. ------------------------------------------------------------------
.. datasheet.rst  ashslope ramp generator and column comparator
.. ------------------------------------------------------------------

ashslope datasheet
==================

1 Description
-------------

ashslope is the shared ramp generator and column comparator of a 10-bit single-slope column ADC on IHP SG13G2. An
integrator turns a trimmed current into a ramp that rises from just below VREFL = 0.6 V through VREFH = 2.2 V in
1024 counts of a 50 MHz clock, so 1 LSB is 1.5625 mV and the slope is 78.125 mV/us. The slope is set by a DAC
voltage forced onto an rppd resistor, mirrored 10:1 into a MIM integrating capacitor, and none of these tracks the
clock. The ramp therefore calibrates its own slope. Two spare instances of the column comparator watch every ramp:
the start comparator against VREFL marks the code origin, and the calibration comparator against VREFH marks full
scale. The control logic, ashslope_ctrl, trims a 9-bit R-2R DAC until the two trips lie 1024 counts apart.

.. code-block:: text

   VREFL -> refbuf -VR-> caldac (R-2R) -VDAC-> vtoi -IV-> mirror -IR-> VSUM
                            ^ DAC[8:0]                                  |
   CLK -> ashslope_ctrl ----+-- RST -> rstswitch                  ota + C_INT -> RAMP -> columns (VBIAS from bias)
          counter, sequencer,                                                      -> colload (61 columns, line)
          capture, search <-- STARTTRIP <-- start comparator (INN = VREFL) <-------+
                           <-- CALTRIP   <-- calibration comparator (INN = VREFH) <-+

A conversion takes 1152 counts (23.04 us). The ramp is released at count 0, the captures stay open to count 1103,
the integrator is reset at count 1104, the search decides at count 1106 and the comparators are armed at count
1136. The integrator resets about 40 mV below VREFL, set by a deliberate input shift in the OTA, so that amplifier
and comparator offsets never leave the ramp above VREFL while the start comparator is armed. Every code counts from
the start comparator's trip, so the offset and delay that the ramp and the comparators share cancel. A column's
code is its trip count less the start count, limited to 0 and 1023.

The start and calibration trips are timed to half a count, with a flop on the falling clock edge. After a
reset the search halves a bracket of DAC codes, from code 256, and ends in at most ten conversions on the
smallest code whose calibration count is at most 2049 half counts, whatever code it started from. Tracking then
steps the code up by one above 2049 half counts and down by one below 2047, and holds it inside. An untripped
calibration comparator counts as a ramp that is too shallow. A calibration trip less than 600 counts after the
start trip, which no code produces at any corner, is rejected: the code and the search step are held, and the
event is counted.

2 Ports
-------

The top cell ashslope has the ports below. Every logic port is at VDDL.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - VDD, VDDL, VSS
     - supply
     - 3.3 V analog, 1.2 V logic, ground
   * - VREFL, VREFH
     - input
     - reference pair, 0.6 and 2.2 V, gate loads only
   * - IREF
     - input
     - 10 uA bias current into the IP
   * - RAMP
     - output
     - ramp to the columns
   * - VBIAS
     - output
     - bias line of the column comparators
   * - RST
     - input
     - integrator reset, high during reset
   * - D[8:0]
     - input
     - calibration DAC code
   * - CALEN
     - input
     - arms and powers the start and calibration comparators
   * - STARTTRIP, CALTRIP
     - output
     - start and calibration comparators have tripped

A column is one comparator instance with ports INP (ramp), INN (column input), EN, TRIP, VBIAS and the supplies.
The control logic ashslope_ctrl has the ports below, with COLUMNS columns (3 in the flow).

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 50 MHz clock, asynchronous reset, low active
   * - start_trip, cal_trip, column_trip
     - input
     - comparator outputs, asynchronous, each through two flip-flops
   * - ramp_reset, cal_enable, column_enable
     - output
     - RST, CALEN and the columns' EN
   * - dac_code[8:0]
     - output
     - calibration DAC code
   * - column_code, start_count
     - output
     - codes of the last conversion and the start comparator's raw count
   * - cal_count, cal_half, cal_tripped
     - output
     - calibration count in counts and half counts, and whether the calibration comparator tripped
   * - result_valid, tracking, in_window
     - output
     - a conversion's results are new, the search has ended, the last count lay in the window
   * - rejected[7:0]
     - output
     - calibration records rejected as impossible, saturating

3 Operating conditions
----------------------

The conditions below are those of the specification, and the three sign-off corners lie at their ends.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - VDD
     - 2.97 V
     - 3.3 V
     - 3.63 V
   * - VDDL
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - IREF
     -
     - 10 uA
     -
   * - Clock
     -
     - 50 MHz
     -

The corners are tt (tt, 3.3 V, 27 C), slow (ss, 2.97 V, -40 C, rppd, MIM and bipolar wcs) and fast (ff, 3.63 V,
85 C, all passives bcs). The kit's process specification rates the VGS of its HV devices at 3.3 V for L of at least
0.6 um (NMOS) and 0.5 um (PMOS). Every device whose gate swings to VDD has at least that length, and at VDD = 3.63 V
its VGS exceeds the rating by 10%. The datasheet gives no figure for life at that supply.

4 Electrical characteristics
----------------------------

The figures below come from the ``signoff run`` of ``.ci/run`` on a clean clone of the commit "Ramp bench: measured
ramps at 20 ns steps, and the ramp deck runs no code twice in its search", which ended in SIGNOFF PASS for the three
configurations. In every bench
that holds the ramp core or a comparator, those are simulated from their extracted netlists, and the other blocks
(bias, reference buffer, DAC, level shifters of the DAC, column load) from their schematics; the column load's
wiring per column comes from the extracted comparator. signoff's own table calls a row "met on the schematic" while
any block of its bench is a schematic. The whole circuit
holds the DAC code on which the loop locks, the smallest whose count is at most the window's top, and its last run shows
the code below it above the top. The ramp bench holds the loop's code and measures two ramps in which each live
column's EN falls three clocks after the first clock edge that follows its trip, as ashslope_ctrl lowers it: the
columns at 10, 50 and 90% of full scale, and all three at VREFL + 512.5 LSB, where their power-downs coincide. Its
deviation is the worse of RAMP and the line's far end, over every simulated point of the window. Model figures come
from the model bench at the same corner, whose parameters come from that corner's block runs. The margin is the
distance of the worst corner to the limit.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 10 16

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Margin
     - Source
   * - Code error, 10, 50 and 90% columns
     - +1 LSB
     - +1 LSB
     - +1 LSB
     - within 2 LSB
     - 1 LSB
     - whole circuit
   * - Live columns converted
     - 3
     - 3
     - 3
     - 3
     -
     - whole circuit
   * - Range columns reading 0, 1022 or 1023, and 1023
     - 3
     - 3
     - 3
     - 3, the project's
     -
     - whole circuit
   * - Lock code
     - 237
     - 435
     - 55
     - 240 +/- 10 at tt, the plan's
     - 7 codes
     - whole circuit
   * - Calibration count at the lock code and the code below, half counts
     - 2048, 2050
     - 2049, 2051
     - 2049, 2051
     - window 2047 to 2049
     -
     - whole circuit
   * - Full-scale error, last ramp of the whole circuit
     - -0.26 LSB
     - -0.86 LSB
     - -0.53 LSB
     - reported
     -
     - whole circuit
   * - Reset level below VREFL
     - 41.7 mV
     - 45.2 mV
     - 38.3 mV
     - reported
     -
     - whole circuit
   * - Attempts of any whole-circuit run, spurious records
     - 1, 0
     - 1, 0
     - 1, 0
     - 1 and 0, the project's
     -
     - whole circuit
   * - Ramp deviation over 10 to 90% of full scale, columns at 10, 50 and 90%; all three at one input
     - 0.327; 1.025 mV
     - 0.458; 0.991 mV
     - 0.295; 1.178 mV
     - at most 1.56 mV
     - 0.38 mV
     - ramp bench
   * - Ramp deviation, drawn core alone
     - 0.267 mV
     - 0.266 mV
     - 0.141 mV
     - at most 1.56 mV
     - 1.29 mV
     - core bench, extracted
   * - Supply error, 30 mV p-p at 1 MHz
     - 0.214 mV p-p
     - 0.193 mV p-p
     - 0.241 mV p-p
     - at most 0.8 mV p-p
     - 0.56 mV p-p
     - supply bench
   * - Supply error, 30 mV p-p at 10 MHz (stretch)
     - 3.35 mV p-p
     - 3.05 mV p-p
     - 3.58 mV p-p
     - at most 0.8 mV p-p
     - missed
     - supply bench
   * - Input-referred noise, .noise estimate (stretch)
     - 0.203 mV rms
     - 0.185 mV rms
     - 0.229 mV rms
     - at most 0.8 mV rms
     - 0.57 mV rms
     - noise bench
   * - OTA phase margin in reset
     - 68.0 deg
     - 67.9 deg
     - 65.8 deg
     - at least 55 deg
     - 10.8 deg
     - stability bench
   * - V-to-I phase margin
     - 100.7 deg
     - 110.1 deg
     - 92.6 deg
     - at least 55 deg
     - 37.6 deg
     - stability bench
   * - Reference buffer phase margin
     - 73.7 deg
     - 82.5 deg
     - 64.2 deg
     - at least 55 deg
     - 9.2 deg
     - stability bench
   * - Power, generator and one column
     - 0.826 mW
     -
     -
     - at most 1.0 mW at tt
     - 0.174 mW
     - power bench
   * - DAC DNL, 30 mismatch samples
     - -0.153 to +0.338 step
     -
     -
     - within 0.5 step
     - 0.162 step
     - dac bench, schematic
   * - Comparator offset at 1.4 V, sigma of 30 samples
     - 1.48 mV
     -
     -
     - reported
     -
     - offset bench, extracted
   * - Calibration less start comparator trip, sigma of 30 samples
     - 2.69 mV
     -
     -
     - reported
     -
     - offset bench, extracted
   * - Full-scale error, conversions 12 to 32, ten clock phases
     - -1.47 LSB
     - -1.44 LSB
     - -1.22 LSB
     - within 2 LSB
     - 0.53 LSB
     - model
   * - Model's rise to count 1023 against the transistors, worst over the lock codes of the ten phases
     - +0.004%
     - -0.002%
     - -0.013%
     - within 0.2%
     - 0.187%
     - model, ramp at each lock code
   * - The same at code 0 and at code 511 (code 511 up to its crossing of VREFH)
     - -0.008%, +0.007%
     - +0.008%, +0.000%
     - -0.027%, -0.009%
     - reported
     -
     - model, ramps at codes 0 and 511
   * - Conversions until full scale stays within 2 LSB, from power-up
     - 10
     - 9
     - 9
     - at most 12
     - 2
     - model
   * - The same, loop started at code 0 and at code 511
     - 8, 9
     - 10, 11
     - 10, 11
     - reported
     -
     - model
   * - DNL over 1024 codes
     - -0.031 LSB
     - +0.032 LSB
     - +0.032 LSB
     - reported
     -
     - model
   * - INL over 1024 codes
     - +0.171 LSB
     - -0.253 LSB
     - +0.502 LSB
     - reported
     -
     - model
   * - Code error, 10, 50 and 90% columns, ten clock phases
     - +2 LSB
     - +2 LSB
     - +1 LSB
     - reported
     -
     - model
   * - Logic bench failures, outputs unknown after reset
     - 0, 0
     -
     -
     - 0 and 0
     -
     - Verilator and Icarus
   * - Worst setup and hold slack, slow and fast, 5% derate
     - 4.78 ns, 0.124 ns
     -
     -
     - at least 0
     - 0.124 ns
     - OpenROAD flow
   * - Routing violations
     - 0
     -
     -
     - 0
     -
     - OpenROAD flow
   * - Area of the drawn ramp core
     - 90401 um\ :sup:`2`
     -
     -
     - reported
     -
     - layout

The model's parameters at the three corners are listed below, from the same run. Each comes from a block run of its
own on the extracted core at the corner: R_V, the mirror ratio and the V-to-I offset from the gain run, the DAC table
from the DAC sweep, and C_INT from a run that draws two known currents from VSUM in turn, C = delta I / delta slope
(``bench/model_cint.sp``). The transistor ramps at the lock codes and at codes 0 and 511 only check the model. The
bench prints C_INT beside the capacitance between VSUM and RAMP in the extracted netlist; the model's own c_int scales
it by the known ramp's ratio of mean to initial slope. The bend gives the ramp as V = origin + u + bend2
u\ :sup:`2` + bend3 u\ :sup:`3` for an ideal rise u.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - slow
     - fast
   * - R_V
     - 46.99 kOhm
     - 51.19 kOhm
     - 42.77 kOhm
   * - Mirror ratio k_mirror
     - 0.09996
     - 0.09998
     - 0.09988
   * - V-to-I offset
     - -0.18 mV
     - -0.08 mV
     - -0.75 mV
   * - C_INT, block run; in the extracted netlist
     - 12.844; 12.840 pF
     - 14.120; 14.114 pF
     - 11.569; 11.564 pF
   * - c_int of the model
     - 12.815 pF
     - 14.099 pF
     - 11.556 pF
   * - Reset level
     - 557.9 mV
     - 554.7 mV
     - 561.1 mV
   * - Release step
     - -0.45 mV
     - -0.43 mV
     - -0.21 mV
   * - bend2
     - -0.00309 /V
     - -0.00161 /V
     - -0.00197 /V
   * - Lock codes in the model over the ten clock phases
     - 236 and 237
     - 435 and 436
     - 55

5 Calibration
-------------

The model (``bench/model.py``) takes its parameters from block runs at the same corner on the extracted ramp core,
and runs ashslope_ctrl unchanged in Verilator for 32 conversions from power-up at ten clock phases, the start trip
placed every 2 ns across the 20 ns clock period. The plot below shows the code against conversion at phase 0 for the
three corners. The search reaches the lock code in the tenth conversion at the latest and full scale stays within
2 LSB from then on at every phase.

.. image:: calibration.png

Started from code 0 or code 511 in place of 256, which the model does through a test-only write into the logic's code
register, the loop also locks within 7 to 11 conversions at tt, slow and fast (section 4), and within 8 to 11 at the two crossings that put the code
nearest the ends of its range (``doc/crossings.rst``, model runs at code_high, ss, 2.97 V, 85 C with wcs passives, lock
code 461, and at code_low, ff, 3.63 V, -40 C with bcs passives, lock code 39). Those two crossing runs took the supplies
of tt (section 9).

The logic's phase cases in Icarus (``tb/ashslope_ctrl_tb.sv``) move the comparator delay across the clock period
and let the passives drift across the window. Over the conversions whose count lies in the window, the 90% input
reads its code plus 0 or 1 and the full-scale error lies between -1.47 and +0.09 LSB at the three corners'
passives. In a conversion whose count the drift has carried out of the window, before the loop steps, the 90% input
can read +2 and the full-scale error reach -1.64 LSB, and after a step of the clock phase the column at
VREFL + 1022.5 LSB can read 1021 for that one conversion.

6 Linearity
-----------

The model's 1024-code DNL and INL come from a sweep of the column input from 2 LSB below VREFL to 1100 LSB above
it in steps of 1/32 LSB, once the loop has settled, 512 columns a conversion. INL is taken on the input side
against the line through the first and last transitions, so a transition that comes early is negative. The DNL's
steps of about 0.03 LSB are the sweep's own step of 1/32 LSB, and the INL follows the ramp's measured bend.

.. image:: model_linearity.png

7 Ramp, DAC and loops
---------------------

The ramp of the generator with its full column load at each corner's code, with the columns at 10, 50 and 90% of full
scale, and the deviation from a least-squares line over counts 102 to 921 after the ramp's own crossing of VREFL of
that ramp (solid) and of the ramp with all three columns at VREFL + 512.5 LSB (dashed), each at the worse of RAMP
and the line's far end (ramp bench). The one-input ramp's kick near count 520 comes from the three columns' trips and
power-downs, which fall within a few counts of each other.

.. image:: ramp.png

The DAC through the reference buffer over its 512 codes in the 30 mismatch samples at tt (dac bench):

.. image:: dac.png

The loop gain of each loop at the DAC code where its phase margin is lowest (stability bench, codes 0, 127, 240,
255, 256 and 511):

.. image:: loops.png

The noise figure is an estimate from small-signal .noise at frozen operating points, because ngspice has no
periodic noise analysis. The supply error at 10 MHz, a stretch row, misses its 0.8 mV p-p at every corner. Runs with
the ripple on one supply at a time (tt, code 238) put most of it on the column inputs: the NMOS input devices of the
61 columns couple VDD onto the ramp line through their gate-drain capacitance (1.89 mV p-p alone), the columns' PMOS
side gives 0.46 mV p-p and the generator itself 0.36. Cascoding those inputs (0.82 mV p-p) or adding 20 pF to the
line (0.60 mV p-p, but the line then no longer resets between conversions) were tried on copies of the bench and not
taken; ``doc/design_notes.rst`` (section 1) records them. Those runs took the comparators from their schematic. With
the drawn comparator the error rose to 3.34 mV p-p at tt, about 0.6 mV p-p of it from the wiring of each column's INP
to its NMOS pair's drains and VDD (section 1 of the design notes). The supply run steps at 10 ns, ten steps a period;
on copies of the deck at tt with the schematic comparator, 2 ns steps gave 2.288 and 1 ns steps 2.279 mV p-p against
2.565 with 10 ns, so the figure reads about 12% high, and the row misses either way.

8 Mismatch
----------

The specification limits the code error with nominal devices and leaves column offsets uncorrected. Under
mismatch, the start comparator's offset moves every code, the calibration comparator's offset moves full scale,
and each column's own offset moves its codes. The first four figures below come from the offset bench's 30
mismatch samples at tt on the extracted comparator, in the sign-off run of section 4. The others come from
``make crossings`` (``doc/crossings.rst``, sections 4 and 5) on the extracted ramp core, and predate the drawn
comparator: those runs took the comparators from their schematic. ``make crossings`` takes several hours of one core
and was not run again.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - Result
     - Source
   * - Comparator trip at 1.4 V above INN, 30 samples: mean, sigma, range
     - 1.55 mV, 1.48 mV, -0.98 to +4.38 mV
     - offset bench, extracted comparator
   * - Comparator trip at 0.6 V and at 2.2 V, sigma of 30 samples
     - 2.02 mV and 1.90 mV
     - offset bench, extracted comparator
   * - Calibration less start comparator equivalent trip, 30 samples: mean, sigma, range
     - -2.42 mV, 2.69 mV (1.72 LSB), -7.28 to +3.65 mV
     - offset bench, extracted comparator
   * - Equivalent trip spread over 0.6 to 2.2 V, 30 samples: mean, worst
     - 3.65 mV, 7.28 mV
     - offset bench, extracted comparator
   * - Code error of the 10, 50 and 90% columns, whole circuit at tt, 10 samples
     - -3 to +5 LSB
     - transistors, extracted core
   * - Column at VREFL + 1022.5 LSB, whole circuit at tt, 10 samples
     - 1019 to 1023
     - transistors, extracted core
   * - Full-scale error of a column matched to the calibration comparator, whole circuit at tt, 10 samples
     - -1.30 to +0.02 LSB
     - transistors, extracted core
   * - Whole-circuit runs needing a second attempt, 10 samples
     - 3
     - transistors, extracted core
   * - Full-scale error with nominal full-scale columns, model with the offset bench's 30 samples at tt
     - -5.03 to +4.62 LSB, 17 samples beyond 2 LSB
     - model
   * - Code error, model with the offset bench's 30 samples at tt
     - -4 to +4 LSB
     - model
   * - Full-scale error, model with the DAC bench's 30 samples at tt and at fast
     - -1.47 to -0.59 LSB, no sample toggling after lock
     - model
   * - Calibration code, ramp trim search over 10 samples at code_high and code_low
     - 455 to 472 and 33 to 46, at least 33 codes from the ends
     - transistors, extracted core

The calibrated full scale spans from the start comparator's trip at VREFL to the calibration comparator's at VREFH,
so their difference under mismatch moves it directly. That difference spreads 2.69 mV sigma (1.72 LSB) in the
offset bench's 30 samples at tt on the drawn comparator, against 3.87 mV (2.48 LSB) on its schematic, with 7 of the
30 samples beyond 2 LSB (3.125 mV) of the mean; the model showed 17 of 30 samples beyond 2 LSB with the schematic's samples. The whole circuit's full-scale error in section 4 of the crossings takes a column matched to the
calibration comparator, so it shows the start comparator's part alone. A per-column offset store, which the
specification leaves to a later version, would remove both. Three of the ten whole-circuit samples needed a second
ngspice attempt with a shorter step limit, while every sign-off and crossing run with nominal devices completed at
its first.

9 Crossings
-----------

Every block's shortest bench and the whole circuit ran at the crossings of the specification's ranges (slow and
cold, fast and hot at low supply, passives against transistors) and at the two crossings that put the calibration
code nearest the ends of its range (``make crossings``, ``doc/crossings.rst`` section 1). Every row held. The lowest
phase margin was 62.1 deg (the OTA at ss, 3.3 V, -40 C with bcs passives), the largest ramp deviation 0.315 mV, and
every whole-circuit run read a code error of 0 or +1 LSB and its range columns correctly at its first attempt with
no spurious record. The lock codes ran from 39 (code_low) to 462 (code_high), and over 10 mismatch samples at those
two crossings the ramp bench's trim search kept every code at least 33 codes from the ends of the DAC range.

The model's runs in ``make crossings`` predate a fix to the model bench: until then its block runs took the
supplies of tt, 3.3 V and 1.2 V, at every corner and crossing (``doc/design_notes.rst``, section 1). The model's
crossing figures at a supply other than 3.3 V (code_high, code_low, slow_cold, fast_hot_low and the model rows at
slow and fast of the crossings report) and its runs with the DAC bench's samples at fast come from those runs and
were not made again; ``make crossings`` takes several hours of one core. The sign-off figures of section 4 come
from the fixed bench.

10 Layout and logic
-------------------

The column comparator is drawn too; section 11 gives its layout and figures.

The ramp core (V-to-I amplifier, mirror, OTA and C_INT) is drawn in Magic from the kit's device generators by
``layout/ramp_core.tcl`` and covers 90401 um\ :sup:`2`, about 225 by 405 um, with no DRC error in the kit's KLayout
deck and an LVS match (``signoff run signoff/ramp_core.toml``, SIGNOFF PASS in the run of section 4). The 10:1 and 1:1
mirrors and the amplifiers' input pairs are common-centroid arrays with dummies (README, section 4).

.. image:: ramp_core_layout.png

ashslope_ctrl with three columns goes through the kit's stock OpenROAD flow (``flow/run.sh``) with 1543 standard
cells (200 flip-flops, 21822 um\ :sup:`2`) in a die of 260 um a side, placed and routed with no violation, and
with 4.78 ns of setup and 0.124 ns of hold slack over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell
corners with a 5% derate. The trip inputs are asynchronous and each passes two flip-flops, so the constraints cut
the path into their first stage.

.. image:: ctrl_layout.png

The planted faults of the project, each a patch applied to a copy, were all caught in the run of section 4: a
Miller capacitor drawn at a tenth of its side (reference buffer phase margin), a fourth pair of units in the DAC's
output resistor, which leaves the fast corner without a code and moves the model's full-scale error to at least
+7.8 LSB there, an untripped calibration comparator taken for a steep ramp in the logic (logic bench), and one input
unit of the 10:1 mirror drawn on its output side (LVS).

11 Column
---------

A column is one instance of the comparator, level shifters included, drawn by ``layout/comparator.tcl`` at the
column pitch of 30 um and 216.65 um high, 6499.5 um\ :sup:`2` (signoff's figure ``comparator.area_um2``). One cell
and a row of three abutted cells, 19498.5 um\ :sup:`2`, have no DRC error in the kit's KLayout deck and match their
schematics in LVS (``signoff run signoff/comparator.toml``, SIGNOFF PASS in the run of section 4). Every bench of
``signoff/ashslope.toml`` that holds a comparator simulates its extracted netlist.

.. image:: comparator_layout.png

.. image:: comparator_row_layout.png

The cell's ports lie at its edges as below, so that cells abut into a row of any length and the registers of the
column can sit below it. Heights are from the bottom edge to a rail's centre, x from the left edge.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Edge
     - Ports
   * - left and right
     - five rails on Metal5 from edge to edge: VDDL 1 um wide at 8.45 um, VSS 2 um at 32.44 um, VBIAS 1 um at
       64.88 um, INP (the ramp line) 1 um at 101.47 um and VDD 2 um at 125.9 um
   * - top
     - INN, the column's input, on Metal4 at x = 12.0 um
   * - bottom
     - EN in at x = 10.8 um and TRIP out at x = 6.6 um, both on Metal4 at VDDL

The figures below are those of the drawn comparator. The trips and delays are for a ramp of the nominal slope with
nominal devices (the comparator run of the model bench at each corner); the equivalent trip adds the delay times the
slope, and what calibration leaves of it is its bow, the 1.4 V trip against the line through the 0.6 and 2.2 V
trips. The code error is the trips bench's: the start, calibration and three column comparators on one ramp of the
nominal slope behind the OTA's source resistance and the line of 61 columns.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow
     - fast
     - Source
   * - Trip at 0.6, 1.4 and 2.2 V, mV above INN
     - 1.57, 1.55, 1.45
     - 1.23, 1.24, 1.35
     - 1.78, 1.54, 1.52
     - model bench
   * - Delay after the crossing at 0.6, 1.4 and 2.2 V
     - 102.1, 92.5, 80.5 ns
     - 89.4, 89.2, 74.9 ns
     - 110.4, 87.8, 84.9 ns
     - model bench
   * - Spread of the equivalent trip over 0.6 to 2.2 V; its bow
     - 1.69 mV; 0.10 mV
     - 1.13 mV; 0.56 mV
     - 1.99 mV; -0.77 mV
     - model bench
   * - Code error of columns at k = 102, 512 and 921, signed worst
     - +0.09 LSB
     - +0.29 LSB
     - -0.43 LSB
     - trips bench
   * - Power of one column, armed before its trip
     - 67.9 uW
     - 62.8 uW
     - 79.6 uW
     - trips bench
   * - Power of one column tripped, EN still high
     - 75.4 uW
     - 59.7 uW
     - 102.6 uW
     - trips bench

The logic lowers a column's EN one clock after it captures the trip, about four clocks after the trip, and the
column then powers down. The power row of section 4 takes the 90% column over the first conversion from power-up, in
which the ramp does not reach that column's input, so the row holds the armed column only. The column's power comes
from the trips bench in the run of section 4, which holds EN high after the trip.

Once EN falls the comparator fades out over a few microseconds instead of stopping at once. Its tail gate is isolated
from VBIAS and discharged by about 2 nA, a twentieth of a 30 nA sink taken through two small mirrors, so the input
pairs' charge reaches the ramp line slowly; the reference of that sink takes about 30 nA from VDD in every state. A
column that is armed again before its fade has ended starts from a partly biased state. With the three live columns
at one input, whose power-downs coincide, the ramp stays within 1.18 mV of its line at every corner (section 4).

The ramp line's load, from ``make linecap`` at tt over RAMP levels of 0.62 to 2.18 V with every comparator armed: one
drawn comparator loads the line with 30 to 94 fF, the most at 2.18 V, 20 mV below its INN, where its input pair is near
balance. Of that, 17.8 fF is the wiring of its INP net in the extracted netlist: 4.12 fF to the PMOS pair's sources,
1.26 fF to the NMOS pair's, 1.71 fF to the NMOS drains and VDD and 10.72 fF to the rest. The Metal5 rail adds
2.64 Ohm a column. The column load (``cells/colload.spice``) repeats that wiring for each of the 61 columns that it
stands for. The whole line, with the column load, the start and calibration comparators and three live columns,
takes 2.39 to 4.45 pF, of which at most 525 fF is to VDD.
