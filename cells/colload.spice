* ---------------------------------------------------------------
* colload.spice  ramp line with the inputs of 61 columns
* ---------------------------------------------------------------
* ---------------------------------------------------------------
* line load of one drawn comparator
* ---------------------------------------------------------------
* The line is the comparators' INP rail, Metal5 1 um wide and 30 um a column (0.088 Ohm/sq). Its wiring
* capacitance per column is the INP net of the extracted comparator, split by the net on its other side:
* the PMOS and NMOS pairs' sources, the supply side (na, nb and VDD) and the rest. make linecap prints
* these from the extracted comparator (bench/linecap_split.py) beside the values below.
.param line_rail_ohm = 2.64
.param line_to_sp    = 4.12f
.param line_to_sn    = 1.26f
.param line_to_vdd   = 1.71f
.param line_to_vss   = 10.72f

.subckt colload VDD VSS NEAR FAR VBIAS

* Every input device has the size of the comparator's XMN1 or XMP1. A change there must be made here too,
* because this cell carries most of the ramp line's load. The current switch (XMP7 in the comparator) takes the
* PMOS tail current once the ramp passes its reference. Without it the tails leave saturation near the top of the
* ramp, tie the input devices' sources and wells to VDD, and couple the supply onto the line.

* Each column biases its own PMOS tails and current switch, as each comparator does: its diode and switch
* reference are repeated here once per column (m = columns in the segment), so that gpm and vref carry one
* comparator's load each. One diode for all 61 columns put the pole of gpm near 1.7 MHz: above it the tails' gate
* no longer followed VDD, their current took the supply ripple, and at 10 MHz the ripple on the columns' supply
* alone moved the ramp by 4.4 mV p-p.

* segment 1, 15 columns
RW1  NEAR l1   {15 * line_rail_ohm}
CW1  l1   VSS  {15 * line_to_vss}
CV1  l1   VDD  {15 * line_to_vdd}
CP1  l1   sp1  {15 * line_to_sp}
CN1  l1   sn1  {15 * line_to_sn}
XMR1A gpm1  VBIAS   VSS   VSS sg13_hv_nmos w=1u   l=2u m=15  $ each column's quarter-unit reference, 1.25 uA
XMR1B gpm1  gpm1    VDD   VDD sg13_hv_pmos w=2u   l=2u m=15  $ each column's diode for its PMOS tails
XMV1A vref1 gpm1    VDD   VDD sg13_hv_pmos w=0.8u l=2u m=15  $ each column's 0.5 uA switch reference
XMV1B vref1 vref1   vmid1 VSS sg13_hv_nmos w=2u   l=1u m=15  $ two diodes, about 1.45 V
XMV1C vmid1 vmid1   VSS   VSS sg13_hv_nmos w=2u   l=1u m=15  $ two diodes, about 1.45 V
XMN1 VDD  l1   sn1 VSS sg13_hv_nmos w=16u l=1u m=15     $ NMOS input devices of 15 columns
XMT1 sn1  VBIAS VSS VSS sg13_hv_nmos w=4u l=2u m=30    $ their 10 uA tails
XMP1 VSS  l1   sp1 sp1 sg13_hv_pmos w=16u l=1u m=15    $ PMOS input devices, wells on source
XMS1 VSS  vref1 sp1 sp1 sg13_hv_pmos w=16u l=1u m=15    $ their current switches
XMQ1 sp1  gpm1  VDD VDD sg13_hv_pmos w=4u l=2u m=60    $ their 10 uA tails

* segment 2, 15 columns
RW2  l1   l2   {15 * line_rail_ohm}
CW2  l2   VSS  {15 * line_to_vss}
CV2  l2   VDD  {15 * line_to_vdd}
CP2  l2   sp2  {15 * line_to_sp}
CN2  l2   sn2  {15 * line_to_sn}
XMR2A gpm2  VBIAS   VSS   VSS sg13_hv_nmos w=1u   l=2u m=15  $ each column's quarter-unit reference, 1.25 uA
XMR2B gpm2  gpm2    VDD   VDD sg13_hv_pmos w=2u   l=2u m=15  $ each column's diode for its PMOS tails
XMV2A vref2 gpm2    VDD   VDD sg13_hv_pmos w=0.8u l=2u m=15  $ each column's 0.5 uA switch reference
XMV2B vref2 vref2   vmid2 VSS sg13_hv_nmos w=2u   l=1u m=15  $ two diodes, about 1.45 V
XMV2C vmid2 vmid2   VSS   VSS sg13_hv_nmos w=2u   l=1u m=15  $ two diodes, about 1.45 V
XMN2 VDD  l2   sn2 VSS sg13_hv_nmos w=16u l=1u m=15     $ NMOS input devices of 15 columns
XMT2 sn2  VBIAS VSS VSS sg13_hv_nmos w=4u l=2u m=30    $ their 10 uA tails
XMP2 VSS  l2   sp2 sp2 sg13_hv_pmos w=16u l=1u m=15    $ PMOS input devices, wells on source
XMS2 VSS  vref2 sp2 sp2 sg13_hv_pmos w=16u l=1u m=15    $ their current switches
XMQ2 sp2  gpm2  VDD VDD sg13_hv_pmos w=4u l=2u m=60    $ their 10 uA tails

* segment 3, 15 columns
RW3  l2   l3   {15 * line_rail_ohm}
CW3  l3   VSS  {15 * line_to_vss}
CV3  l3   VDD  {15 * line_to_vdd}
CP3  l3   sp3  {15 * line_to_sp}
CN3  l3   sn3  {15 * line_to_sn}
XMR3A gpm3  VBIAS   VSS   VSS sg13_hv_nmos w=1u   l=2u m=15  $ each column's quarter-unit reference, 1.25 uA
XMR3B gpm3  gpm3    VDD   VDD sg13_hv_pmos w=2u   l=2u m=15  $ each column's diode for its PMOS tails
XMV3A vref3 gpm3    VDD   VDD sg13_hv_pmos w=0.8u l=2u m=15  $ each column's 0.5 uA switch reference
XMV3B vref3 vref3   vmid3 VSS sg13_hv_nmos w=2u   l=1u m=15  $ two diodes, about 1.45 V
XMV3C vmid3 vmid3   VSS   VSS sg13_hv_nmos w=2u   l=1u m=15  $ two diodes, about 1.45 V
XMN3 VDD  l3   sn3 VSS sg13_hv_nmos w=16u l=1u m=15     $ NMOS input devices of 15 columns
XMT3 sn3  VBIAS VSS VSS sg13_hv_nmos w=4u l=2u m=30    $ their 10 uA tails
XMP3 VSS  l3   sp3 sp3 sg13_hv_pmos w=16u l=1u m=15    $ PMOS input devices, wells on source
XMS3 VSS  vref3 sp3 sp3 sg13_hv_pmos w=16u l=1u m=15    $ their current switches
XMQ3 sp3  gpm3  VDD VDD sg13_hv_pmos w=4u l=2u m=60    $ their 10 uA tails

* segment 4, 16 columns
RW4  l3   FAR  {16 * line_rail_ohm}
CW4  FAR  VSS  {16 * line_to_vss}
CV4  FAR  VDD  {16 * line_to_vdd}
CP4  FAR  sp4  {16 * line_to_sp}
CN4  FAR  sn4  {16 * line_to_sn}
XMR4A gpm4  VBIAS   VSS   VSS sg13_hv_nmos w=1u   l=2u m=16  $ each column's quarter-unit reference, 1.25 uA
XMR4B gpm4  gpm4    VDD   VDD sg13_hv_pmos w=2u   l=2u m=16  $ each column's diode for its PMOS tails
XMV4A vref4 gpm4    VDD   VDD sg13_hv_pmos w=0.8u l=2u m=16  $ each column's 0.5 uA switch reference
XMV4B vref4 vref4   vmid4 VSS sg13_hv_nmos w=2u   l=1u m=16  $ two diodes, about 1.45 V
XMV4C vmid4 vmid4   VSS   VSS sg13_hv_nmos w=2u   l=1u m=16  $ two diodes, about 1.45 V
XMN4 VDD  FAR  sn4 VSS sg13_hv_nmos w=16u l=1u m=16     $ NMOS input devices of 16 columns
XMT4 sn4  VBIAS VSS VSS sg13_hv_nmos w=4u l=2u m=32    $ their 10 uA tails
XMP4 VSS  FAR  sp4 sp4 sg13_hv_pmos w=16u l=1u m=16    $ PMOS input devices, wells on source
XMS4 VSS  vref4 sp4 sp4 sg13_hv_pmos w=16u l=1u m=16    $ their current switches
XMQ4 sp4  gpm4  VDD VDD sg13_hv_pmos w=4u l=2u m=64    $ their 10 uA tails

.ends colload
