* ---------------------------------------------------------------
* ota.spice  PMOS-input folded-cascode integrator OTA
* ---------------------------------------------------------------
.subckt ota VDD VSS VINP VINN OUT IBP

* bias
XMB1  IBP   IBP  VDD  VDD   sg13_hv_pmos w=8u   l=2u           $ tail reference, 10 uA
XMB2  VBN   IBP  VDD  VDD   sg13_hv_pmos w=2u   l=2u           $ 2.5 uA into the fold reference
XMB3  VBN   VBN  VSS  VSS   sg13_hv_nmos w=4u   l=4u           $ fold reference, 1/13 of a fold device
XMB4  VBCN  IBP  VDD  VDD   sg13_hv_pmos w=2u   l=2u           $ 2.5 uA into the NMOS cascode bias
XMB5  VBCN  VBCN VSS  VSS   sg13_hv_nmos w=2u   l=7u           $ cascode Vgs plus 0.3 V
XMB6  VBCP  VBCP VDD  VDD   sg13_hv_pmos w=1u   l=1.4u         $ VDD-referred PMOS cascode bias
XMB7  VBCP  VBN  VSS  VSS   sg13_hv_nmos w=4u   l=4u           $ 2.5 uA out of the PMOS cascode bias

* tail and input pair
XMT   TAIL  IBP  VDD  VDD   sg13_hv_pmos w=44u  l=2u ng=4      $ 5.5 x reference, 55 uA
XM1   F1    VINP TAIL TAIL  sg13_hv_pmos w=240u l=0.5u ng=24   $ weak inversion for gm, 120 um2 for offset
XM2   F2    VINN SHIFT SHIFT sg13_hv_pmos w=240u l=0.5u ng=24  $ matched to XM1
XR1   TAIL  SHIFT VSS rppd w=2u l=11u                          $ 27.5 uA x 1.45 kOhm puts VSUM 40 mV below VINP

* folding sinks
XMF1  F1    VBN  VSS  VSS   sg13_hv_nmos w=52u  l=4u ng=4      $ 32.5 uA, long for ro and offset
XMF2  F2    VBN  VSS  VSS   sg13_hv_nmos w=52u  l=4u ng=4      $ matched to XMF1

* fold clamps
* The diodes hold a starved fold node near 1 V. Without them the tail rises until the other input
* conducts, and the slew out of the rail falls to less than half.
XMC1  F1    F1   VSS  VSS   sg13_hv_nmos w=2u   l=1u           $ off at the normal 0.3 V fold level
XMC2  F2    F2   VSS  VSS   sg13_hv_nmos w=2u   l=1u           $ matched to XMC1

* NMOS cascodes
XMNC1 D1    VBCN F1   VSS   sg13_hv_nmos w=30u  l=1.5u ng=2    $ low Vdsat for the output low swing
XMNC2 OUT   VBCN F2   VSS   sg13_hv_nmos w=30u  l=1.5u ng=2    $ matched to XMNC1

* PMOS cascode mirror load
XMP1  P1    D1   VDD  VDD   sg13_hv_pmos w=20u  l=1u           $ 5 uA, short L keeps the mirror pole high
XMP2  P2    D1   VDD  VDD   sg13_hv_pmos w=20u  l=1u           $ matched to XMP1
XMPC1 D1    VBCP P1   P1    sg13_hv_pmos w=10u  l=1u           $ well on source
XMPC2 OUT   VBCP P2   P2    sg13_hv_pmos w=10u  l=1u           $ well on source keeps the drain junction off VDD

.ends ota
