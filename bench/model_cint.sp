* ------------------------------------------------------------------
* model_cint.sp  integrator released on a bench current at VSUM
* ------------------------------------------------------------------
.include $ROOT/cells/rstswitch.spice

.param vdd=3.3 vddl=1.2

* Supplies, reference and bias
VDD      vdd       0  {vdd}
VDDL     vddl      0  {vddl}
IREF     vdd       iref   10u
VREFL    refl_src  0  0.6
RREFL    refl_src  vrefl  50
XBIAS    vdd 0 iref vbias ibref ibvtoi ibmir ibota bias
XREF     vdd 0 vrefl vr vr ibref miller

* Core at the DAC's middle code
* VDAC is held at a working level, so that the V-to-I loop and the mirror run as in a conversion. The mirror's IR
* is the same in both runs and drops out of their difference, and ILOAD moves the integrator's current over the
* span of codes 0 to 511.
VDAC     vdac      0  0.48                      $ about code 256
XCORE    vdd 0 vdac vres vres vsum vsum ramp vrefl ibvtoi ibmir ibota ramp_core
ILOAD    vsum      0  0                         $ set by each run, drawn out of VSUM as the mirror draws

* Ramp line
* The OTA's dominant pole is at its output. Without the line it drives in the generator, the OTA rang for about
* 12 us after the release at the higher current.
XLOAD    vdd 0 ramp ramp_far vbias colload

* Reset released at 1 us
VRST     rst       0  pwl(0 {vddl} 1u {vddl} 1.0005u 0)
XRST     vdd vddl 0 ramp vsum rst rstswitch

.options method=gear reltol=1e-4 rshunt=1e12
