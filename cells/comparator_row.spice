* ---------------------------------------------------------------
* comparator_row.spice  three abutted column comparators
* ---------------------------------------------------------------
.subckt comparator_row VDD VDDL VSS INP VBIAS INN0 EN0 TRIP0 INN1 EN1 TRIP1 INN2 EN2 TRIP2

* columns at x = 0, 30 and 60 um, rails joined by abutment
X0 VDD VDDL VSS INP INN0 EN0 TRIP0 VBIAS comparator
X1 VDD VDDL VSS INP INN1 EN1 TRIP1 VBIAS comparator
X2 VDD VDDL VSS INP INN2 EN2 TRIP2 VBIAS comparator

.ends comparator_row
