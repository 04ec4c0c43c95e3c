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
.options rshunt=1e13 itl1=400
* Each ac analysis solves its own operating point. From the default start each one failed 100 Newton
* iterations and fell back on gmin stepping, about 1600 iterations, even at tt; the level shifters of the
* DAC then decide the state of its switches. The nodesets, saved from this deck's operating point at the corner,
* start every node but the DAC's at its solution, and each ac's op converges directly in about 50 iterations
* at tt. At slow (-40 C) an op still takes about 141 iterations from its own nodesets, more than the default
* limit of 100 (itl1), and with that limit it fell back on gmin stepping (1664 iterations).
* Each corner has its own file, picked by the supply.
.if (vdd < 3.1)
.include stability_nodesets_slow.sp
.elseif (vdd > 3.5)
.include stability_nodesets_fast.sp
.else
.include stability_nodesets_tt.sp
.endif

.control
set wr_singlescale
set wr_vecnames
op
* the operating point, read by make nodesets
set width=400
print all > op_all.txt
let high = v(vddl)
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
