* ------------------------------------------------------------------
* top_circuit.sp  whole ashslope circuit with six live columns
* ------------------------------------------------------------------
* bench/top.py puts the models, the leaf cells, the DAC code drivers and the analysis around it.

.include $ROOT/cells/caldac.spice
.include $ROOT/cells/rstswitch.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/rampgen.spice
.include $ROOT/cells/ashslope.spice

.param vdd=3.3 vddl=1.2 vin0=0.76016 vin1=1.40078 vin2=2.03984 vin3=0.59141 vin4=2.19766 vin5=2.20391

* Supplies
* The IP, each live column, the column load and the logic drivers have their own sources for the power split.
VDD      vdd       0  {vdd}
VDDL     vddl      0  {vddl}
VDDC0    vdd_c0    0  {vdd}
VDDC1    vdd_c1    0  {vdd}
VDDC2    vdd_c2    0  {vdd}
VDDC3    vdd_c3    0  {vdd}
VDDC4    vdd_c4    0  {vdd}
VDDC5    vdd_c5    0  {vdd}
VDDLC0   vddl_c0   0  {vddl}
VDDLC1   vddl_c1   0  {vddl}
VDDLC2   vddl_c2   0  {vddl}
VDDLC3   vddl_c3   0  {vddl}
VDDLC4   vddl_c4   0  {vddl}
VDDLC5   vddl_c5   0  {vddl}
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
* Columns 0 to 2 lie at VREFL + (k + 0.5) LSB for k = 102, 512 and 921. Column 3 lies below VREFL, column 4
* within 2 LSB of full scale and column 5 above VREFH.
VIN0     in0_src   0  {vin0}
RIN0     in0_src   in0    1k
VIN1     in1_src   0  {vin1}
RIN1     in1_src   in1    1k
VIN2     in2_src   0  {vin2}
RIN2     in2_src   in2    1k
VIN3     in3_src   0  {vin3}
RIN3     in3_src   in3    1k
VIN4     in4_src   0  {vin4}
RIN4     in4_src   in4    1k
VIN5     in5_src   0  {vin5}
RIN5     in5_src   in5    1k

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
ABRIDGE  [rstn starttrip caltrip trip5 trip4 trip3 trip2 trip1 trip0]
+        [drstn dstart dcal dtrip5 dtrip4 dtrip3 dtrip2 dtrip1 dtrip0] tobits
.model tobits adc_bridge(in_low=0.45 in_high=0.65 rise_delay=1n fall_delay=1n)
ACTRL    [dclk drstn dstart dcal dtrip5 dtrip4 dtrip3 dtrip2 dtrip1 dtrip0]
+        [drst dcalen den5 den4 den3 den2 den1 den0 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] control
* The logic can not step back in time, so its outputs are delayed by more than the largest analog step (10 ns).
* An output that arrived inside a step that the solver then shortened would land in the past.
.model control d_cosim simulation="$ROOT/build/cosim/ashslope_cosim.so" delay=12n
AOUT     [drst dcalen den5 den4 den3 den2 den1 den0 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+        [rst_s calen_s en5_s en4_s en3_s en2_s en1_s en0_s d8_s d7_s d6_s d5_s d4_s d3_s d2_s d1_s d0_s] tovolts
* An output edge much shorter than the step limit left the solver unable to resume after the edge, with a
* timestep too small, in about one run in four. Edges of 4 ns stay within a ratio that never failed.
.model tovolts dac_bridge(out_low=0 out_high={vddl} t_rise=4n t_fall=4n)

* Logic output source impedance
* The DAC code's drivers come from bench/top.py, from the logic or from a held code.
RSRST    rst_s     rst_l    200
RSCALEN  calen_s   calen_l  200
RSEN5    en5_s     en5_l    200
RSEN4    en4_s     en4_l    200
RSEN3    en3_s     en3_l    200
RSEN2    en2_s     en2_l    200
RSEN1    en1_s     en1_l    200
RSEN0    en0_s     en0_l    200

* Logic drivers
XBRST    rst    rst_l   vddl_drv 0 sg13g2_buf_1
XBCALEN  calen  calen_l vddl_drv 0 sg13g2_buf_1
XBEN0    en0    en0_l   vddl_drv 0 sg13g2_buf_1
XBEN1    en1    en1_l   vddl_drv 0 sg13g2_buf_1
XBEN2    en2    en2_l   vddl_drv 0 sg13g2_buf_1
XBEN3    en3    en3_l   vddl_drv 0 sg13g2_buf_1
XBEN4    en4    en4_l   vddl_drv 0 sg13g2_buf_1
XBEN5    en5    en5_l   vddl_drv 0 sg13g2_buf_1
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
* The six live columns and the 61 of the column load put three more inputs on the line than the 64-column
* array, which the figures of the ramp can only worsen.
XLOAD    vdd_load 0 ramp ramp_far vbias colload
XCOL0    vdd_c0 vddl_c0 0 ramp_far in0 en0 trip0 vbias comparator
XCOL1    vdd_c1 vddl_c1 0 ramp_far in1 en1 trip1 vbias comparator
XCOL2    vdd_c2 vddl_c2 0 ramp_far in2 en2 trip2 vbias comparator
XCOL3    vdd_c3 vddl_c3 0 ramp_far in3 en3 trip3 vbias comparator
XCOL4    vdd_c4 vddl_c4 0 ramp_far in4 en4 trip4 vbias comparator
XCOL5    vdd_c5 vddl_c5 0 ramp_far in5 en5 trip5 vbias comparator

* Solver
* With 10 ns steps the trapezoidal rule leaves stiff logic and latch nodes ringing from step to step, and the
* first step after a logic event then failed to converge at any size. xmu=0.4 damped that ringing, but at
* ff, 3.63 V, -40 C with bcs passives the held run at code 38 still stopped at the first release, at every
* attempt with a 10 ns step limit (node vrefl, 1.034 us), and minbreak=1p did not help. Gear integration damps
* stiff nodes by itself: the same deck passed with the same codes in 241 s of CPU, against 237 s for the
* trapezoidal rule's second attempt with a 9 ns limit.
.options method=gear reltol=1e-3 rshunt=1e12
