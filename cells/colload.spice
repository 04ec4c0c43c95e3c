* ---------------------------------------------------------------
* colload.spice  ramp line with the inputs of 61 columns
* ---------------------------------------------------------------
.subckt colload VDD VSS NEAR FAR VBIAS

* PMOS tail bias, as in each comparator
XMR1  gpm  VBIAS VSS VSS sg13_hv_nmos w=2u l=2u          $ half unit, 2.5 uA
XMR2  gpm  gpm   VDD VDD sg13_hv_pmos w=4u l=2u          $ diode for the PMOS tails

* current switch reference, as in each comparator
XMV1  vref gpm   VDD  VDD sg13_hv_pmos w=0.8u l=2u       $ 0.5 uA
XMV2  vref vref  vmid VSS sg13_hv_nmos w=2u   l=1u       $ two diodes, about 1.45 V
XMV3  vmid vmid  VSS  VSS sg13_hv_nmos w=2u   l=1u       $ two diodes, about 1.45 V

* Every input device has the size of the comparator's XMN1 or XMP1. A change there must be made here too,
* because this cell carries most of the ramp line's load. The current switch (XMP7 in the comparator) takes the
* PMOS tail current once the ramp passes its reference. Without it the tails leave saturation near the top of the
* ramp, tie the input devices' sources and wells to VDD, and couple the supply onto the line.

* segment 1, 15 columns
* Metal2 line over 16 columns: 480 um at 0.1 Ohm/sq and 0.2 fF/um, an estimated wire load.
RW1  NEAR l1   48
CW1  l1   VSS  96f
XMN1 VDD  l1   sn1 VSS sg13_hv_nmos w=16u l=1u m=15     $ NMOS input devices of 15 columns
XMT1 sn1  VBIAS VSS VSS sg13_hv_nmos w=4u l=2u m=30    $ their 10 uA tails
XMP1 VSS  l1   sp1 sp1 sg13_hv_pmos w=16u l=1u m=15    $ PMOS input devices, wells on source
XMS1 VSS  vref sp1 sp1 sg13_hv_pmos w=16u l=1u m=15    $ their current switches
XMQ1 sp1  gpm  VDD VDD sg13_hv_pmos w=4u l=2u m=60    $ their 10 uA tails

* segment 2, 15 columns
* Metal2 line over 16 columns: 480 um at 0.1 Ohm/sq and 0.2 fF/um, an estimated wire load.
RW2  l1   l2   48
CW2  l2   VSS  96f
XMN2 VDD  l2   sn2 VSS sg13_hv_nmos w=16u l=1u m=15     $ NMOS input devices of 15 columns
XMT2 sn2  VBIAS VSS VSS sg13_hv_nmos w=4u l=2u m=30    $ their 10 uA tails
XMP2 VSS  l2   sp2 sp2 sg13_hv_pmos w=16u l=1u m=15    $ PMOS input devices, wells on source
XMS2 VSS  vref sp2 sp2 sg13_hv_pmos w=16u l=1u m=15    $ their current switches
XMQ2 sp2  gpm  VDD VDD sg13_hv_pmos w=4u l=2u m=60    $ their 10 uA tails

* segment 3, 15 columns
* Metal2 line over 16 columns: 480 um at 0.1 Ohm/sq and 0.2 fF/um, an estimated wire load.
RW3  l2   l3   48
CW3  l3   VSS  96f
XMN3 VDD  l3   sn3 VSS sg13_hv_nmos w=16u l=1u m=15     $ NMOS input devices of 15 columns
XMT3 sn3  VBIAS VSS VSS sg13_hv_nmos w=4u l=2u m=30    $ their 10 uA tails
XMP3 VSS  l3   sp3 sp3 sg13_hv_pmos w=16u l=1u m=15    $ PMOS input devices, wells on source
XMS3 VSS  vref sp3 sp3 sg13_hv_pmos w=16u l=1u m=15    $ their current switches
XMQ3 sp3  gpm  VDD VDD sg13_hv_pmos w=4u l=2u m=60    $ their 10 uA tails

* segment 4, 16 columns
* Metal2 line over 16 columns: 480 um at 0.1 Ohm/sq and 0.2 fF/um, an estimated wire load.
RW4  l3   FAR  48
CW4  FAR  VSS  96f
XMN4 VDD  FAR  sn4 VSS sg13_hv_nmos w=16u l=1u m=16     $ NMOS input devices of 16 columns
XMT4 sn4  VBIAS VSS VSS sg13_hv_nmos w=4u l=2u m=32    $ their 10 uA tails
XMP4 VSS  FAR  sp4 sp4 sg13_hv_pmos w=16u l=1u m=16    $ PMOS input devices, wells on source
XMS4 VSS  vref sp4 sp4 sg13_hv_pmos w=16u l=1u m=16    $ their current switches
XMQ4 sp4  gpm  VDD VDD sg13_hv_pmos w=4u l=2u m=64    $ their 10 uA tails

.ends colload
