* ------------------------------------------------------------------
* model_gain.sp  ramp core in reset with VDAC and R_V forced
* ------------------------------------------------------------------
.param vdd=3.3 vddl=1.2

* Supplies, reference and bias
VDD      vdd       0  {vdd}
IREF     vdd       iref   10u
VREFL    refl_src  0  0.6
RREFL    refl_src  vrefl  50
XBIAS    vdd 0 iref vbias ibref ibvtoi ibmir ibota bias
XREF     vdd 0 vrefl vr vr ibref miller

* Core in reset
* VSWITCH stands where the reset switch joins RAMP to VSUM, so that it carries IR. RFORCE is open until the
* control block closes it to force the R_V node.
VDAC     vdac      0  0.48
XCORE    vdd 0 vdac vres vres vsum vsum ramp vrefl ibvtoi ibmir ibota ramp_core
VSWITCH  ramp      vsum   0
VFORCE   vforce    0  0.48
RFORCE   vforce    vres   1e12

.options rshunt=1e13
