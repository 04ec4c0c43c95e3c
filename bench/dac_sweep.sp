* ---------------------------------------------------------------
* dac_sweep.sp  512 codes through the reference buffer and DAC
* ---------------------------------------------------------------
.include $ROOT/cells/caldac.spice

.param vdd=3.3 vddl=1.2

* supplies and references
VDD    vdd    0      {vdd}
VDDL   vddl   0      {vddl}
IREF   vdd    iref   10u
VREF   vref0  0      0.6
RREF   vref0  vrefl  50

* generator front end
XBIAS  vdd 0 iref vbias ibref ibvtoi ibmir ibota bias
XREF   vdd 0 vrefl vr vr ibref miller
XDAC   vdd vddl 0 vr vdac d8 d7 d6 d5 d4 d3 d2 d1 d0 caldac

* bias loads
* The other consumers of the bias block hang on its sinks as PMOS diodes, as in the generator.
XLV    ibvtoi ibvtoi vdd vdd sg13_hv_pmos w=4u l=2u
XLM    ibmir  ibmir  vdd vdd sg13_hv_pmos w=4u l=2u
XLO    ibota  ibota  vdd vdd sg13_hv_pmos w=8u l=2u

* code drivers
VB8    b8     0      0
VB7    b7     0      0
VB6    b6     0      0
VB5    b5     0      0
VB4    b4     0      0
VB3    b3     0      0
VB2    b2     0      0
VB1    b1     0      0
VB0    b0     0      0
XU8    d8 b8 vddl 0 sg13g2_buf_1
XU7    d7 b7 vddl 0 sg13g2_buf_1
XU6    d6 b6 vddl 0 sg13g2_buf_1
XU5    d5 b5 vddl 0 sg13g2_buf_1
XU4    d4 b4 vddl 0 sg13g2_buf_1
XU3    d3 b3 vddl 0 sg13g2_buf_1
XU2    d2 b2 vddl 0 sg13g2_buf_1
XU1    d1 b1 vddl 0 sg13g2_buf_1
XU0    d0 b0 vddl 0 sg13g2_buf_1

* solver settings
* Every op starts from scratch, and without these nodesets each of the 512 needs gmin stepping. itl1=200
* lets a level shifter that flips take more than the default 100 iterations. An op that has not converged by
* then goes on to fail anyway: in two tt mismatch samples the same ops (4 and 62) took gmin stepping at an itl1
* of 60, 100, 200 and 1000 with the same outputs to the last digit, and 200 cut the samples' time from 68 and
* 146 s to 55 and 82 s against 1000.
* rshunt of 1e13 (0.1 pS a node, 1e-8 of the ladder current) stopped gmin stepping at ss, -40 C with bcs
* passives, where one op in 512 had failed, and cut a mismatch sample's time by a sixth. 1e12 did the opposite
* at tt, so the value is not a free choice.
.options reltol=1e-6 vntol=1e-9 abstol=1e-13 itl1=200 rshunt=1e13
.nodeset v(iref)=1.85 v(vbias)=0.82 v(ibref)=2.23 v(ibvtoi)=2.23 v(ibmir)=2.23 v(ibota)=2.23
.nodeset v(vr)=0.6 v(xref.out1)=0.7 v(xref.dn)=0.8 v(xref.tail)=1.3

* ---------------------------------------------------------------
* code sweep
* ---------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

* first point and logic level
op
set first = $curplot
setplot new
set sweep = $curplot
let code = vector(512)
let vdac = vector(512)
let high = {$first}.vddl
destroy $first

* Gray-order sweep
* Each op starts from the previous solution. Stepping in Gray order flips one level shifter at a time, which
* converges directly, while a binary count flips several latches at once and falls back on gmin stepping.
let k = 0
while k < 512
  let gray = 0
  let weight = 256
  foreach bit 8 7 6 5 4 3 2 1 0
    let bit = floor(k / weight) - 2 * floor(k / (2 * weight))
    let above = floor(k / (2 * weight)) - 2 * floor(k / (4 * weight))
    let level = high * abs(bit - above)
    alter vb$bit dc = $&level
    let gray = gray + weight * level / high
    let weight = weight / 2
  end
  op
  set point = $curplot
  setplot $sweep
  let vdac[gray] = {$point}.vdac
  destroy $point
  let k = k + 1
end

* results
wrdata dac.dat vdac
let code0 = vdac[0]
let code240 = vdac[240]
let code511 = vdac[511]
echo vdac_code0 = $&code0
echo vdac_code240 = $&code240
echo vdac_code511 = $&code511
.endc

