* ashslope loop gains: refbuf, V-to-I and the OTA in reset
* ------------------------------------------------------------------
* stability.sp  loop probes at the ports that the parents join
* ------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bias.spice
.include ../cells/miller.spice
.include ../cells/mirror.spice
.include ../cells/ota.spice
.include ../cells/lshift_up.spice
.include ../cells/lshift_dn.spice
.include ../cells/colload.spice
.include ../cells/caldac.spice
.include ../cells/vtoi.spice
.include ../cells/rstswitch.spice
.include ../cells/comparator.spice
.include ../cells/ramp_core.spice

.param vdd=3.3 vddl=1.2

* Supplies and references
VDD      vdd       0  {vdd}
VDDL     vddl      0  {vddl}
VREFL    refl_src  0  0.6
RREFL    refl_src  vrefl  50
VREFH    refh_src  0  2.2
RREFH    refh_src  vrefh  50
IREF     vdd       iref   10u
VHIGH    high      0  {vddl}

* DAC code, set bit by bit in the sweep below
VB8      b8        0  0
VB7      b7        0  0
VB6      b6        0  0
VB5      b5        0  0
VB4      b4        0  0
VB3      b3        0  0
VB2      b2        0  0
VB1      b1        0  0
VB0      b0        0  0

* Generator as rampgen wires it, each loop opened by a probe
* Each probe is a voltage injection from the loop's low-impedance side (x) to its gate side (y).
XBIAS    vdd 0 iref vbias ibref ibvtoi ibmir ibota bias
XREF     vdd 0 vrefl ref_y vr ibref miller
VPREF    ref_y vr dc 0 ac 0
XDAC     vdd vddl 0 vr vdac b8 b7 b6 b5 b4 b3 b2 b1 b0 caldac
XCORE    vdd 0 vdac vtoi_y vres ota_y vsum ramp vrefl ibvtoi ibmir ibota ramp_core
VPVTOI   vtoi_y vres dc 0 ac 0
VPOTA    ota_y vsum dc 0 ac 0
XRST     vdd vddl 0 ramp vsum rst rstswitch
XBRST    rst high vddl 0 sg13g2_buf_1

* Ramp load: spare comparators, line and live columns, all armed
XSTART   vdd vddl 0 ramp vrefl en st vbias comparator
XCAL     vdd vddl 0 ramp vrefh en ct vbias comparator
XBEN     en high vddl 0 sg13g2_buf_1
XLOAD    vdd 0 ramp ramp_far vbias colload
VIN      in_src 0 1.40078
RIN      in_src in 1k
XCOL0    vdd vddl 0 ramp_far in en t0 vbias comparator
XCOL1    vdd vddl 0 ramp_far in en t1 vbias comparator
XCOL2    vdd vddl 0 ramp_far in en t2 vbias comparator

* solver settings
* Each ac analysis solves its own operating point from scratch, so the sweep has no op of its own. At the slow
* corner nearly every op fell back on gmin stepping. In a run of this deck at slow for code 255 alone,
* rshunt of 1e13 (0.1 pS a node) cut the CPU time from 151 to 47 s, and dropping the sweep's own op to 38 s,
* with the same phase margins to six digits.
* From ngspice's default start an op fails its Newton iterations and falls back on gmin stepping, so each op
* goes to gmin stepping at once (noopiter), in steps of 100 (gminfactor): at slow one op then takes about 1100
* iterations and 3 s of load time. Nodesets saved from an op, the earlier way, took 141 iterations at slow, but
* ngspice's cost of a nodeset grows with the circuit's node count: with the extracted comparators, 937 nodesets
* and about 8900 nodes, one op took 46 s of load time.
.options rshunt=1e13 itl1=400 noopiter gminfactor=100

* Comparator states
* Each comparator is armed with the ramp held in reset below its INN, so its set-reset latch is clear, as after
* arming in a conversion. That latch holds either state at DC, and an op from the default start left it set in
* some comparators, which changes their input stage's bias. q and qb of every comparator are therefore held at
* the clear state through 1 kOhm. The latch sits on its rails there and the holds carry under 5 pA at the
* solution; in the ac analyses they sit on logic nodes that no loop passes through.
VHQ      hold_q    0  0
VHQB     hold_qb   0  {vdd}
RHQS     xstart.q  hold_q   1k
RHQBS    xstart.qb hold_qb  1k
RHQC     xcal.q    hold_q   1k
RHQBC    xcal.qb   hold_qb  1k
RHQ0     xcol0.q   hold_q   1k
RHQB0    xcol0.qb  hold_qb  1k
RHQ1     xcol1.q   hold_q   1k
RHQB1    xcol1.qb  hold_qb  1k
RHQ2     xcol2.q   hold_q   1k
RHQB2    xcol2.qb  hold_qb  1k

.control
set wr_singlescale
set wr_vecnames
* the logic level, read from its source, since every op of the sweep is one that an ac analysis makes
let high = @vddl[dc]
set high = "$&high"

* ---------------------------------------------------------------
* code sweep
* ---------------------------------------------------------------
* Each bit switched to VR adds its switch and leg to the buffer's load, and the DAC's output moves with the
* code, so every loop is measured from the lowest to the highest code the search can visit.
foreach code 0 127 240 255 256 511
  let weight = 256
  foreach bit 8 7 6 5 4 3 2 1 0
    let level = $high * (floor($code / weight) - 2 * floor($code / (2 * weight)))
    alter vb$bit dc = $&level
    let weight = weight / 2
  end

  alter @vpref[acmag] = 1
  ac dec 20 1 1g
  let t = -v(vr) / v(ref_y)
  wrdata refbuf_loop_{$code}.dat t
  alter @vpref[acmag] = 0

  alter @vpvtoi[acmag] = 1
  ac dec 20 1 1g
  let t = -v(vres) / v(vtoi_y)
  wrdata vtoi_loop_{$code}.dat t
  alter @vpvtoi[acmag] = 0

  alter @vpota[acmag] = 1
  ac dec 20 1 1g
  let t = -v(vsum) / v(ota_y)
  wrdata ota_loop_{$code}.dat t
  alter @vpota[acmag] = 0
end
.endc

.end
