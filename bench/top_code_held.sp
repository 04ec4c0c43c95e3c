* ------------------------------------------------------------------
* top_code_held.sp  DAC code held at the value of parameter code
* ------------------------------------------------------------------
* The logic's own code outputs are left open.
.param code=240
VCD8     dh8       0  {vddl * floor(code / 256)}
VCD7     dh7       0  {vddl * (floor(code / 128) - 2 * floor(code / 256))}
VCD6     dh6       0  {vddl * (floor(code / 64) - 2 * floor(code / 128))}
VCD5     dh5       0  {vddl * (floor(code / 32) - 2 * floor(code / 64))}
VCD4     dh4       0  {vddl * (floor(code / 16) - 2 * floor(code / 32))}
VCD3     dh3       0  {vddl * (floor(code / 8) - 2 * floor(code / 16))}
VCD2     dh2       0  {vddl * (floor(code / 4) - 2 * floor(code / 8))}
VCD1     dh1       0  {vddl * (floor(code / 2) - 2 * floor(code / 4))}
VCD0     dh0       0  {vddl * (code - 2 * floor(code / 2))}
RSD8     dh8       d8_l     200
RSD7     dh7       d7_l     200
RSD6     dh6       d6_l     200
RSD5     dh5       d5_l     200
RSD4     dh4       d4_l     200
RSD3     dh3       d3_l     200
RSD2     dh2       d2_l     200
RSD1     dh1       d1_l     200
RSD0     dh0       d0_l     200
