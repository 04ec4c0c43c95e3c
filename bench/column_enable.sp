* ------------------------------------------------------------------
* column_enable.sp  column enables lowered after capture
* ------------------------------------------------------------------
* The enables follow ashslope_ctrl: each trip passes two flip-flops, is captured at the next clock, and the
* column's enable falls one clock later, three clocks after the first edge that follows the trip. Every enable
* rises with CALEN and falls at count 1104, where the captures close. The logic is digital, so the clock adds no
* analog breakpoints, and the enables reach the columns through logic drivers. With enables_held set, the
* columns stay armed to count 1104: the trim runs take 40 ns steps, and at the fast corner and code 240 such a
* run stopped with a timestep too small as the 10% column powered down.

* Clock
* Rising edges fall on the counts, count 0 at the release.
VOSC     osc_cntl  0  1
AOSC     osc_cntl  dclk  clock
.model clock d_osc(cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=180
+                  rise_delay=1e-12 fall_delay=1e-12)

* Arming window
VARM     arm_s     0  pwl(0 0 {release - arm_lead} 0 {release - arm_lead + 0.5n} {vddl}
+                         {release + ramp_length} {vddl} {release + ramp_length + 0.5n} 0)
VHOLD    hold_s    0  {enables_held * vddl}
ABITS    [arm_s hold_s trip0 trip1 trip2] [darm dhold dtrip0 dtrip1 dtrip2] tobits
.model tobits adc_bridge(in_low=0.45 in_high=0.65 rise_delay=1n fall_delay=1n)

* Synchronizers, captures and enables
.model flop d_dff(clk_delay=200p set_delay=200p reset_delay=200p ic=0 rise_delay=200p fall_delay=200p)
.model either d_or(rise_delay=100p fall_delay=100p)
.model both d_and(rise_delay=100p fall_delay=100p)
AMETA0   dtrip0  dclk NULL NULL meta0 NULL flop
ASYNC0   meta0   dclk NULL NULL sync0 NULL flop
AHOLD0   [sync0 captured0] held0 either
ACAPT0   held0   dclk NULL NULL captured0 NULL flop
ADONE0   captured0 dclk NULL NULL done0 live0 flop
AKEEP0   [live0 dhold] keep0 either
AEN0     [darm keep0] den0 both
AMETA1   dtrip1  dclk NULL NULL meta1 NULL flop
ASYNC1   meta1   dclk NULL NULL sync1 NULL flop
AHOLD1   [sync1 captured1] held1 either
ACAPT1   held1   dclk NULL NULL captured1 NULL flop
ADONE1   captured1 dclk NULL NULL done1 live1 flop
AKEEP1   [live1 dhold] keep1 either
AEN1     [darm keep1] den1 both
AMETA2   dtrip2  dclk NULL NULL meta2 NULL flop
ASYNC2   meta2   dclk NULL NULL sync2 NULL flop
AHOLD2   [sync2 captured2] held2 either
ACAPT2   held2   dclk NULL NULL captured2 NULL flop
ADONE2   captured2 dclk NULL NULL done2 live2 flop
AKEEP2   [live2 dhold] keep2 either
AEN2     [darm keep2] den2 both

* Logic drivers
AOUT     [den0 den1 den2] [en0_s en1_s en2_s] tovolts
.model tovolts dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
RSEN0    en0_s     en0_l  200
RSEN1    en1_s     en1_l  200
RSEN2    en2_s     en2_l  200
XBEN0    en0    en0_l  vddl 0 sg13g2_buf_2
XBEN1    en1    en1_l  vddl 0 sg13g2_buf_2
XBEN2    en2    en2_l  vddl 0 sg13g2_buf_2
