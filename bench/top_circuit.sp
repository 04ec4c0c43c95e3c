* ------------------------------------------------------------------
* top_circuit.sp  whole ashslope circuit with three live columns
* ------------------------------------------------------------------
* bench/top.py puts the models, the leaf cells and the analysis around it.

.include $ROOT/cells/caldac.spice
.include $ROOT/cells/vtoi.spice
.include $ROOT/cells/rstswitch.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/ramp_core.spice
.include $ROOT/cells/rampgen.spice
.include $ROOT/cells/ashslope.spice

.param vdd=3.3 vddl=1.2

* Supplies
* The IP, each live column, the column load and the logic drivers have their own sources for the power split.
VDD      vdd       0  {vdd}
VDDL     vddl      0  {vddl}
VDDC0    vdd_c0    0  {vdd}
VDDC1    vdd_c1    0  {vdd}
VDDC2    vdd_c2    0  {vdd}
VDDLC0   vddl_c0   0  {vddl}
VDDLC1   vddl_c1   0  {vddl}
VDDLC2   vddl_c2   0  {vddl}
VDDLOAD  vdd_load  0  {vdd}
VDDLDRV  vddl_drv  0  {vddl}

* References and bias
VREFL    refl_src  0  0.6
RREFL    refl_src  vrefl  50
VREFH    refh_src  0  2.2
RREFH    refh_src  vrefh  50
IREF     vdd       iref   10u

* Column inputs at VREFL + (k + 0.5) LSB for k = 102, 512, 921
VIN0     in0_src   0  0.76016
RIN0     in0_src   in0    1k
VIN1     in1_src   0  1.40078
RIN1     in1_src   in1    1k
VIN2     in2_src   0  2.03984
RIN2     in2_src   in2    1k

* Clock and logic reset
VCLK     clk_src   0  pulse(0 {vddl} 10n 0.5n 0.5n 9.5n 20n)
RCLK     clk_src   clk    50
CCLK     clk       0      5f
VRSTN    rstn_src  0  pwl(0 0 60n 0 60.5n {vddl})
RRSTN    rstn_src  rstn   50

* Control logic in d_cosim
ABRIDGE  [clk rstn starttrip caltrip trip2 trip1 trip0] [dclk drstn dstart dcal dtrip2 dtrip1 dtrip0] tobits
.model tobits adc_bridge(in_low=0.45 in_high=0.65 rise_delay=1p fall_delay=1p)
ACTRL    [dclk drstn dstart dcal dtrip2 dtrip1 dtrip0]
+        [drst dcalen den2 den1 den0 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] control
.model control d_cosim simulation="$ROOT/build/cosim/ashslope_cosim.so"
AOUT     [drst dcalen den2 den1 den0 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+        [rst_l calen_l en2_l en1_l en0_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l] tovolts
.model tovolts dac_bridge(out_low=0 out_high={vddl} t_rise=0.5n t_fall=0.5n)

* Logic drivers
XBRST    rst    rst_l   vddl_drv 0 sg13g2_buf_1
XBCALEN  calen  calen_l vddl_drv 0 sg13g2_buf_1
XBEN0    en0    en0_l   vddl_drv 0 sg13g2_buf_1
XBEN1    en1    en1_l   vddl_drv 0 sg13g2_buf_1
XBEN2    en2    en2_l   vddl_drv 0 sg13g2_buf_1
XBD8     d8     d8_l    vddl_drv 0 sg13g2_buf_1
XBD7     d7     d7_l    vddl_drv 0 sg13g2_buf_1
XBD6     d6     d6_l    vddl_drv 0 sg13g2_buf_1
XBD5     d5     d5_l    vddl_drv 0 sg13g2_buf_1
XBD4     d4     d4_l    vddl_drv 0 sg13g2_buf_1
XBD3     d3     d3_l    vddl_drv 0 sg13g2_buf_1
XBD2     d2     d2_l    vddl_drv 0 sg13g2_buf_1
XBD1     d1     d1_l    vddl_drv 0 sg13g2_buf_1
XBD0     d0     d0_l    vddl_drv 0 sg13g2_buf_1

* Ramp generator with its spare comparators
XIP      vdd vddl 0 vrefl vrefh iref ramp vbias rst d8 d7 d6 d5 d4 d3 d2 d1 d0 calen starttrip caltrip ashslope

* Ramp line and live columns
XLOAD    vdd_load 0 ramp ramp_far vbias colload
XCOL0    vdd_c0 vddl_c0 0 ramp_far in0 en0 trip0 vbias comparator
XCOL1    vdd_c1 vddl_c1 0 ramp_far in1 en1 trip1 vbias comparator
XCOL2    vdd_c2 vddl_c2 0 ramp_far in2 en2 trip2 vbias comparator

.options method=gear reltol=1e-4 rshunt=1e12
