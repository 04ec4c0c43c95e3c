* ---------------------------------------------------------------
* vtoi.spice  V-to-I converter forcing VDAC onto R_V
* ---------------------------------------------------------------
.subckt vtoi VDD VSS VDAC VFB VRES IOUT IBP

* amplifier
XAMP  VDD VSS VDAC VFB GATE IBP miller

* pass device
XMP   IOUT GATE VRES VSS sg13_hv_nmos w=10u l=1u     $ 10 uA at about 0.2 V overdrive

* R_V, about 47.3 kOhm in four units
* The units are wide so that their random error stays well inside the IR mismatch budget.
XR1   VRES r1   VSS rppd w=4u l=181u                 $ quarter of R_V
XR2   r1   r2   VSS rppd w=4u l=181u                 $ quarter of R_V
XR3   r2   r3   VSS rppd w=4u l=181u                 $ quarter of R_V
XR4   r3   VSS  VSS rppd w=4u l=181u                 $ quarter of R_V

.ends vtoi
