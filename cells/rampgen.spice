* ---------------------------------------------------------------
* rampgen.spice  ramp generator with bias, DAC and reset
* ---------------------------------------------------------------
.subckt rampgen VDD VDDL VSS VREFL IREF RAMP VBIAS RST D8 D7 D6 D5 D4 D3 D2 D1 D0

* bias
XBIAS VDD VSS IREF VBIAS IBREF IBVTOI IBMIR IBOTA bias

* reference buffer, unity gain
XREF  VDD VSS VREFL VR VR IBREF miller

* calibration DAC
XDAC  VDD VDDL VSS VR VDAC D8 D7 D6 D5 D4 D3 D2 D1 D0 caldac

* ramp core, both loops closed here
XCORE VDD VSS VDAC VRES VRES VSUM VSUM RAMP VREFL IBVTOI IBMIR IBOTA ramp_core

* integrator reset
XRST  VDD VDDL VSS RAMP VSUM RST rstswitch

* estimated wire loads
CW1   VDAC  VSS 20f                                  $ DAC to core route
CW2   IBOTA VSS 30f                                  $ bias lines across the generator
CW3   IBVTOI VSS 30f
CW4   IBMIR VSS 30f
CW5   IBREF VSS 30f
CW6   VBIAS VSS 50f

.ends rampgen
