* ashslope supply rejection: ramp with and without 30 mV p-p on VDD
* ------------------------------------------------------------------
* supply.sp  trimmed ramp, clean and with supply ripple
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
.include columns_armed.sp

.param supply_run=1
.include ramp_trim.sp

.end
