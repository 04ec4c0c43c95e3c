* ------------------------------------------------------------------
* ramp_circuit.sp  generator with its full column load, code from params
* ------------------------------------------------------------------
.include $ROOT/cells/caldac.spice
.include $ROOT/cells/rstswitch.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/rampgen.spice
.include $ROOT/cells/ashslope.spice

.param vdd=3.3 vddl=1.2 ripple=0 fripple=1e6
.param code=240 release=2u ramp_length=22.08u arm_lead=1u
.param vin0=0.76016 vin1=1.40078 vin2=2.03984

* Supplies
* The ripple, when asked for, is 30 mV p-p on every 3.3 V supply of the generator and the columns.
VDD      vdd       0  dc {vdd} sin({vdd} {ripple * 15m} {fripple})
VDDL     vddl      0  {vddl}

* References and bias
VREFL    refl_src  0  0.6
RREFL    refl_src  vrefl  50
VREFH    refh_src  0  2.2
RREFH    refh_src  vrefh  50
IREF     vdd       iref   10u

* Column inputs, 10, 50 and 90% of full scale unless a deck sets them
VIN0     in0_src   0  {vin0}
RIN0     in0_src   in0    1k
VIN1     in1_src   0  {vin1}
RIN1     in1_src   in1    1k
VIN2     in2_src   0  {vin2}
RIN2     in2_src   in2    1k

* Sequence through logic drivers
* Comparators arm arm_lead before the release, and the ramp runs for 1104 counts as in a conversion unless a deck
* sets ramp_length. The columns' enables en0 to en2 come from the deck: columns_armed.sp holds them high,
* column_enable.sp lowers each after its capture as the logic does.
VRSTS    rst_s     0  pwl(0 {vddl} {release} {vddl} {release + 0.5n} 0 {release + ramp_length} 0 {release + ramp_length + 0.5n} {vddl})
VENS     en_s      0  pwl(0 0 {release - arm_lead} 0 {release - arm_lead + 0.5n} {vddl})
XBRST    rst    rst_s  vddl 0 sg13g2_buf_1
XBCALEN  calen  en_s   vddl 0 sg13g2_buf_1

* Code
VC8 c8 0 {vddl * floor(code / 256)}
VC7 c7 0 {vddl * (floor(code / 128) - 2 * floor(code / 256))}
VC6 c6 0 {vddl * (floor(code / 64) - 2 * floor(code / 128))}
VC5 c5 0 {vddl * (floor(code / 32) - 2 * floor(code / 64))}
VC4 c4 0 {vddl * (floor(code / 16) - 2 * floor(code / 32))}
VC3 c3 0 {vddl * (floor(code / 8) - 2 * floor(code / 16))}
VC2 c2 0 {vddl * (floor(code / 4) - 2 * floor(code / 8))}
VC1 c1 0 {vddl * (floor(code / 2) - 2 * floor(code / 4))}
VC0 c0 0 {vddl * (code - 2 * floor(code / 2))}
XBD8 d8 c8 vddl 0 sg13g2_buf_1
XBD7 d7 c7 vddl 0 sg13g2_buf_1
XBD6 d6 c6 vddl 0 sg13g2_buf_1
XBD5 d5 c5 vddl 0 sg13g2_buf_1
XBD4 d4 c4 vddl 0 sg13g2_buf_1
XBD3 d3 c3 vddl 0 sg13g2_buf_1
XBD2 d2 c2 vddl 0 sg13g2_buf_1
XBD1 d1 c1 vddl 0 sg13g2_buf_1
XBD0 d0 c0 vddl 0 sg13g2_buf_1

* Generator, line and live columns
XIP      vdd vddl 0 vrefl vrefh iref ramp vbias rst d8 d7 d6 d5 d4 d3 d2 d1 d0 calen starttrip caltrip ashslope
XLOAD    vdd 0 ramp ramp_far vbias colload
XCOL0    vdd vddl 0 ramp_far in0 en0 trip0 vbias comparator
XCOL1    vdd vddl 0 ramp_far in1 en1 trip1 vbias comparator
XCOL2    vdd vddl 0 ramp_far in2 en2 trip2 vbias comparator

.options method=gear reltol=1e-4 rshunt=1e12
