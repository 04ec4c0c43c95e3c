* ashslope input-referred noise, estimated from .noise
* ------------------------------------------------------------------
* noise.sp  ramp noise at full scale and comparator noise at 1.4 V
* ------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate
* from small-signal .noise at two frozen operating points:
*
* 1. The ramp. The generator runs as rampgen wires it, at code 240, with the reset switch open. A
*    noiseless DC source at VSUM returns IR, trimmed by a slow noiseless loop so that RAMP rests at
*    1.4 V, and .noise sees the integrator as it is during a ramp. The ramp's error at count 1023
*    against its start is RAMP(T) - RAMP(0), whose spectrum is the output noise times
*    4 sin^2(pi f T) with T = 1023 x 20 ns. Below 1 kHz the calibration loop,
*    which moves one code a conversion, follows the slope, so the integral starts at 1 kHz.
* 2. The column comparator at its crossing, both inputs at 1.4 V through 1 kOhm, armed. The output
*    noise of each preamplifier half is integrated over all frequencies (its own pole limits it). The
*    latch weighs both halves equally, so their output noise adds in power and their gains add, and the
*    quotient is the comparator's input-referred noise. At some corners one half carries almost no
*    current at 1.4 V, and its gain then drops out of the sum.
*
* input_mv_rms is the power sum of the two.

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
.include ../cells/comparator.spice
.include ../cells/ramp_core.spice

.param vdd=3.3 vddl=1.2

* Supplies and references
VDD      vdd       0  {vdd}
VDDL     vddl      0  {vddl}
VREFL    refl_src  0  0.6
RREFL    refl_src  vrefl  50
VREFH    refh_src  0  2.2
RREFH    refh_src  vrefh  50
IREF     vdd       iref   10u
VHIGH    high      0  {vddl}
VLOW     low       0  0

* Generator as rampgen wires it, at code 240 (0 1111 0000), reset switch open
XBIAS    vdd 0 iref vbias ibref ibvtoi ibmir ibota bias
XREF     vdd 0 vrefl vr vr ibref miller
XDAC     vdd vddl 0 vr vdac low high high high high low low low low caldac
XCORE    vdd 0 vdac vres vres vsum vsum ramp vrefl ibvtoi ibmir ibota ramp_core
XRST     vdd vddl 0 ramp vsum low rstswitch
CW1      vdac   0 20f
CW2      ibota  0 30f
CW3      ibvtoi 0 30f
CW4      ibmir  0 30f
CW5      ibref  0 30f
CW6      vbias  0 50f

* Frozen ramp: IR returned at VSUM by a noiseless source that a slow noiseless loop trims until RAMP rests at
* 1.4 V. The trim loop's pole is near 0.2 mHz, so at 1 kHz and above the integrator is as it is during a ramp.
IRET     vdd   vsum  dc 1u
GRET     0     vsum  slow  hold  10u
RSLOW    ramp  slow  1g  noisy=0
CSLOW    slow  0     1u
VHOLD    hold  0     1.4
.nodeset v(vsum)=0.56 v(ramp)=1.4 v(slow)=1.4

* Ramp load: spare comparators, line and the three columns
XSTART   vdd vddl 0 ramp vrefl en st vbias comparator
XCAL     vdd vddl 0 ramp vrefh en ct vbias comparator
XBEN     en high vddl 0 sg13g2_buf_1
XLOAD    vdd 0 ramp ramp_far vbias colload
VINL     inl_src 0 0.76016
RINL     inl_src inl 1k
XCOL0    vdd vddl 0 ramp_far inl en t0 vbias comparator
VINH     inh_src 0 2.03984
RINH     inh_src inh 1k
XCOL2    vdd vddl 0 ramp_far inh en t2 vbias comparator

* Comparator under test at its crossing
VCP      cp_src 0 dc 1.40078 ac 1
RCP      cp_src cp 1k
VCN      cn_src 0 1.40078
RCN      cn_src cn 1k
XCOL1    vdd vddl 0 cp cn en t1 vbias comparator

* solver settings
* Every noise analysis solves its own operating point from scratch, and at the slow corner each fell back on
* gmin stepping. rshunt of 1e13 (0.1 pS a node) cut the slow run from about 4 to 1.2 minutes of CPU, with the
* input-referred noise the same to seven digits.
.options rshunt=1e13 itl1=400
* Every operating point also failed 100 Newton iterations from the default start, even at tt, before gmin
* stepping. The nodesets, saved from this deck's operating point at the corner, start every node at its solution;
* itl1=400 gives the slow corner's ops, which converge slowly from there, the iterations they need.
* Each corner has its own file, picked by the supply.
.if (vdd < 3.1)
.include noise_nodesets_slow.sp
.elseif (vdd > 3.5)
.include noise_nodesets_fast.sp
.else
.include noise_nodesets_tt.sp
.endif

.control
set wr_singlescale
set wr_vecnames

* Ramp operating point
op
* the operating point, read by make nodesets
set width=400
print all > op_all.txt
let ramp_rest = v(ramp)
let vsum_rest = v(vsum)
print ramp_rest vsum_rest

* Ramp noise at count 1023
noise v(ramp) VCP dec 20 1k 1g 1
setplot previous
let tramp = 1023 * 20n
let f = frequency
let s = onoise_spectrum * onoise_spectrum * 4 * sin(pi * f * tramp) * sin(pi * f * tramp)
let n = length(f)
let area = 0.5 * (s[1,n-1] + s[0,n-2]) * (f[1,n-1] - f[0,n-2])
let ramp_mv_rms = 1000 * sqrt(mean(area) * (n - 1))
set ramp_part = "$&ramp_mv_rms"

* Comparator noise, NMOS half then PMOS half
noise v(xcol1.na, xcol1.nb) VCP dec 20 1k 10g 1
setplot previous
let f = frequency
let s = onoise_spectrum * onoise_spectrum
let n = length(f)
let area = 0.5 * (s[1,n-1] + s[0,n-2]) * (f[1,n-1] - f[0,n-2])
let nmos_gain = onoise_spectrum[0] / inoise_spectrum[0]
let nmos_out_mv_rms = 1000 * sqrt(mean(area) * (n - 1))
set nmos_gain = "$&nmos_gain"
set nmos_part = "$&nmos_out_mv_rms"

noise v(xcol1.pb, xcol1.pa) VCP dec 20 1k 10g 1
setplot previous
let f = frequency
let s = onoise_spectrum * onoise_spectrum
let n = length(f)
let area = 0.5 * (s[1,n-1] + s[0,n-2]) * (f[1,n-1] - f[0,n-2])
let pmos_gain = onoise_spectrum[0] / inoise_spectrum[0]
let pmos_out_mv_rms = 1000 * sqrt(mean(area) * (n - 1))
set pmos_gain = "$&pmos_gain"
set pmos_part = "$&pmos_out_mv_rms"

let ramp_mv_rms = $ramp_part
let nmos_out_mv_rms = $nmos_part
let pmos_out_mv_rms = $pmos_part
let nmos_gain = $nmos_gain
let pmos_gain = $pmos_gain
let comparator_mv_rms = sqrt(nmos_out_mv_rms^2 + pmos_out_mv_rms^2) / (nmos_gain + pmos_gain)
let input_mv_rms = sqrt(ramp_mv_rms^2 + comparator_mv_rms^2)
print ramp_mv_rms nmos_gain nmos_out_mv_rms pmos_gain pmos_out_mv_rms comparator_mv_rms input_mv_rms
.endc

.end
