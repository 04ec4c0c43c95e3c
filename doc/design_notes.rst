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
