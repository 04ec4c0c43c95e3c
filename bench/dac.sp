ashslope dac bench
* ---------------------------------------------------------------
* dac.sp  calibration DAC through the reference buffer
* ---------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bias.spice
.include ../cells/miller.spice
.include ../cells/lshift_up.spice

.include dac_sweep.sp

.end
