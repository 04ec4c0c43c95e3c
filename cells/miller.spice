* ---------------------------------------------------------------
* miller.spice  two-stage Miller amplifier, PMOS input
* ---------------------------------------------------------------
.subckt miller VDD VSS INP INN OUT IBP

* bias and tail
XM1  IBP  IBP  VDD  VDD  sg13_hv_pmos w=4u  l=2u         $ diode for the 5 uA sink
XM2  tail IBP  VDD  VDD  sg13_hv_pmos w=4u  l=2u         $ 5 uA tail, 1:1

* input pair
* The pair sits in its own well tied to the tail, because a body at VDD lifts the source too far for the tail.
XM3  dn   INN  tail tail sg13_hv_pmos w=40u l=2u         $ large area for offset, 2.5 uA each
XM4  out1 INP  tail tail sg13_hv_pmos w=40u l=2u         $ large area for offset, 2.5 uA each

* mirror load
XM5  dn   dn   VSS  VSS  sg13_hv_nmos w=12u l=12u        $ low gm against the pair, low VGS for headroom
XM6  out1 dn   VSS  VSS  sg13_hv_nmos w=12u l=12u        $ low gm against the pair, low VGS for headroom

* output stage
XM7  OUT  out1 VSS  VSS  sg13_hv_nmos w=24u l=3u         $ same VGS as the load at 8x current
XM8  OUT  IBP  VDD  VDD  sg13_hv_pmos w=4u  l=2u  m=4    $ 20 uA, sources up to 15 uA of ladder current

* compensation
XR1  out1 cz   VSS       rppd         w=1u  l=120u       $ nulling zero near 3/gm of XM7, which the ladder current starves
XC1  cz   OUT            cap_cmim     w=36.5u l=36.5u    $ 2 pF Miller capacitor

.ends miller
