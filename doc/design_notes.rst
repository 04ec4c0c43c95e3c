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

2 Layout failures and fixes
---------------------------

The failures below were met while drawing ramp_core with the Magic script and checking it with the kit's KLayout DRC
deck and the LVS of the sign-off tool.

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
