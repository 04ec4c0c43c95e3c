* ---------------------------------------------------------------
* ramp_core.spice  V-to-I, mirror, OTA and integrating capacitor
* ---------------------------------------------------------------
.subckt ramp_core VDD VSS VDAC VFB VRES VINN VSUM RAMP VREFL IBVTOI IBMIR IBOTA

* current path
XVTOI VDD VSS VDAC VFB VRES IV IBVTOI vtoi
XMIR  VDD VSS IV VSUM IBMIR mirror

* integrator
XOTA  VDD VSS VREFL VINN RAMP IBOTA ota

* C_INT, 12.8 pF in four equal plates
XC1   VSUM RAMP cap_cmim w=46.15u l=46.15u                    $ 3.2 pF, bottom plate on RAMP
XC2   VSUM RAMP cap_cmim w=46.15u l=46.15u                    $ 3.2 pF, bottom plate on RAMP
XC3   VSUM RAMP cap_cmim w=46.15u l=46.15u                    $ 3.2 pF, bottom plate on RAMP
XC4   VSUM RAMP cap_cmim w=46.15u l=46.15u                    $ 3.2 pF, bottom plate on RAMP

.ends ramp_core
