* ashslope comparator trips on one ramp, codes from the start and calibration trips
* ---------------------------------------------------------------
* trips.sp  start, calibration and column comparators on one ramp
* ---------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/lshift_up.spice
.include ../cells/lshift_dn.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/colload.spice

.param vdd=3.3 vddl=1.2

* solver settings
* Between the trips the ramp is a straight line, so steps may grow to 20 ns as in the offset bench.
.options method=gear reltol=1e-4 trtol=1 rshunt=1e12

* ---------------------------------------------------------------
* ramp
* ---------------------------------------------------------------
* The nominal slope, 78.125 mV/us, from 40 mV below VREFL as after a reset. The source resistance stands for
* the OTA's closed-loop output, about 1/gm of its input pair (27.5 uA a side in weak inversion), and the
* line with the inputs of the other 61 columns lies between it and the live columns, as in the generator.
.param tarm   = 1u
.param tstart = 2u
.param vstart = 0.56
.param vend   = 2.28
.param slope  = 78.125e3
.param tend   = {tstart + (vend - vstart) / slope}
.csparam tstop = {tend + 0.3u}
.csparam tarm_c = {tarm}
.csparam tend_c = {tend}

VRAMP  ramp_src  0  pwl(0 {vstart} {tstart} {vstart} {tend} {vend})
RRAMP  ramp_src  ramp  1.2k

* ---------------------------------------------------------------
* supplies, references and bias
* ---------------------------------------------------------------
VDD    vdd    0  {vdd}
VDDL   vddl   0  {vddl}
* the 50% column's own supplies, for its power armed and after its trip
VDDC1  vdd_c1  0  {vdd}
VDDLC1 vddl_c1 0  {vddl}
IREF   vdd    iref  10u
XBIAS  vdd 0 iref vbias ibref ibvtoi ibmir ibota bias

* bias loads
* The generator's other consumers of the bias block hang on its sinks as PMOS diodes.
XLR    ibref  ibref  vdd vdd sg13_hv_pmos w=4u l=2u
XLV    ibvtoi ibvtoi vdd vdd sg13_hv_pmos w=4u l=2u
XLM    ibmir  ibmir  vdd vdd sg13_hv_pmos w=4u l=2u
XLO    ibota  ibota  vdd vdd sg13_hv_pmos w=8u l=2u

* references and column inputs, k = 102, 512 and 921
VREFL  refl_src  0  0.6
RREFL  refl_src  vrefl  50
VREFH  refh_src  0  2.2
RREFH  refh_src  vrefh  50
VIN0   in0_src   0  0.76016
RIN0   in0_src   in0  1k
VIN1   in1_src   0  1.40078
RIN1   in1_src   in1  1k
VIN2   in2_src   0  2.03984
RIN2   in2_src   in2  1k

* arming
VENS   en_s   0  pwl(0 0 {tarm} 0 {tarm + 0.5n} {vddl})
XBEN   en     en_s  vddl 0 sg13g2_buf_1

* ---------------------------------------------------------------
* comparators
* ---------------------------------------------------------------
XLOAD  vdd 0 ramp ramp_far vbias colload
XSTART vdd vddl 0 ramp     vrefl en starttrip vbias comparator
XCAL   vdd vddl 0 ramp     vrefh en caltrip   vbias comparator
XCOL0  vdd vddl 0 ramp_far in0   en trip0     vbias comparator
XCOL1  vdd_c1 vddl_c1 0 ramp_far in1 en trip1 vbias comparator
XCOL2  vdd vddl 0 ramp_far in2   en trip2     vbias comparator

* ---------------------------------------------------------------
* codes
* ---------------------------------------------------------------
.control
save v(ramp) v(starttrip) v(caltrip) v(trip0) v(trip1) v(trip2) v(vddl) v(vdd_c1) i(vddc1) i(vddlc1)
tran 2n $&tstop 0 20n

meas tran vlogic find v(vddl) at=1u
let half = vlogic / 2
meas tran tstart when v(starttrip)=$&half rise=1
meas tran tcal when v(caltrip)=$&half rise=1
meas tran tcol0 when v(trip0)=$&half rise=1
meas tran tcol1 when v(trip1)=$&half rise=1
meas tran tcol2 when v(trip2)=$&half rise=1

* code = 1024 (t_column - t_start) / (t_cal - t_start), against k + 0.5
let span = tcal - tstart
let code_102 = 1024 * (tcol0 - tstart) / span
let code_512 = 1024 * (tcol1 - tstart) / span
let code_921 = 1024 * (tcol2 - tstart) / span
let error_102 = code_102 - 102.5
let error_512 = code_512 - 512.5
let error_921 = code_921 - 921.5

* signed worst
let code_error_lsb = error_102
if abs(error_512) > abs(code_error_lsb)
  let code_error_lsb = error_512
end
if abs(error_921) > abs(code_error_lsb)
  let code_error_lsb = error_921
end
let span_counts = span / 20n

print span_counts code_102 code_512 code_921
print code_error_lsb

* The 50% column's power, armed from 0.5 us after EN rises to 0.3 us before its trip, and tripped from 0.3 us
* after its trip to the end of the ramp
meas tran vcolumn find v(vdd_c1) at=1u
let armed_from = tarm_c + 0.5u
let armed_to = tcol1 - 0.3u
let tripped_from = tcol1 + 0.3u
meas tran i_armed avg i(vddc1) from=$&armed_from to=$&armed_to
meas tran il_armed avg i(vddlc1) from=$&armed_from to=$&armed_to
meas tran i_tripped avg i(vddc1) from=$&tripped_from to=$&tend_c
meas tran il_tripped avg i(vddlc1) from=$&tripped_from to=$&tend_c
let column_armed_uw = -1e6 * (i_armed * vcolumn + il_armed * vlogic)
let column_tripped_uw = -1e6 * (i_tripped * vcolumn + il_tripped * vlogic)
print column_armed_uw column_tripped_uw
.endc

.end
