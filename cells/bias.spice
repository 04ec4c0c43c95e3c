* ---------------------------------------------------------------
* bias.spice  cascoded sinks and column bias from IREF
* ---------------------------------------------------------------
.subckt bias VDD VSS IREF VBIAS IBREF IBVTOI IBMIR IBOTA

* reference stack, two units of 5 uA
XM1   VBIAS VBIAS VSS   VSS sg13_hv_nmos w=4u l=2u  $ column unit, strong inversion
XM2   VBIAS VBIAS VSS   VSS sg13_hv_nmos w=4u l=2u  $ column unit, strong inversion
XM3   IREF  IREF  VBIAS VSS sg13_hv_nmos w=4u l=2u  $ cascode diode, sets VDS of the sinks to VBIAS
XM4   IREF  IREF  VBIAS VSS sg13_hv_nmos w=4u l=2u  $ cascode diode, sets VDS of the sinks to VBIAS

* VBIAS decoupling
* Kickback from 66 column tails lands on this line, so it is held by a MIM capacitor.
XC1   VBIAS VSS cap_cmim w=36.5u l=36.5u            $ 2 pF, bottom plate on VSS

* refbuf sink 5 uA
XM5   sref  VBIAS VSS   VSS sg13_hv_nmos w=4u l=2u  $ unit
XM6   IBREF IREF  sref  VSS sg13_hv_nmos w=4u l=2u  $ cascode, 4 % per volt without it

* vtoi sink 5 uA
XM7   svtoi VBIAS VSS   VSS sg13_hv_nmos w=4u l=2u  $ unit
XM8   IBVTOI IREF svtoi VSS sg13_hv_nmos w=4u l=2u  $ cascode

* mirror sink 5 uA
XM9   smir  VBIAS VSS   VSS sg13_hv_nmos w=4u l=2u  $ unit
XM10  IBMIR IREF  smir  VSS sg13_hv_nmos w=4u l=2u  $ cascode

* ota sink 10 uA
XM11  sota  VBIAS VSS   VSS sg13_hv_nmos w=4u l=2u  $ unit
XM12  sota  VBIAS VSS   VSS sg13_hv_nmos w=4u l=2u  $ unit
XM13  IBOTA IREF  sota  VSS sg13_hv_nmos w=4u l=2u  $ cascode
XM14  IBOTA IREF  sota  VSS sg13_hv_nmos w=4u l=2u  $ cascode

.ends bias
