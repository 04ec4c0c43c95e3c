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

* estimated wire loads
* The kit model of cap_cmim carries no plate parasitics, so the Metal5 bottom plate is added here.
CW1   RAMP VSS 80f                                            $ bottom plate to substrate, 8.5e3 um2 of Metal5
CW2   RAMP VSS 20f                                            $ OTA output route
CW3   VSUM VSS 30f                                            $ top plate, mirror output and OTA input routes
CW4   IV   VSS 20f                                            $ vtoi drain to mirror input route

.ends ramp_core
