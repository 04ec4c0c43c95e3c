.. ------------------------------------------------------------------
.. design_notes.rst  design failures met on the way, causes and fixes
.. ------------------------------------------------------------------

ashslope design notes
=====================

1 Failures and fixes
--------------------

Each failure below was met in block or bench simulations at the typical corner unless stated.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - OTA recovered to only 3.3 mV of its reset level after 0.96 us at the fast corner
     - The fold sinks carry less than the tail, so a starved fold node pulled the tail up until the other input
       conducted, and the slew fell from 6.3 to 2.65 V/us.
     - Diode clamps on both fold nodes. Recovery is now under 0.49 us at every corner.
   * - OTA GBW came out at 9.3 to 9.9 MHz
     - The offset resistor degenerates the input pair, which the hand estimate had left out.
     - Tail raised to 55 uA and input width to 240 um. The OTA now takes about 86 uA.
   * - The second operating point of the ramp trim search did not converge
     - Level-shifter and DAC leg nodes are left with no path during gmin stepping after a code change.
     - ``rshunt=1e12`` in the whole-generator decks.
   * - A sequence check failed in the logic bench: armed columns were disabled again at once
     - The capture flags were cleared at the end of the conversion, after the columns had been re-armed.
     - Captures are cleared at count 1104, together with the code update.
   * - The whole-circuit run took about 26 s of CPU for each microsecond, so 13 conversions would have needed
       over two hours
     - The 50 MHz analog clock put four breakpoints in every period, and the solver restarts with short steps after
       each one, about 30 timepoints a period.
     - The clock reaches only the logic, so it is now a digital oscillator, and the step is limited to 10 ns.
   * - With the longer steps the run stopped with a timestep too small, mostly when a column powered down after
       its capture
     - The co-simulated logic can not step back in time, so it copes badly with steps that the solver rejects. The
       cause inside ngspice was not found. Gear integration, a relative tolerance of 1e-4 and an ideal IREF node
       made it more frequent.
     - Logic outputs are delayed 12 ns, longer than the largest step, and reach the buffers with 1 ns edges through
       200 Ohm. IREF carries 2 pF of pad capacitance, and the decks integrate with the trapezoidal rule at a relative
       tolerance of 1e-3. Of seven runs of 13 conversions at tt with 1 ns edges, which varied the output delay (11 to
       12.5 ns), the step settings and the bridge delays, four completed. The top bench repeats a run that stops this
       way with step limits of 9 and then 8 ns, and reports the attempts.
   * - The offset bench's operating point failed at the slow corner, so the comparator had no trip level or
       delay there
     - Three disabled comparators leave idle nodes that carry only leakage at -40 C. Gmin and source stepping
       both failed.
     - ``rshunt=1e12`` in the offset bench, as in the whole-generator decks. The bench now runs at tt, slow and
       fast.
   * - The comparator's delay spread over crossing levels was quoted as 1.8 mV equivalent at tt
     - The figure added the trip level to delay times slope. The delay is counted from the crossing of INN, so
       it already holds the trip level.
     - The equivalent trip is delay times slope alone. Its spread over 0.6 to 2.2 V is 1.31 mV at tt.
   * - The calibrated full scale spread 5.19 mV sigma (3.3 LSB) over 30 mismatch samples at tt, and the worst
       sample lay 6.8 LSB from the mean
     - At 0.6 V only the PMOS pair works. Its 4 um\ :sup:`2` devices at L = 0.5 um gave 3.2 mV sigma from the
       threshold and 1.4 mV from the 3 nm length draw, so the start comparator spread 4.12 mV against 2.65 mV
       for the calibration comparator at 2.2 V.
     - PMOS pair and current switch at 16u/1u (section 3). The full-scale spread is now 3.66 mV sigma.
   * - The column load's input devices were not the comparator's (NMOS 10u/2u against 16u/1u, PMOS 4u/1u
       against 8u/0.5u)
     - The load had not followed the comparator's sizes.
     - The load uses the comparator's input device sizes, and the cell says that they must follow them.
   * - One sample of the offset bench took 95 s, so its 30 samples took about 48 minutes of one thread in CI
     - Both runs were held to 2 ns steps over 18 and 24.5 us.
     - The real-slope run covers 40 mV either side of each level and moves at 500 mV/us between them.
       ``trtol=1`` with a 20 ns step limit keeps trip levels within 0.003 mV and delays within 0.1 ns of runs
       with 2 ns steps at tt, slow and fast. A sample now takes about 25 s.
   * - With every idle node of a disabled comparator held (30 nA sinks on the pair, latch, fold and reference
       nodes, a slow clamp on the PMOS tails, x clamped high and y on its diode), the comparator at 0.6 V tripped
       106 ns after arming, with INP 40 mV below INN, in 1 of 30 mismatch samples of the offset bench at tt
     - At 0.6 V only the PMOS path decides, and the held idle state let the latch report before that path had
       woken.
     - The output stage is held clear after arming until a node precharged to VDD while disabled has been
       discharged by about 0.4 uA (blanking of 241, 173 and 300 ns at tt, ss at 2.97 V and -40 C, and ff at
       3.63 V and 85 C, inside the 320 ns between arming and the ramp's start). With the held idle state back,
       30 mismatch samples of the offset bench at tt trip at 0.6 V between -3.85 and +4.27 mV
       (``signoff sim signoff/ashslope.toml offset --corner tt -j 3``).
   * - Whole-circuit runs stopped with a timestep too small at a logic output edge (arming, a column's power-down
       after its capture, the reset), in about one run in four and repeatably at the fast corner
     - Two causes were found. A small deck of the DAC driven by a counter through the same bridges stopped at the
       first level-shifter flip in every run with 1 ns bridge edges and a step limit of 6 to 50 ns, and passed
       with edges of 2 ns or more, or with a step limit of 5 ns or less. In the whole circuit 4 ns edges alone
       still stopped at fast, at a column's power-down, while the disabled comparators' tail, fold and latch
       nodes were left to leakage.
     - Logic outputs reach the buffers with 4 ns edges, and a disabled comparator holds every node (the entry
       above). The held-code runs at the sign-off corners and at the crossings of ``doc/crossings.rst`` completed
       at their first attempt. A 13-conversion calibration from power-up at fast still stopped once, in its
       seventh conversion, while the trips reached the logic 1 ps after their step. The same deck with 1 ns trip
       delays, without ``xmu`` or with Gear integration passed that point, so the stop depends on the exact
       sequence of steps, and its cause inside ngspice was not found. The decks now use 1 ns, and with it the
       same calibration at fast completed its 13 conversions at the first attempt. The retry with shorter step
       limits stays, logged, as a fallback. ``make top`` at tt (schematic core, 1 ns trip delays) then stopped in
       conversion 9 at its first attempt and in conversion 2 at the other two, each within a few counts of a
       comparator trip or the ramp reset, with no trouble node named by ngspice and no warning from d_cosim.
       With the loop timed to half a count, ``make top`` at tt completed its 13 conversions at the first attempt,
       locked from conversion 8 at code 234. The cause of the earlier stops was not found, so one completed run
       shows only that this sequence of steps passes; the logged retry stays.
   * - The whole-circuit bench took about 18 minutes of one loaded core for each of six runs (three corners, two
       input cases), about half of the CPU time that CI may spend
     - Thirteen conversions from power-up, and a second run for the inputs at the ends of the range.
     - The sign-off run holds the DAC code, as the calibrated loop does, at the code whose calibration count lies in the
       loop's window, found from a ramp of the generator alone at code 240 and one or more two-conversion runs of the
       whole circuit at the corrected code. The range inputs are three more live columns of the same run. The
       calibration from power-up is the model's record and ``make top`` (``bench/top.py --calibrate``).
   * - The supply error at 1 MHz at the slow corner grew from 0.38 to 1.08 mV p-p once the column load took the
       16u/1u input devices
     - The load modelled each column's PMOS input with its tail but without the current switch of the comparator.
       Near the top of the ramp at 2.97 V the tails left saturation and tied the input devices' sources and wells
       to VDD. The same run with the earlier load gave 0.39 mV p-p, with the V-to-I amplifier's earlier nulling
       resistor 1.08 mV p-p, and with the schematic core 1.07 mV p-p.
     - The load carries the current switches and their reference, as each comparator does. The supply error at
       slow is 0.198 mV p-p (``signoff sim signoff/ashslope.toml supply --corner slow --at fripple=1e6``).

   * - A mismatch sample of the DAC bench took over 10 minutes of a loaded core, so its 30 samples would have
       taken most of the CI time
     - ``rshunt=1e12``, added so that the first op converged at ss with bcs passives and -40 C, made the op at
       about half of the 512 codes fall back on gmin stepping. Over the first 48 codes of a sample, 34 ops
       needed gmin stepping with it and 2 without, and the outputs differed by at most 0.12 uV.
     - The DAC bench first ran without rshunt. At ss with bcs passives and -40 C, a crossing, nearly every op then
       fell back on gmin stepping because the first Newton iteration found rppd nodes singular, and the op at code
       332 failed after every fallback. Which op fails depends on the solution that the previous op leaves, so
       the same code passed when it followed code 0 directly. ``rshunt=1e13`` removed the gmin stepping at that
       crossing (21 ops in 1957 iterations instead of 15353) and at tt cut six mismatch samples from 10.6 to 8.9
       minutes of CPU with the same DNL to five digits (``signoff sim`` of the deck with and without it, seeds 1
       to 6). At ss, 2.97 V, -40 C with typical passives every op still takes gmin stepping with or without it;
       that corner is only a crossing for this bench, and its ops converge.
   * - At code_low (ff, 3.63 V, -40 C, bcs passives) the held whole-circuit run at code 38 stopped with a timestep
       too small at the first release (1.034 us, node vrefl) and completed only at its second attempt
     - The trapezoidal rule, even damped by xmu=0.4, did not converge through the first release at that crossing
       with a 10 ns step limit; the stop repeats exactly on a rerun of the same deck, and minbreak=1p does not
       move it. The cause inside the circuit's solution was not traced further.
     - Gear integration in the whole-circuit deck, which passed that deck with the same codes and about the same
       CPU time. An earlier version of the deck, with 1 ns logic edges and no held comparator nodes, had stopped
       more often with Gear; with Gear now, the held runs at tt, slow and fast (``signoff sim``, schematic core)
       and at all eight crossings (``bench/crossings.py --only top-``) completed at their first attempt, at codes
       within one of the trapezoidal rule's, with the same code errors and range columns.
   * - A clean-clone ``.ci/run`` took 245.9 minutes of CPU against a budget of about 200
     - A sign-off run of the same version on this machine, with each ngspice run timed, spent 59.0 minutes in the
       DAC's 30 mismatch samples, 24.6 in the supply bench, 20.1 in the whole circuit, 17.2 in the stability bench
       and 17.3 more when the planted fault reran it at the three corners, 9.1 in the ramp, 8.5 in the offset
       samples, 5.8 in the noise bench and 1.6 in the power bench (163 minutes in ngspice, 165 in the whole
       ``signoff run``). An op of the DAC sweep that has not converged in 200
       Newton iterations does not converge in 1000 either, and took gmin stepping after spending them. The
       stability bench's slow run took 12.2 minutes, because each of its ops there fell back on gmin stepping
       and each ac analysis solves its own op on top of the sweep's own; the noise bench's ops at slow did the
       same. The whole circuit's search needed three runs.
     - ``itl1=200`` in the DAC bench, with the same outputs to the last digit; ``rshunt=1e13`` in the stability
       and noise benches, with the same figures to six and seven digits, and no sweep op in the stability bench;
       the half-count loop below, after which the whole circuit's search needs two runs (``signoff sim``
       at tt, slow and fast). A clean-clone ``.ci/run`` of the commit "Calibration loop timed to half a count"
       on this machine then took 18.3 minutes and 115 minutes of CPU (``/usr/bin/time``).
   * - At fast, and at ff, 2.97 V, 85 C, the column at VREFL + 1022.5 LSB read 1021, one code under its row
     - The loop's window held the calibration count, start trip to calibration trip in whole counts, at 1023 or
       1024, so the full scale could lie anywhere from 1022 to 1025 counts. A column reads the whole counts from
       the start trip to its own, so at 1023 counts or less and an unlucky clock phase that column reads 1021.
       No window of whole counts that the DAC step allows holds 1022 at every phase: a one-count window lets the
       code cycle, because the step is up to 1.33 counts. A window moved up by one count still admits 1023 counts.
     - The start and calibration trips are timed to half a count: a flop on the falling clock edge samples both,
       synchronised like the others, and the capture notes whether it saw the trip first. The loop holds the
       calibration count at 2048 to 2050 half counts, 1023.5 to 1025.5 counts, three half counts wide against the
       largest DAC step of 2.7. The column then reads 1022 or 1023 at every phase, and the 90% input reads its
       code plus 0 to 2 (``tb/ashslope_ctrl_tb.sv``, cases ``phases_typical``, ``phases_slow`` and
       ``phases_fast``, which move the comparator delay across the clock period and let the passives drift
       across the window). The logic case ``typical`` (923 for 921) now misses its bar of 1 LSB and stays in
       ``tests/test_ctrl.py`` as a listed miss. The whole circuit at tt, slow and fast (schematic core, ``signoff sim
       signoff/ashslope.toml top --corner CORNER``) read 0, 1022 or 1023, and 1023 at all three.
   * - With the window at 2048 to 2050 half counts the full-scale error reached -2.0 LSB at some clock phases,
       and the 90% input read +2
     - The search ends on the largest code whose count is above the window's top, and tracking then steps up
       once, so the loop locks on the smallest code whose count is at most the top, at the window's shallow
       end. A window reaching 2050 half counts (1025 counts) leaves the 1022-to-1023 transition at
       VREFL + (1022 + phi) 1024/1025 LSB, -2.0 LSB when the start trip falls just before a clock edge.
     - The window is 2047 to 2049 half counts, centred on 1024 counts. The phase cases of
       ``tb/ashslope_ctrl_tb.sv`` print the spread over the clock phase: over the conversions whose count lies
       in the window the 90% input reads its code plus 0 or 1 and the full-scale error lies between -1.47 and
       +0.09 LSB at the three corners' passives (-1.64 to +0.09 LSB and +2 at 90% in the conversions where the
       drifting passives have carried the count out of the window). The column at VREFL + 1022.5 LSB reads 1022
       or 1023 in every conversion, and the logic case ``typical`` meets its bar of 1 LSB again.
   * - Started from code 511, the model's loop reached the lock code only after 119 conversions at tt, and started
       from code 0 at slow it never rose above 255 within 160 conversions
     - The search set one bit a step and relied on the code's reset value of 256 for the bits below. From 511 every
       lower bit was already set, so the search ended at 127 and tracking walked up one code a conversion. From 0
       the trial bit 8 was never set, so a lock code above 255 was out of the search's reach.
     - The search halves a bracket of codes instead. A code that is too shallow raises the bracket's foot past it,
       any other lowers its top to it, and the next code is the middle. It ends on the smallest code that is not
       too shallow, the lock code, in at most ten steps from any start. In the model (``bench/model.py`` with
       the parameters of its own runs at tt, slow and fast) the loop locks in 9 to 11 conversions from codes 0 and
       511 at all three corners, and in 9 to 10 from power-up.
   * - The held whole-circuit run at tt put code 237 in the loop's window in its second conversion after
       power-up, while ``make top`` locked on code 234 from conversion 8, three codes or about 0.3% of the slope
       apart, which looked like a node settling over the first conversions
     - No node settles. Code 234 held for 13 conversions on the schematic core gave 2049 half counts in every
       conversion, and code 237 held on the extracted core gave 2048 in every conversion that was run (two
       runs of ``bench/top.py`` at tt with the code held, 13 and 6 conversions). The difference is the netlist:
       ``make top`` simulates the schematic core, sign-off the extracted one, whose wiring adds 31 fF between
       RAMP and VSUM in parallel with C_INT. A ramp at code 240 rises at 78.645 mV/us on the schematic core
       and 78.454 mV/us on the extracted one, 0.24% apart, which is 2.4 codes.
     - None needed in the circuit. The model and the sign-off whole-circuit run take every transistor figure
       from the extracted core, and ``make top`` states that it runs the schematic core, whose lock code is
       about two codes lower.
   * - A clean-clone ``.ci/run`` of the commit "Trim deck: one branch for the first pass; model ramp fit on the
       count grid of measure.sample_counts; step comment corrected to 0.34 ns" took 266 minutes of CPU against a
       budget of about 200
     - Every operating point of the stability and noise benches, one before each ac and noise analysis, failed
       the first 100 Newton iterations from ngspice's default start and fell back on gmin stepping, about 1600
       iterations each, at all three corners. The whole circuit's search began with a whole-circuit run at code
       240 only to estimate the slope. The supply runs at 10 MHz made their clean ramp again with 10 ns steps.
     - The stability and noise benches read nodesets saved from their own first op at each corner
       (``make nodesets``, ``bench/nodesets.py``); the DAC's nodes, whose latches flip with the code, are left
       out. An op then converges directly in about 50 iterations at tt and fast and 141 at slow (``itl1=400``).
       In ``signoff sim`` at the three corners the stability runs took 76, 250 and 59 s against 249, 281 and
       211 s, and the noise runs 9 to 11 s against 110 to 148 s, with the same margins and noise to five digits.
       The search takes its first estimate from a ramp of the generator alone: at tt, slow and fast it then
       needed 1, 1 and 2 whole-circuit runs against 2, 3 and 2, locking on the same codes (237, 435, 55), in
       30 minutes of CPU for the three corners. A supply run now shortens the step in its ripple run only; at
       tt and 10 MHz the error was 4.06214 against 4.06217 mV p-p. A clean-clone ``.ci/run`` of the commit
       "Nodesets skip the extracted devices' inner nodes; supply error at 10 MHz analysed with three recorded
       attempts; pending rows reworded as budget notes where the specification sets no limit", which also holds
       the column load of the next row, then took 42.0 minutes and 244 minutes of CPU (``/usr/bin/time``), still
       above the budget; ``signoff/pending`` keeps the row. The run of the commit with the model bench's supply fix
       below took 46.7 minutes and 246 minutes of CPU.
   * - The supply error at 10 MHz, a stretch row, was 4.06, 3.89 and 4.40 mV p-p at tt, slow and fast against
       0.8 mV p-p
     - Copies of the supply deck at tt and code 238 (schematic core, 10 ns steps) with the 30 mV p-p ripple on
       one supply at a time gave 0.37 mV p-p with it on the generator alone and 3.87 with it on the column load
       and the three live columns. Within the load, the PMOS tails and their bias gave 4.38 and the NMOS inputs'
       drains 1.92, of opposite sign. The load biased the tails of all 61 columns from one diode, which with
       about 6 pF of tail gates put the pole of their gate node near 1.7 MHz; each comparator has its own
       diode, whose pole lies above 30 MHz.
     - The column load repeats each column's diode and switch reference (``cells/colload.spice``), which gave 2.51 mV
       p-p at 10 MHz and 0.170 at 1 MHz at tt (``signoff sim signoff/ashslope.toml supply --corner tt``), and 2.26 and
       2.76 mV p-p at 10 MHz at slow and fast in the clean-clone run of the row above; the OTA's phase margin fell from
       66.3 to 62.9 degrees at fast in that run. The same copies then split the rest as 1.89 mV p-p from the NMOS
       inputs' gate-drain capacitance, 0.46 from the PMOS side and 0.36 from the generator. Two more attempts were run
       on those copies and not taken: the load's NMOS inputs cascoded, gates at a ground-referenced 2.5 V, gave 0.82 mV
       p-p, and the comparator would need that cascode and its bias inside the headroom that a 2.2 V input leaves at
       2.97 V; 20 pF from the ramp line to ground gave 0.60 mV p-p, but the OTA then slews the line back at about 1.4
       V/us and does not finish the reset in the 0.96 us between conversions. The row stays missed.
   * - With the comparators extracted, the stability bench took about 27 minutes of CPU at the three corners, 1034 s
       at slow alone (``/usr/bin/time signoff sim signoff/ashslope.toml stability --corner slow -j 1``), against 76,
       250 and 59 s with the schematic comparators
     - Its 19 operating points started from 937 nodesets, saved from its own op. One op at slow still took 141
       Newton iterations, but 46 s of load time against 3 s for the 1100 iterations of gmin stepping without
       nodesets: ngspice's handling of a nodeset in each load grows with the node count, and the extracted
       comparators and the devices' inner nodes bring the deck to about 8900 nodes. The same ops also showed that the
       saved nodesets had left the set-reset latches of the calibration comparator and the three columns set, and
       an op from the default start left the start comparator's set, while an armed comparator below its INN is
       clear in a conversion.
     - The stability bench drops its nodesets and goes to gmin stepping at once in steps of 100 (``noopiter``,
       ``gminfactor=100``), and holds q and qb of every comparator at the clear state through 1 kOhm, which carry
       under 5 pA at the solution. At tt, slow and fast it then took 215, 224 and 187 s of one core with the phase
       margins unchanged to four digits or better (68.0373, 100.742 and 73.674 deg at tt), since the latch state
       does not enter the loops. Its first op, kept only to read the logic level and print the nodesets, went too: the
       level is read from its source, and at tt the bench then took 184 s with the same margins. The noise bench's nodesets, saved the same way, set all five latches too; its
       ops are few and fast (about 15 s a corner), and its latch states were not changed (``signoff/pending``).
   * - A clean-clone ``.ci/run`` of the commit "Pending: the supply row at 10 MHz listed under the row's own name as a
       note of the project's, since signoff fails a NAME:spec:ROW row under a stretch row, which gates nothing",
       run beside a clean-clone run of the landed head on the same 8 cores, failed: the whole circuit at slow had
       not finished after its 30-minute time-out, and five rows had no value there
     - At slow the first estimate from the generator's ramp landed on code 436, one above the lock code 435, so
       the search needed a second held-code run (2049 half counts at 435, 2051 at 434). With the extracted
       comparators a whole-circuit run costs about 1.5 times as much as with their schematic, and the two runs
       took 16 minutes of one core in a sign-off run alone; with the two CI runs sharing the cores they took more
       than 30.
     - The whole-circuit bench's time-out is 60 minutes, which leaves room for a machine at half this one's speed.
       The search itself is unchanged: it holds the loop's lock code by its rule, and a second run is what that
       rule costs when the estimate is one code high.
   * - The model bench's block runs at slow and fast ran at 3.3 V and 1.2 V, the supplies of tt
     - ngspice keeps the last definition of a parameter. The bench files that the model bench builds its decks
       from (``dac_sweep.sp``, ``model_gain.sp``, ``offset_levels.sp``, ``ramp_circuit.sp``) set vdd and vddl
       for tt after the corner's header, so the DAC table, the gain, the comparator trips and the transistor
       ramps took the corner's models and temperature but not its supplies (an op of the slow corner's ramp
       deck printed v(vdd) = 3.3 V). The whole-circuit bench already restated the corner's supplies at the end.
     - ``bench/model.py`` restates the corner's parameters at the end of every deck, as the sign-off's own
       decks do.
   * - With the drawn comparator the supply error at 10 MHz, a stretch row already missed, rose from 2.51, 2.26
       and 2.76 to 3.34, 3.05 and 3.57 mV p-p at tt, slow and fast, and at 1 MHz from 0.170, 0.151 and 0.196 to
       0.209, 0.208 and 0.243 mV p-p, still within its 0.8 mV p-p (sign-off run of the commit "Nodesets saved
       again from the extracted comparator's nodes; power bench prints the 90% column's power armed and after its
       trip; linecap puts drawn comparators on the line and prints one's whole load; snapshots of the reworked
       comparator")
     - Copies of that run's supply deck at tt and 10 MHz with one change each: the column load's wiring from INP
       to the NMOS pair's drains and VDD (1.71 fF a column, mostly to na, whose load resistor hangs from VDD)
       moved to VSS gave 2.75 mV p-p; its wiring to the PMOS pair's sources (4.39 fF) moved to VSS gave 3.26;
       the landed design's estimated line (6 fF a column to VSS, 3.2 Ohm) with the five drawn comparators on the
       line gave 2.79. So about 0.6 mV p-p of the rise comes from the INP wiring to na, nb and VDD in the 61
       columns, and about 0.3 from the five drawn comparators themselves.
     - Not fixed in this version, since the row misses its limit either way and holds out_of_reach with three
       recorded attempts. The remedy lies in the comparator's layout: the INP wiring kept apart from na and nb, or
       shielded from them by a VSS track, as the latch nodes are kept apart now; where in the cell the two couple
       was not traced.
       ``signoff/pending`` keeps the row with these figures.

2 Layout failures and fixes
---------------------------

The failures below were met while drawing ramp_core and the column comparator with their Magic scripts and checking
them with the kit's KLayout DRC deck and the LVS of the sign-off tool.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - getcell placed no device when the script was named on Magic's command line
     - Such a script runs before Magic opens its layout window, and the box stays in the last generated cell.
     - The script is fed to Magic on standard input, and the top cell is loaded again after each generated cell.
   * - A script error left Magic running on, and it wrote a GDS anyway
     - Commands read from standard input go on after an error.
     - The drawing runs inside one catch that ends Magic with exit code 1.
   * - The top plates of two abutting C_INT plates were 1.60 um apart, below the 1.64 um TopMetal1 spacing of rule
       TM1.b
     - Each plate's top metal stops 0.8 um inside its Metal5.
     - One TopMetal1 sheet covers the four top plates, flush with their edges, since all of them are on VSUM.
   * - The bottom gate contact of each 0.5 um gate held 0.074 um2 of Metal1, below the 0.09 um2 of rule M1.d
     - The generator draws a gate contact at both ends of every gate.
     - The gates are contacted at the top only (``botc 0``), where each gets its own Metal1 riser to its via.
   * - Metal2 ended flush with the Via1 of each tap strip (rule M2.c1)
     - The Metal2 riser started at the lower edge of the via.
     - The riser starts 0.1 um below the via.
   * - LVS refused the ramp_core schematic because it held ideal capacitors
     - The estimated wire loads CW1 to CW4 were still in the schematic.
     - They were removed, because the extracted netlist now carries the wiring of the core.
   * - The first drawn comparator was DRC-clean and matched its schematic, but its extracted netlist tripped 163.6,
       146.8 and 134.2 ns after the ramp crossed 0.6, 1.4 and 2.2 V, against 78.8, 71.3 and 62.4 ns for the
       schematic, and its equivalent trip spread 2.30 mV over those levels against 1.28 mV (offset bench, tt,
       nominal devices, ``signoff sim signoff/ashslope.toml offset --corner tt --samples 0``)
     - The latch nodes x and y and the output nodes w and o, whose swing sets the decision time, ran on Metal3
       tracks and Metal4 spines at the least spacing from their neighbours, and every channel held a track for
       nets whose stubs did not reach it, which lengthened the tracks. The coupling to the neighbours outweighed
       the rest of those nodes' load.
     - The floorplan was reworked: a channel holds only the nets whose stubs reach it, the quiet nets x, y, w and
       o keep 0.9 um from their neighbours on a track (1.35 um between two of them) and three columns between
       spines, and their drain columns sit 1.2 um from the next. The reworked cell trips after 104.7, 93.9 and
       82.1 ns, and its equivalent trip spreads 1.77 mV, in the same bench. The model and the whole circuit take
       the extracted comparator's own trips and delays, so the remaining difference from the schematic is carried
       into every figure rather than hidden.
   * - After the rework, two Metal2 stubs of one net that landed on the net's Metal3 track less than 0.45 um apart
       each drew a Via2, closer than the Via2 space
     - Each stub drew its own via where it met the track.
     - A stub that lands within 0.45 um of an earlier stub of its net on the same track shares that stub's via,
       joined to it by Metal2 along the track.

3 Comparator input pair
-----------------------

The calibrated full scale runs from the start comparator's trip at VREFL to the calibration comparator's trip
at VREFH, so the mismatch of the two trips moves it. At 0.6 V only the PMOS pair of the preamplifier conducts,
and the pair's own threshold mismatch then reaches the input unattenuated. Every later stage is divided by the
preamplifier gain, and the fold mirror (XML7 to XML10) is the largest of those at about 1 mV sigma.

The PMOS pair (XMP1, XMP2) and the current switch (XMP7) went from 8u/0.5u to 16u/1u, which keeps W/L and the
crossover of the current switch. The table below gives the gain and its cost. Mismatch figures are the sigma of
30 samples of the offset bench at tt (``signoff sim signoff/ashslope.toml offset --corner tt --samples 30``).
The equivalent trip is the delay at the real slope times the slope. Line capacitances come from ``make linecap``
at tt, over RAMP levels of 0.62 to 2.18 V, with the column load and five armed comparators on the line.

.. list-table::
   :header-rows: 1

   * - Figure
     - 8u/0.5u
     - 16u/1u
   * - Equivalent trip at 0.6 V, sigma
     - 4.12 mV
     - 2.21 mV
   * - Equivalent trip at 1.4 V, sigma
     - 2.58 mV
     - 1.48 mV
   * - Equivalent trip at 2.2 V, sigma
     - 2.65 mV
     - 2.65 mV
   * - Full-scale trip (2.2 V less 0.6 V), sigma
     - 5.19 mV (3.32 LSB)
     - 3.66 mV (2.34 LSB)
   * - Full-scale trip, worst sample from the mean
     - 10.6 mV (6.79 LSB)
     - 7.39 mV (4.73 LSB)
   * - Trip spread over 0.6 to 2.2 V, nominal, tt
     - 1.26 mV
     - 1.31 mV
   * - Gate area of XMP1, XMP2 and XMP7, one comparator
     - 12 um\ :sup:`2`
     - 48 um\ :sup:`2`
   * - Power, generator and one column (power bench, tt)
     - 0.833 mW
     - 0.833 mW
   * - RAMP to VDD, whole line, worst level
     - 689 fF
     - 502 fF
   * - RAMP to VDD, five comparators alone, worst level
     - 29.6 fF
     - 32.4 fF
   * - RAMP to ground, whole line
     - 1.89 to 3.29 pF
     - 2.00 to 2.76 pF
   * - RAMP to ground, five comparators alone
     - 141 to 211 fF
     - 192 to 343 fF
   * - Ramp deviation (ramp bench, tt)
     - 0.147 mV
     - 0.166 mV
   * - Supply error at 1 MHz (supply bench, tt)
     - 0.273 mV p-p
     - 0.192 mV p-p

The whole-line figures in the 16u/1u column also hold the column load's new input devices (NMOS 16u/1u in place of
10u/2u, PMOS 16u/1u in place of 4u/1u). The old load's PMOS tails left the linear region near 2.2 V and tied the
sources of its input devices to VDD, which gave the old worst case of 689 fF. A real comparator steers that
current to its NMOS side through XMP7 and shows no such rise, so the five comparators alone are the better guide
to one column's share. Scaled to 64 comparators, they give about 0.41 pF from RAMP to VDD, within the 0.9 pF
budget.

The calibration comparator at 2.2 V now sets the full-scale spread. Its NMOS pair (16u/1u) gives about 2.5 mV
sigma by itself, so the full scale still spreads 2.34 LSB sigma, against the 2 LSB limit of the full-scale row.

4 Logic flow failures and fixes
-------------------------------

The failures below were met while taking ashslope_ctrl through the kit's stock OpenROAD flow with ``flow/run.sh``.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Global placement stopped at 183% utilisation (GPL-0301) in a die of 150 um with a core of 110 um
     - The 186 flip-flops with asynchronous reset, about 49 um\ :sup:`2` each, make half of the 19,300 um\ :sup:`2`
       of cells.
     - A die of 260 um with a core of about 220 um, ``PLACE_DENSITY`` of 0.60.
   * - The flow took 1139 s of CPU, 203 s of it in global and 358 s in detailed routing
     - The platform's routing tracks miss the cells' 0.48 um site grid.
     - ``flow/make_tracks.tcl`` sets pitches of 0.48 and 0.42 um on Metal1 to Metal5 and ``flow/fastroute.tcl`` a
       layer adjustment of 0.3, which brought the flow to 465 s.
   * - Pin access took about 50 s of CPU in global routing and again in detailed routing
     - Abutting cells leave few access points to their pins.
     - One site of padding on either side of every cell, which brought the flow to about 280 s of CPU.
   * - The synthesis target period was not the clock's
     - The platform reads abc's period from the SDC with a pattern that finds only a ``set clk_period`` line or a
       literal ``-period``.
     - ``flow/constraint.sdc`` sets ``clk_period``.

5 Column power-down
-------------------

ashslope_ctrl lowers a column's EN one clock after it captures the trip, about four clocks after the trip, and
the comparator then powers down. The ramp bench had held every column armed through the ramp, so the power-down
was never on the measured ramp. Once its measured ramps took the logic's enables (the commit "Ramp bench:
measured ramps with each column's enable lowered after its capture ..."), three columns at VREFL + 512.5 LSB
moved the ramp by 2.47, 1.78 and 4.94 mV at tt, slow and fast, against 1.56 mV. At fast the 10, 50 and 90% run
also stopped with a timestep too small at the 50% column's power-down.

Two causes were found on copies of the ramp bench at fast (code 55, the three columns at 1.40078 V, 10 ns steps):

- Coupling in the drawn cell. enb ran beside vref (3.7 fF), enh and soft beside gpm (2.3 and 2.2 fF) and ready
  beside sp (0.9 fF). The enable edges lifted vref, the current switch handed its current to the input pair, and
  the line's far end rose 5 mV within 5 ns. With those capacitors taken out of the extracted netlist the rise was
  0.6 mV.
- The sequence. XMB1's turn-off stepped the tail gate gb down by 121 mV, and the tails collapsed in about 100 ns.
  Once the fading current fell below the 30 nA idle sinks on vref, vmid and sp, those sinks pulled the nodes down
  at their own rate, and sp carried the step onto the line through the gate-to-well capacitance of XMP1. The
  clamps on x, u, v and w stepped pa and na by tens of millivolts at once. The schematic comparator still moved the
  line by 2.03 mV.

The steps below were tried in that order, each judged by the one-input deviation (worse of RAMP and the far end,
every point of the window) on the same copies of the deck. The first rows take the comparator's schematic.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Comparator
     - Deviation at fast
   * - as drawn, columns held armed through the ramp
     - 0.52 mV
   * - schematic, as it was
     - 2.03 mV
   * - 100 fF MIM from gb to VBIAS, XMB1 at 0.5u, the PMOS-tail clamp and its soft node removed
     - 0.88 mV
   * - the same with 200 fF
     - 0.93 mV
   * - 100 fF, and the u, v and w clamps removed
     - 0.67 mV
   * - no MIM, a 2 nA fade sink of ten stacked 0.3u/24u devices, a dummy on gb driven by ready
     - 0.57 mV
   * - the sinks on vref, vmid and sp removed
     - 0.34 mV
   * - the x clamp removed
     - 0.31 mV (0.37 at tt, 0.50 at slow)
   * - the fade sink from a 1:20 mirror of a 30 nA sink, taken
     - 0.35 mV (0.31 at tt, 0.45 at slow)
   * - drawn, logic spines five columns from analog ones
     - not simulated; ready and qb kept 0.63 and 0.71 fF on vref
   * - drawn, ten columns, taken
     - 1.18 mV (1.02 at tt, 0.98 at slow)
   * - drawn, with a 60 fF MIM from gb to VBIAS as well and a 1:5 mirror
     - 1.24 mV (1.08 at tt, 1.04 at slow)
   * - drawn, without the dummy
     - 1.95 mV

A capacitor from gb to VBIAS did not help once the clamps and sinks were gone, and it draws each fading column's
fade current from VBIAS, which every column, the OTA and the mirror share, so it was not taken. A capacitor from
gb to VSS would instead be charged from VBIAS at every arming. Most of the drawn cell's remaining kick comes from
ready's rise: it reaches vref through 0.37 fF (without that capacitor the deviation with the MIM fell from 1.24 to
0.94 mV), and gb through the dummy's wiring, so that gb steps 59 mV up at fast instead of down.

The comparator now fades out over a few microseconds: gb is isolated by XMB1 (0.6u) and discharged by about
2 nA, a twentieth of a 30 nA sink through two small mirrors, and a dummy on gb driven by ready takes back XMB1's
charge. The clamp on the PMOS tails, the clamps on x, u, v and w and the idle sinks on vref, vmid and sp are gone,
and o is still cleared by ready. The floorplan keeps full-swing logic nets apart from the bias, input and tail
nets: a logic track sits 1.35 um from an analog one in a channel, and a logic spine ten columns (6 um) from an
analog spine of the same height. The ramp bench (``signoff sim signoff/ashslope.toml ramp``) then gave 1.02, 0.99
and 1.18 mV with the three columns at one input and 0.33, 0.46 and 0.30 mV at 10, 50 and 90% at tt, slow and fast
with 10 ns steps. With 5 ns steps the one-input figures moved by at most 0.04%, and with 20 ns, which the measured
runs now take, by at most 0.04% too. No measured run stops any more. The sign-off figures are in section 4 of the
datasheet.
