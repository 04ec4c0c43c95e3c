* ------------------------------------------------------------------
* columns_armed.sp  column enables held high through the ramp
* ------------------------------------------------------------------
XBEN0    en0    en_s   vddl 0 sg13g2_buf_1
XBEN1    en1    en_s   vddl 0 sg13g2_buf_1
XBEN2    en2    en_s   vddl 0 sg13g2_buf_1
