* ---------------------------------------------------------------
* mirror.spice  cascode mirrors from IV to IR
* ---------------------------------------------------------------
.subckt mirror VDD VSS IIN ISUM IBP

* cascode gate bias
XMB1  IBP   IBP  VDD VDD sg13_hv_pmos w=2.4u l=4u              $ VDD-referred PMOS cascode gate, 5 uA
XMB2  VBCN  IBP  VDD VDD sg13_hv_pmos w=2.4u l=4u              $ copies IBP into the NMOS bias
XMB3  VBCN  VBCN VSS VSS sg13_hv_nmos w=2u   l=3.5u            $ Vgs of a unit cascode plus 0.3 V

* PMOS 1:1, input side
XMP1  PIN   IIN  VDD VDD sg13_hv_pmos w=16u  l=5u              $ 2 x 80 um2 per side for 0.3% sigma
XMP2  PIN   IIN  VDD VDD sg13_hv_pmos w=16u  l=5u              $ matched unit
XMPC1 IIN   IBP  PIN VDD sg13_hv_pmos w=20u  l=1u              $ low Vdsat cascode

* PMOS 1:1, output side
XMP3  POUT  IIN  VDD VDD sg13_hv_pmos w=16u  l=5u              $ matched unit
XMP4  POUT  IIN  VDD VDD sg13_hv_pmos w=16u  l=5u              $ matched unit
XMPC2 NIN   IBP  POUT VDD sg13_hv_pmos w=20u  l=1u             $ low Vdsat cascode

* NMOS 10:1, input side
XMN1  NSIN  NIN  VSS VSS sg13_hv_nmos w=14u  l=28u             $ unit, 392 um2 for 0.3% sigma of 10:1
XMN2  NSIN  NIN  VSS VSS sg13_hv_nmos w=14u  l=28u             $ matched unit
XMN3  NSIN  NIN  VSS VSS sg13_hv_nmos w=14u  l=28u             $ matched unit
XMN4  NSIN  NIN  VSS VSS sg13_hv_nmos w=14u  l=28u             $ matched unit
XMN5  NSIN  NIN  VSS VSS sg13_hv_nmos w=14u  l=28u             $ matched unit
XMN6  NSIN  NIN  VSS VSS sg13_hv_nmos w=14u  l=28u             $ matched unit
XMN7  NSIN  NIN  VSS VSS sg13_hv_nmos w=14u  l=28u             $ matched unit
XMN8  NSIN  NIN  VSS VSS sg13_hv_nmos w=14u  l=28u             $ matched unit
XMN9  NSIN  NIN  VSS VSS sg13_hv_nmos w=14u  l=28u             $ matched unit
XMN10 NSIN  NIN  VSS VSS sg13_hv_nmos w=14u  l=28u             $ matched unit
XMNC1 NIN   VBCN NSIN VSS sg13_hv_nmos w=40u l=1u ng=10        $ ten unit cascodes in one device

* NMOS 10:1, output side
XMN11 NSOUT NIN  VSS VSS sg13_hv_nmos w=14u  l=28u             $ matched unit
XMNC2 ISUM  VBCN NSOUT VSS sg13_hv_nmos w=4u l=1u              $ unit cascode, same density as input side

.ends mirror
