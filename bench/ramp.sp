* ashslope ramp linearity with the full column load
* ------------------------------------------------------------------
* ramp.sp  trimmed ramp and its deviation from a straight line
* ------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bias.spice
.include ../cells/miller.spice
.include ../cells/ramp_core.spice
.include ../cells/vtoi.spice
.include ../cells/mirror.spice
.include ../cells/ota.spice
.include ../cells/lshift_up.spice
.include ../cells/lshift_dn.spice
.include ../cells/colload.spice
.include ramp_circuit.sp
.include column_enable.sp

* The logic arms the columns 16 counts before the release, at count 1136 of the conversion before.
.param supply_run=0 arm_lead=320n
.include ramp_trim.sp

.end
