* ---------------------------------------------------------------
* comparator.spice  continuous-time column comparator
* ---------------------------------------------------------------
.subckt comparator VDD VDDL VSS INP INN EN TRIP VBIAS

* enable shift
XUP VDD VDDL VSS EN enh enb lshift_up

* ---------------------------------------------------------------
* bias gate switching
* ---------------------------------------------------------------
* When EN falls the tail gates are isolated from VBIAS and discharged by about 2 nA, so the preamplifier
* fades out over a few microseconds and its charge reaches the ramp slowly. The dummy, driven by ready once
* the switch is open, takes back the charge that the switch leaves on gb, which would otherwise cut the tails
* by a step at once.
XMB1 VBIAS enh  gb   VSS sg13_hv_nmos w=0.6u l=0.6u  $ series switch, VGS reaches VDD
XMBD gb    ready gb  VSS sg13_hv_nmos w=0.3u l=0.6u  $ charge of XMB1 at its turn-off, VGS reaches VDD

* fade sink, a twentieth of 30 nA
XMB3 fp    VBIAS VSS VSS sg13_hv_nmos w=0.3u l=24u   $ about 1/160 of a unit
XMB4 fp    fp   VDD  VDD sg13_hv_pmos w=3u   l=2u    $ diode
XMB5 fg    fp   VDD  VDD sg13_hv_pmos w=0.3u l=4u    $ 1/20 of the diode
XMB6 fg    fg   VSS  VSS sg13_hv_nmos w=1u   l=2u    $ diode
XMB7 gb    fg   fade VSS sg13_hv_nmos w=1u   l=2u    $ sets the fade time
XMB2 fade  enb  VSS  VSS sg13_hv_nmos w=0.5u l=0.6u  $ discharge switch, VGS reaches VDD

* PMOS mirror reference
XMR1 gpm   gb   VSS  VSS sg13_hv_nmos w=1u   l=2u    $ quarter unit, 1.25 uA
XMR2 gpm   gpm  VDD  VDD sg13_hv_pmos w=2u   l=2u    $ diode

* ---------------------------------------------------------------
* idle levels
* ---------------------------------------------------------------
* A disabled comparator would otherwise leave its tail, mirror, fold and latch nodes to leakage, and the
* solver then lost its step at later trips and power-downs elsewhere on the line. The sinks stay connected,
* so that no switch moves their drains and kicks VBIAS. Each takes about 30 nA, at most 6% of a branch.
* vref, vmid and sp have none: once the fading current fell below a sink's, the sink pulled vref and with it
* sp down within a few hundred nanoseconds, and the gate-to-well capacitance of XMP1 carried that onto the
* ramp line. vref and vmid are held by their diodes, and sp follows vref through the current switch.
XMK2 sn    VBIAS VSS VSS sg13_hv_nmos w=0.3u l=24u
XMK3 sl    VBIAS VSS VSS sg13_hv_nmos w=0.3u l=24u
XMK9 x     VBIAS VSS VSS sg13_hv_nmos w=0.3u l=24u   $ pair with XMK10, no offset
XMK10 y    VBIAS VSS VSS sg13_hv_nmos w=0.3u l=24u
XMK4 nd    VBIAS VSS VSS sg13_hv_nmos w=0.3u l=24u
XMK8 sq    VBIAS VSS VSS sg13_hv_nmos w=0.3u l=24u

* ---------------------------------------------------------------
* blanking after arming
* ---------------------------------------------------------------
* ready is precharged to VDD while disabled and discharged by about 0.4 uA once armed. The output stage is
* held clear until ready falls below a threshold, 170 to 300 ns, so that the latch only reports after both
* input paths have woken. The release still falls inside the 320 ns between arming and the ramp's start.
XMW1 ready enh  VDD  VDD sg13_hv_pmos w=1u   l=0.5u  $ precharge, VGS reaches VDD
XMW2 ready enh  rsk  VSS sg13_hv_nmos w=0.5u l=0.6u  $ sink switch, VGS reaches VDD
XMW3 rsk   VBIAS VSS VSS sg13_hv_nmos w=0.3u l=4u    $ about 0.04 unit
XMW4 VSS   ready VSS VSS sg13_hv_nmos w=2u   l=2u    $ about 20 fF on ready

* ---------------------------------------------------------------
* preamplifier, NMOS pair
* ---------------------------------------------------------------
* The NMOS tail carries only what the current switch takes from the PMOS tail, so the sum of the
* two tails stays 10 uA and the gain changes little between crossing levels.
XMN1 na    INP  sn   VSS sg13_hv_nmos w=16u  l=1u    $ gm, W kept low for Cgd to VDD
XMN2 nb    INN  sn   VSS sg13_hv_nmos w=16u  l=1u    $ gm, W kept low for Cgd to VDD
XMN3 sn    nd   VSS  VSS sg13_hv_nmos w=8u   l=2u    $ 1:1 with the switch diode
XMN4 nd    nd   VSS  VSS sg13_hv_nmos w=8u   l=2u    $ switch diode
XRN1 VDD   na   VSS  rppd w=1u l=465u                $ 120 kOhm, mismatch share below 0.1 mV
XRN2 VDD   nb   VSS  rppd w=1u l=465u                $ 120 kOhm, mismatch share below 0.1 mV

* ---------------------------------------------------------------
* preamplifier, PMOS pair
* ---------------------------------------------------------------
* Wells are tied to the common source so that the gate-to-well capacitance of INP does not reach VDD.
XMP1 pa    INP  sp   sp  sg13_hv_pmos w=16u  l=1u    $ 16 um2 sets the offset at 0.6 V
XMP2 pb    INN  sp   sp  sg13_hv_pmos w=16u  l=1u    $ 16 um2 sets the offset at 0.6 V
XMP3 sp    gpm  VDD  VDD sg13_hv_pmos w=4u   l=2u    $ 2.5 uA
XMP4 sp    gpm  VDD  VDD sg13_hv_pmos w=4u   l=2u    $ 2.5 uA
XMP5 sp    gpm  VDD  VDD sg13_hv_pmos w=4u   l=2u    $ 2.5 uA
XMP6 sp    gpm  VDD  VDD sg13_hv_pmos w=4u   l=2u    $ 2.5 uA
XMP7 nd    vref sp   sp  sg13_hv_pmos w=16u  l=1u    $ current switch, same size as the pair

* switch reference
XMV1 vref  gpm  VDD  VDD sg13_hv_pmos w=0.8u l=2u    $ 0.5 uA
XMV2 vref  vref vmid VSS sg13_hv_nmos w=2u   l=1u    $ two diodes, about 1.45 V
XMV3 vmid  vmid VSS  VSS sg13_hv_nmos w=2u   l=1u    $ two diodes, about 1.45 V
XRP1 pa    VSS  VSS  rppd w=1u l=465u                $ 120 kOhm, higher gain balances the PMOS gm
XRP2 pb    VSS  VSS  rppd w=1u l=465u                $ 120 kOhm, higher gain balances the PMOS gm

* ---------------------------------------------------------------
* latch
* ---------------------------------------------------------------
* NMOS inputs
XML1 x     nb   sl   VSS sg13_hv_nmos w=8u   l=2u    $ area for offset, 1 uA each
XML2 y     na   sl   VSS sg13_hv_nmos w=8u   l=2u    $ area for offset, 1 uA each
XML3 sl    gb   VSS  VSS sg13_hv_nmos w=1.6u l=2u    $ 0.4 unit, 2 uA

* PMOS inputs folded onto x and y
XML4 u     pa   sq   sq  sg13_hv_pmos w=8u   l=2u    $ area for offset, 0.5 uA each
XML5 v     pb   sq   sq  sg13_hv_pmos w=8u   l=2u    $ area for offset, 0.5 uA each
XML6 sq    gpm  VDD  VDD sg13_hv_pmos w=1.6u l=2u    $ 1 uA
XML7 u     u    VSS  VSS sg13_hv_nmos w=1u   l=2u    $ fold diode
XML8 x     u    VSS  VSS sg13_hv_nmos w=2u   l=2u    $ gain of 2 matches the NMOS path current
XML9 v     v    VSS  VSS sg13_hv_nmos w=1u   l=2u    $ fold diode
XML10 y    v    VSS  VSS sg13_hv_nmos w=2u   l=2u    $ gain of 2 matches the NMOS path current

* loads, diode and cross-coupled
XML11 x    x    VDD  VDD sg13_hv_pmos w=1u   l=1u    $ diode
XML12 x    y    VDD  VDD sg13_hv_pmos w=1u   l=1u    $ cross, equal to diode for no hysteresis
XML13 y    y    VDD  VDD sg13_hv_pmos w=1u   l=1u    $ diode
XML14 y    x    VDD  VDD sg13_hv_pmos w=1u   l=1u    $ cross, equal to diode for no hysteresis

* ---------------------------------------------------------------
* output
* ---------------------------------------------------------------
* current comparison
XMO1 o     x    VDD  VDD sg13_hv_pmos w=0.25u l=1u    $ quarter of the x diode
XMO2 w     y    VDD  VDD sg13_hv_pmos w=0.25u l=1u    $ quarter of the y diode
XMO3 o     w    VSS  VSS sg13_hv_nmos w=1u   l=2u    $ mirror of the y side
XMO4 w     w    VSS  VSS sg13_hv_nmos w=1u   l=2u    $ mirror diode

* clear while disabled
* o stays clear until the blanking ends. The latch and fold nodes are left to the fading currents: clamps
* there stepped pa and na by tens of millivolts at once, and the input devices' gate-drain capacitance carried
* that onto the ramp line. The latch has no hysteresis, so it follows the inputs again at every arming.
XMC2 o     ready VSS VSS sg13_hv_nmos w=1u   l=0.6u  $ VGS reaches VDD

* set-reset latch, reset while EN is low
* Two inverters with ratioed set and reset devices leave no series node to float.
XMS1 qb    q    VDD  VDD sg13_hv_pmos w=0.5u l=1u    $ weaker than the set device
XMS2 qb    q    VSS  VSS sg13_hv_nmos w=1u   l=0.6u  $ VGS reaches VDD
XMS3 q     qb   VDD  VDD sg13_hv_pmos w=0.5u l=1u    $ weaker than the reset device
XMS4 q     qb   VSS  VSS sg13_hv_nmos w=1u   l=0.6u  $ VGS reaches VDD
XMS5 qb    o    VSS  VSS sg13_hv_nmos w=2u   l=0.6u  $ set, VGS reaches VDD
XMS6 q     enb  VSS  VSS sg13_hv_nmos w=2u   l=0.6u  $ reset, VGS reaches VDD

* trip shift
XDN VDD VDDL VSS q TRIP lshift_dn

.ends comparator
