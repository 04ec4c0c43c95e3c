ashslope dac bench
* ---------------------------------------------------------------
* dac.sp  calibration DAC through the reference buffer
* ---------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bias.spice
.include ../cells/miller.spice
.include ../cells/lshift_up.spice
.include ../cells/caldac.spice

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

* ---------------------------------------------------------------
* code sweep
* ---------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
op
let logic_high = v(vddl)
destroy $curplot
setplot new
set sweep = $curplot
let code = vector(512)
let vdac = vector(512)
let k = 0
while k < 512
  let rest = k
  let weight = 256
  foreach bit 8 7 6 5 4 3 2 1 0
    let level = 0
    if rest >= weight
      let level = logic_high
      let rest = rest - weight
    end
    alter vb$bit dc = $&level
    let weight = weight / 2
  end
  op
  let {$sweep}.vdac[k] = v(vdac)
  destroy $curplot
  setplot $sweep
  let k = k + 1
end
setplot $sweep
wrdata dac.dat code vdac
let code0 = vdac[0]
let code240 = vdac[240]
let code511 = vdac[511]
echo vdac_code0 = $&code0
echo vdac_code240 = $&code240
echo vdac_code511 = $&code511
.endc

.end
