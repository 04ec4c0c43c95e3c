* ------------------------------------------------------------------
* top_code_logic.sp  DAC code from the calibration logic
* ------------------------------------------------------------------
RSD8     d8_s      d8_l     200
RSD7     d7_s      d7_l     200
RSD6     d6_s      d6_l     200
RSD5     d5_s      d5_l     200
RSD4     d4_s      d4_l     200
RSD3     d3_s      d3_l     200
RSD2     d2_s      d2_l     200
RSD1     d1_s      d1_l     200
RSD0     d0_s      d0_l     200
