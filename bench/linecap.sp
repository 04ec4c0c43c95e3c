* ashslope ramp line capacitance, total and to VDD
* ---------------------------------------------------------------
* linecap.sp  ramp line capacitance at 1 MHz over the ramp levels
* ---------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/lshift_up.spice
.include ../cells/lshift_dn.spice
.include ../cells/comparator.spice
.include ../cells/colload.spice
.include ../build/linecap/comparator_drawn.spice

.param vdd=3.3 vddl=1.2 level=1.4 probe=0
.options method=gear reltol=1e-4 rshunt=1e12

* ---------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------
* probe = 0 puts the AC source on VDD and reads the current it drives into the held line, probe = 1 puts
* it on the line and reads the line's whole load.
VDD   vdd   0 dc {vdd} ac {1-probe}
VDDL  vddl  0 {vddl}
IB    vdd   vbias 5u
XMD   vbias vbias 0 0 sg13_hv_nmos w=4u l=2u  $ stands in for the bias block diode

* ---------------------------------------------------------------
* line and its comparators, all armed
* ---------------------------------------------------------------
* The start, calibration and three columns are the extracted comparator; colload stands for the other columns.
VRAMP ramp  0 dc {level} ac {probe}
VEN   en    0 {vddl}
VREFL vrefl 0 0.6
VREFH vrefh 0 2.2
VIN0  in0   0 0.76016
VIN1  in1   0 1.40078
VIN2  in2   0 2.03984

XLOAD  vdd 0 ramp ramp_far vbias colload
XSTART vdd vddl 0 ramp     vrefl en start vbias comparator_drawn
XCAL   vdd vddl 0 ramp     vrefh en cal   vbias comparator_drawn
XCOL0  vdd vddl 0 ramp_far in0   en trip0 vbias comparator_drawn
XCOL1  vdd vddl 0 ramp_far in1   en trip1 vbias comparator_drawn
XCOL2  vdd vddl 0 ramp_far in2   en trip2 vbias comparator_drawn

* one comparator, schematic and extracted
* Each sits on a source of its own, so that the difference of their loads is the drawn comparator's wiring on
* INP, which colload adds per column. column_ff is the drawn comparator's whole load on the line.
VONES  ones  0 dc {level} ac {probe}
VONED  oned  0 dc {level} ac {probe}
XONES  vdd vddl 0 ones vrefh en trips vbias comparator
XONED  vdd vddl 0 oned vrefh en tripd vbias comparator_drawn

* ---------------------------------------------------------------
* levels
* ---------------------------------------------------------------
* The levels stay 20 mV clear of every comparator's INN, so that no latch sits at its balance point.
.control
compose levels values 0.62 0.8 1.0 1.2 1.38 1.6 1.8 2.0 2.18
let to_vdd_ff = vector(9)
let total_ff = vector(9)
let wiring_ff = vector(9)
let column_ff = vector(9)
let index = 0
while index < 9
  let level = levels[index]
  alterparam level = $&level
  alterparam probe = 0
  reset
  ac lin 1 1e6 1e6
  let to_vdd_ff[index] = 1e15*abs(imag(i(vramp)))/(2*pi*1e6)
  alterparam probe = 1
  reset
  ac lin 1 1e6 1e6
  let total_ff[index] = 1e15*abs(imag(i(vramp)))/(2*pi*1e6)
  let column_ff[index] = 1e15*abs(imag(i(voned)))/(2*pi*1e6)
  let wiring_ff[index] = 1e15*(abs(imag(i(voned))) - abs(imag(i(vones))))/(2*pi*1e6)
  destroy all
  let index = index + 1
end
print levels to_vdd_ff total_ff column_ff wiring_ff
let to_vdd_ff_worst = vecmax(to_vdd_ff)
let total_ff_worst = vecmax(total_ff)
let column_ff_worst = vecmax(column_ff)
let wiring_ff_mean = mean(wiring_ff)
print to_vdd_ff_worst total_ff_worst column_ff_worst wiring_ff_mean
.endc

.end
