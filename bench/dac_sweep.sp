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
* Each op starts from ngspice's own initial guess, whatever code came before. Left alone, the nine level
* shifters took 45 to 100 Newton iterations an op to find their states, and under mismatch or at slow many ops
* fell back on gmin stepping (510 of 512 at slow, 171 s). The code's own bits give every logic node's state,
* so each is held at it through 1 kOhm from a source that the sweep sets with the bit. A logic node sits on its
* rail and draws no current, so the hold carries none at the solution. Against the ops without holds vdac
* agreed within 1.7e-7 V at every code at tt, slow and fast and in two tt mismatch samples, which is inside the
* ops' own tolerance (reltol 1e-6) and 4e-4 of a DAC step, and no op fell back on gmin stepping. The analog
* nodes start from their corner's own nodesets.
.options reltol=1e-6 vntol=1e-9 abstol=1e-13 itl1=200 rshunt=1e13
.if (vdd < 3.1)
.nodeset v(iref)=2.03 v(vbias)=0.901 v(ibref)=1.826 v(ibvtoi)=1.826 v(ibmir)=1.826 v(ibota)=1.824
.nodeset v(vr)=0.6 v(xref.out1)=0.865 v(xref.cz)=0.865 v(xref.dn)=0.89 v(xref.tail)=1.427
.elseif (vdd > 3.5)
.nodeset v(iref)=1.672 v(vbias)=0.737 v(ibref)=2.647 v(ibvtoi)=2.647 v(ibmir)=2.647 v(ibota)=2.645
.nodeset v(vr)=0.6 v(xref.out1)=0.681 v(xref.cz)=0.681 v(xref.dn)=0.714 v(xref.tail)=1.182
.else
.nodeset v(iref)=1.853 v(vbias)=0.819 v(ibref)=2.234 v(ibvtoi)=2.234 v(ibmir)=2.234 v(ibota)=2.232
.nodeset v(vr)=0.6 v(xref.out1)=0.774 v(xref.cz)=0.774 v(xref.dn)=0.802 v(xref.tail)=1.304
.endif

* logic holds, per bit
* nodea and nodeb of the level shifter, its input inverter, the driving buffer's inner node and its output
VHA8   ha8    0  0
VHB8   hb8    0  0
VHI8   hi8    0  0
VHN8   hn8    0  0
VHD8   hd8    0  0
RHA8   xdac.xl8.nodea ha8 1k
RHB8   xdac.xl8.nodeb hb8 1k
RHI8   xdac.xl8.inb   hi8 1k
RHN8   xu8.net1       hn8 1k
RHD8   d8             hd8 1k
VHA7   ha7    0  0
VHB7   hb7    0  0
VHI7   hi7    0  0
VHN7   hn7    0  0
VHD7   hd7    0  0
RHA7   xdac.xl7.nodea ha7 1k
RHB7   xdac.xl7.nodeb hb7 1k
RHI7   xdac.xl7.inb   hi7 1k
RHN7   xu7.net1       hn7 1k
RHD7   d7             hd7 1k
VHA6   ha6    0  0
VHB6   hb6    0  0
VHI6   hi6    0  0
VHN6   hn6    0  0
VHD6   hd6    0  0
RHA6   xdac.xl6.nodea ha6 1k
RHB6   xdac.xl6.nodeb hb6 1k
RHI6   xdac.xl6.inb   hi6 1k
RHN6   xu6.net1       hn6 1k
RHD6   d6             hd6 1k
VHA5   ha5    0  0
VHB5   hb5    0  0
VHI5   hi5    0  0
VHN5   hn5    0  0
VHD5   hd5    0  0
RHA5   xdac.xl5.nodea ha5 1k
RHB5   xdac.xl5.nodeb hb5 1k
RHI5   xdac.xl5.inb   hi5 1k
RHN5   xu5.net1       hn5 1k
RHD5   d5             hd5 1k
VHA4   ha4    0  0
VHB4   hb4    0  0
VHI4   hi4    0  0
VHN4   hn4    0  0
VHD4   hd4    0  0
RHA4   xdac.xl4.nodea ha4 1k
RHB4   xdac.xl4.nodeb hb4 1k
RHI4   xdac.xl4.inb   hi4 1k
RHN4   xu4.net1       hn4 1k
RHD4   d4             hd4 1k
VHA3   ha3    0  0
VHB3   hb3    0  0
VHI3   hi3    0  0
VHN3   hn3    0  0
VHD3   hd3    0  0
RHA3   xdac.xl3.nodea ha3 1k
RHB3   xdac.xl3.nodeb hb3 1k
RHI3   xdac.xl3.inb   hi3 1k
RHN3   xu3.net1       hn3 1k
RHD3   d3             hd3 1k
VHA2   ha2    0  0
VHB2   hb2    0  0
VHI2   hi2    0  0
VHN2   hn2    0  0
VHD2   hd2    0  0
RHA2   xdac.xl2.nodea ha2 1k
RHB2   xdac.xl2.nodeb hb2 1k
RHI2   xdac.xl2.inb   hi2 1k
RHN2   xu2.net1       hn2 1k
RHD2   d2             hd2 1k
VHA1   ha1    0  0
VHB1   hb1    0  0
VHI1   hi1    0  0
VHN1   hn1    0  0
VHD1   hd1    0  0
RHA1   xdac.xl1.nodea ha1 1k
RHB1   xdac.xl1.nodeb hb1 1k
RHI1   xdac.xl1.inb   hi1 1k
RHN1   xu1.net1       hn1 1k
RHD1   d1             hd1 1k
VHA0   ha0    0  0
VHB0   hb0    0  0
VHI0   hi0    0  0
VHN0   hn0    0  0
VHD0   hd0    0  0
RHA0   xdac.xl0.nodea ha0 1k
RHB0   xdac.xl0.nodeb hb0 1k
RHI0   xdac.xl0.inb   hi0 1k
RHN0   xu0.net1       hn0 1k
RHD0   d0             hd0 1k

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
let supply = {$first}.vdd
destroy $first

* one op a code, holds set from its bits
let k = 0
while k < 512
  let weight = 256
  foreach bit 8 7 6 5 4 3 2 1 0
    let level = high * (floor(k / weight) - 2 * floor(k / (2 * weight)))
    alter vb$bit dc = $&level
    let state = level / high
    let held = supply * (1 - state)
    alter vha$bit dc = $&held
    let held = supply * state
    alter vhb$bit dc = $&held
    let held = high * (1 - state)
    alter vhi$bit dc = $&held
    alter vhn$bit dc = $&held
    alter vhd$bit dc = $&level
    let weight = weight / 2
  end
  op
  set point = $curplot
  setplot $sweep
  let vdac[k] = {$point}.vdac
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

