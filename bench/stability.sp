* ashslope loop gains: refbuf, V-to-I and the OTA in reset
* ------------------------------------------------------------------
* stability.sp  loop probes at the ports that the parents join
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

* Generator as rampgen wires it, each loop opened by a probe
* Each probe is a voltage injection from the loop's low-impedance side (x) to its gate side (y).
XBIAS    vdd 0 iref vbias ibref ibvtoi ibmir ibota bias
XREF     vdd 0 vrefl ref_y vr ibref miller
VPREF    ref_y vr dc 0 ac 0
XDAC     vdd vddl 0 vr vdac low high high high high low low low low caldac
XCORE    vdd 0 vdac vtoi_y vres ota_y vsum ramp vrefl ibvtoi ibmir ibota ramp_core
VPVTOI   vtoi_y vres dc 0 ac 0
VPOTA    ota_y vsum dc 0 ac 0
XRST     vdd vddl 0 ramp vsum rst rstswitch
XBRST    rst high vddl 0 sg13g2_buf_1

* Ramp load: spare comparators, line and live columns, all armed
XSTART   vdd vddl 0 ramp vrefl en st vbias comparator
XCAL     vdd vddl 0 ramp vrefh en ct vbias comparator
XBEN     en high vddl 0 sg13g2_buf_1
XLOAD    vdd 0 ramp ramp_far vbias colload
VIN      in_src 0 1.40078
RIN      in_src in 1k
XCOL0    vdd vddl 0 ramp_far in en t0 vbias comparator
XCOL1    vdd vddl 0 ramp_far in en t1 vbias comparator
XCOL2    vdd vddl 0 ramp_far in en t2 vbias comparator

.control
set wr_singlescale
set wr_vecnames
op
print v(vr) v(vdac) v(vres) v(vsum) v(ramp)

alter @vpref[acmag] = 1
ac dec 20 1 1g
let t = -v(vr) / v(ref_y)
wrdata refbuf_loop.dat t
meas ac refbuf_dc_gain_db find vdb(t) at=1
alter @vpref[acmag] = 0

alter @vpvtoi[acmag] = 1
ac dec 20 1 1g
let t = -v(vres) / v(vtoi_y)
wrdata vtoi_loop.dat t
meas ac vtoi_dc_gain_db find vdb(t) at=1
alter @vpvtoi[acmag] = 0

alter @vpota[acmag] = 1
ac dec 20 1 1g
let t = -v(vsum) / v(ota_y)
wrdata ota_loop.dat t
meas ac ota_dc_gain_db find vdb(t) at=1
.endc

.end
