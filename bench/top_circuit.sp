* ------------------------------------------------------------------
* top_circuit.sp  whole ashslope circuit with three live columns
* ------------------------------------------------------------------
* bench/top.py puts the models, the leaf cells and the analysis around it.

.include $ROOT/cells/caldac.spice
.include $ROOT/cells/rstswitch.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/rampgen.spice
.include $ROOT/cells/ashslope.spice

.param vdd=3.3 vddl=1.2 vin0=0.76016 vin1=1.40078 vin2=2.03984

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
CIREF    iref      0      2p                          $ pad and route of the bench current input

* Column inputs
* The defaults lie at VREFL + (k + 0.5) LSB for k = 102, 512 and 921.
VIN0     in0_src   0  {vin0}
RIN0     in0_src   in0    1k
VIN1     in1_src   0  {vin1}
RIN1     in1_src   in1    1k
VIN2     in2_src   0  {vin2}
RIN2     in2_src   in2    1k

* Clock and logic reset
* The 50 MHz clock reaches only the logic, so it is a digital oscillator, first rising edge at 10 ns. An analog
* clock with 0.5 ns edges would cost the solver about 30 timepoints a period.
VOSC     osc_cntl  0  1
AOSC     osc_cntl  dclk  clock
.model clock d_osc(cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=180
+                  rise_delay=1e-12 fall_delay=1e-12)
VRSTN    rstn_src  0  pwl(0 0 60n 0 60.5n {vddl})
RRSTN    rstn_src  rstn   50

* Control logic in d_cosim
ABRIDGE  [rstn starttrip caltrip trip2 trip1 trip0] [drstn dstart dcal dtrip2 dtrip1 dtrip0] tobits
.model tobits adc_bridge(in_low=0.45 in_high=0.65 rise_delay=1p fall_delay=1p)
ACTRL    [dclk drstn dstart dcal dtrip2 dtrip1 dtrip0]
+        [drst dcalen den2 den1 den0 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] control
* The logic can not step back in time, so its outputs are delayed by more than the largest analog step (10 ns).
* An output that arrived inside a step that the solver then shortened would land in the past.
.model control d_cosim simulation="$ROOT/build/cosim/ashslope_cosim.so" delay=12n
AOUT     [drst dcalen den2 den1 den0 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+        [rst_s calen_s en2_s en1_s en0_s d8_s d7_s d6_s d5_s d4_s d3_s d2_s d1_s d0_s] tovolts
.model tovolts dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)

* Logic output source impedance
RSRST    rst_s     rst_l    200
RSCALEN  calen_s   calen_l  200
RSEN2    en2_s     en2_l    200
RSEN1    en1_s     en1_l    200
RSEN0    en0_s     en0_l    200
RSD8     d8_s      d8_l     200
RSD7     d7_s      d7_l     200
RSD6     d6_s      d6_l     200
RSD5     d5_s      d5_l     200
RSD4     d4_s      d4_l     200
RSD3     d3_s      d3_l     200
RSD2     d2_s      d2_l     200
RSD1     d1_s      d1_l     200
RSD0     d0_s      d0_l     200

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

* Solver
* With 10 ns steps the trapezoidal rule leaves stiff logic and latch nodes ringing from step to step, and the
* first step after a logic event then failed to converge at any size. xmu=0.4 damps that ringing.
.options reltol=1e-3 rshunt=1e12 xmu=0.4
