* ashslope ramp core alone with its reset switch and ramp line
* ------------------------------------------------------------------
* core.sp  trimmed ramp of the ramp core and its line load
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
.include ../cells/vtoi.spice
.include ../cells/ramp_core.spice
.include ../cells/lshift_up.spice
.include ../cells/rstswitch.spice
.include ../cells/colload.spice

.param vdd=3.3 vddl=1.2
.param vdac=0.4725 release=2u

* Supplies, references and bias current
VDD      vdd       0  {vdd}
VDDL     vddl      0  {vddl}
VREFL    refl_src  0  0.6
RREFL    refl_src  vrefl  50
IREF     vdd       iref   10u

* DAC voltage
* The ladder's output resistance is one R-2R unit of rppd, 65 kOhm at typical.
VDAC     dac_src   0  {vdac}
XRDAC    dac_src   vdac   0  rppd w=2u l=500u

* Reset through a logic driver
* RST falls at count 0 and rises again after 1104 counts, as in a conversion.
VRSTS    rst_s     0  pwl(0 {vddl} {release} {vddl} {release + 0.5n} 0 {release + 22.08u} 0 {release + 22.0805u} {vddl})
XBRST    rst    rst_s  vddl 0 sg13g2_buf_1

* Bias, core with both loops closed, reset switch and line
* The diode stands in for the reference buffer's bias input, the only other load of the bias block.
XBIAS    vdd 0 iref vbias ibref ibvtoi ibmir ibota bias
XMREF    ibref ibref vdd vdd sg13_hv_pmos w=4u l=2u
XCORE    vdd 0 vdac vres vres vsum vsum ramp vrefl ibvtoi ibmir ibota ramp_core
XRST     vdd vddl 0 ramp vsum rst rstswitch
XLOAD    vdd 0 ramp ramp_far vbias colload

* Estimated wire loads of the bias lines, as in rampgen
CW2      ibota   0  30f
CW3      ibvtoi  0  30f
CW4      ibmir   0  30f
CW6      vbias   0  50f

.options method=gear reltol=1e-4 rshunt=1e12

* Trim
* The DAC voltage is scaled by the slope error of the last run, twice, so that the third run rises 1.6 V over
* 1023.5 counts. The slope is taken between counts 102 and 921, the ends of the fitted span.
.control
save v(ramp_far) v(rst)
let period = 20n
let target = 1.6 / (1023.5 * period)
let volts = 0.4725
let pass = 1
while pass <= 3
  alterparam vdac = $&volts
  reset
  tran 10n 24.5u
  meas tran early find v(ramp_far) at=4.04u
  meas tran late find v(ramp_far) at=20.42u
  let slope = (late - early) / (819 * period)
  if pass < 3
    let volts = volts * target / slope
  end
  let pass = pass + 1
end

let vdac_v = volts
let slope_error_pct = 100 * (slope / target - 1)
print vdac_v
print slope_error_pct
set wr_singlescale
set wr_vecnames
let ramp = v(ramp_far)
let rst = v(rst)
wrdata clean.dat ramp rst
.endc

.end
