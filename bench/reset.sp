* ashslope reset level of the integrator against VREFL
* ------------------------------------------------------------------
* reset.sp  integrator reset level, for the start comparator's margin
* ------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bias.spice
.include ../cells/miller.spice
.include ../cells/mirror.spice
.include ../cells/ota.spice
.include ../cells/lshift_up.spice
.include ../cells/lshift_dn.spice
.include ../cells/colload.spice
.include ../cells/caldac.spice
.include ../cells/vtoi.spice
.include ../cells/rstswitch.spice
.include ../cells/ramp_core.spice
.include ../cells/rampgen.spice

.param vdd=3.3 vddl=1.2

* Supplies and references
VDD      vdd       0  {vdd}
VDDL     vddl      0  {vddl}
VREFL    refl_src  0  0.6
RREFL    refl_src  vrefl  50
IREF     vdd       iref   10u
VHIGH    high      0  {vddl}
VLOW     low       0  0

* Generator in reset at code 240 (0 1111 0000), with the line load
XGEN     vdd vddl 0 vrefl iref ramp vbias rst low high high high high low low low low rampgen
XBRST    rst high vddl 0 sg13g2_buf_1
XLOAD    vdd 0 ramp ramp_far vbias colload

.options rshunt=1e12
.control
op
let reset_level_mv = 1000 * (v(ramp) - v(vrefl))
print reset_level_mv
.endc

.end
