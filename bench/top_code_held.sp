* ------------------------------------------------------------------
* top_code_held.sp  DAC code held from parameters, one change
* ------------------------------------------------------------------
* The first conversion runs at code_first and every later one at code. The code changes at code_switch, in the
* first reset interval, where the logic would change it. The logic's own code outputs are left open.
.param code_first=240 code=240 code_switch=23.2u
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}
VCD8     dh8       0  pwl(0 {vddl * bit(code_first, 256)} {code_switch} {vddl * bit(code_first, 256)} {code_switch + 4n} {vddl * bit(code, 256)})
VCD7     dh7       0  pwl(0 {vddl * bit(code_first, 128)} {code_switch} {vddl * bit(code_first, 128)} {code_switch + 4n} {vddl * bit(code, 128)})
VCD6     dh6       0  pwl(0 {vddl * bit(code_first, 64)}  {code_switch} {vddl * bit(code_first, 64)}  {code_switch + 4n} {vddl * bit(code, 64)})
VCD5     dh5       0  pwl(0 {vddl * bit(code_first, 32)}  {code_switch} {vddl * bit(code_first, 32)}  {code_switch + 4n} {vddl * bit(code, 32)})
VCD4     dh4       0  pwl(0 {vddl * bit(code_first, 16)}  {code_switch} {vddl * bit(code_first, 16)}  {code_switch + 4n} {vddl * bit(code, 16)})
VCD3     dh3       0  pwl(0 {vddl * bit(code_first, 8)}   {code_switch} {vddl * bit(code_first, 8)}   {code_switch + 4n} {vddl * bit(code, 8)})
VCD2     dh2       0  pwl(0 {vddl * bit(code_first, 4)}   {code_switch} {vddl * bit(code_first, 4)}   {code_switch + 4n} {vddl * bit(code, 4)})
VCD1     dh1       0  pwl(0 {vddl * bit(code_first, 2)}   {code_switch} {vddl * bit(code_first, 2)}   {code_switch + 4n} {vddl * bit(code, 2)})
VCD0     dh0       0  pwl(0 {vddl * bit(code_first, 1)}   {code_switch} {vddl * bit(code_first, 1)}   {code_switch + 4n} {vddl * bit(code, 1)})
RSD8     dh8       d8_l     200
RSD7     dh7       d7_l     200
RSD6     dh6       d6_l     200
RSD5     dh5       d5_l     200
RSD4     dh4       d4_l     200
RSD3     dh3       d3_l     200
RSD2     dh2       d2_l     200
RSD1     dh1       d1_l     200
RSD0     dh0       d0_l     200
