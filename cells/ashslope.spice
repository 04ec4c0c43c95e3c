* ---------------------------------------------------------------
* ashslope.spice  ramp generator with start and calibration comparators
* ---------------------------------------------------------------
.subckt ashslope VDD VDDL VSS VREFL VREFH IREF RAMP VBIAS RST D8 D7 D6 D5 D4 D3 D2 D1 D0 CALEN STARTTRIP CALTRIP

XGEN   VDD VDDL VSS VREFL IREF RAMP VBIAS RST D8 D7 D6 D5 D4 D3 D2 D1 D0 rampgen

* spare column comparators
XSTART VDD VDDL VSS RAMP VREFL CALEN STARTTRIP VBIAS comparator
XCAL   VDD VDDL VSS RAMP VREFH CALEN CALTRIP VBIAS comparator

.ends ashslope
