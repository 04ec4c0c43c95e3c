* ashslope comparator trip level and delay against crossing level
* ---------------------------------------------------------------
* offset.sp  comparator trip level and delay testbench
* ---------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/lshift_up.spice
.include ../cells/lshift_dn.spice

.include offset_levels.sp

.end
