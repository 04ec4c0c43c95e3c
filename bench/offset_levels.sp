* ---------------------------------------------------------------
* offset_levels.sp  comparator trips at 0.6, 1.4 and 2.2 V
* ---------------------------------------------------------------
.include $ROOT/cells/comparator.spice

.param vdd=3.3 vddl=1.2

* solver settings
* Without rshunt the operating point of three disabled comparators fails at the slow corner, because their
* idle nodes carry only leakage at -40 C. trtol=1 lets the step grow to 20 ns between the crossings and
* keeps the delay within 0.1 ns of a run with 2 ns steps.
.options method=gear reltol=1e-4 trtol=1 rshunt=1e12

* ---------------------------------------------------------------
* ramp timing
* ---------------------------------------------------------------
* slow = 1 gives 10 mV/us within 20 mV of each level for the trip level, slow = 0 the real
* 78.125 mV/us within 40 mV of each level for the delay. Between the windows the ramp runs at 500 mV/us.
.param slow   = 1
.param tarm   = 1u
.param tstart = 2u
.param vstart = 0.56
.param window = {slow ? 0.02 : 0.04}
.param sreal  = 78.125e3
.param sfast  = 500e3
.param sslow  = {slow ? 10e3 : sreal}
.param v1 = {0.6-window}  v2 = {0.6+window}
.param v3 = {1.4-window}  v4 = {1.4+window}
.param v5 = {2.2-window}  v6 = {2.2+window}
.param vend = 2.3
.param t1 = {tstart+(v1-vstart)/sfast}
.param t2 = {t1+(v2-v1)/sslow}
.param t3 = {t2+(v3-v2)/sfast}
.param t4 = {t3+(v4-v3)/sslow}
.param t5 = {t4+(v5-v4)/sfast}
.param t6 = {t5+(v6-v5)/sslow}
.param tend = {t6+(vend-v6)/sfast}
.param tstop = {tend+0.2u}
.csparam tstop = {tstop}

* ---------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}
IB   vdd  vbias 5u
XMD  vbias vbias 0 0 sg13_hv_nmos w=4u l=2u  $ stands in for the bias block diode

* ---------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------
VRAMP ramp 0 pwl(0 {vstart} {tstart} {vstart} {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4}
+                {t5} {v5} {t6} {v6} {tend} {vend})
RINP  ramp inp 1k
VEN   endrv 0 pulse(0 {vddl} {tarm} 0.5n 0.5n 1 2)
XBUF  en endrv vddl 0 sg13g2_buf_1

VIN1 in1 0 0.6
VIN2 in2 0 1.4
VIN3 in3 0 2.2
RIN1 in1 inn1 1k
RIN2 in2 inn2 1k
RIN3 in3 inn3 1k

* ---------------------------------------------------------------
* comparators
* ---------------------------------------------------------------
XC1 vdd vddl 0 inp inn1 en trip1 vbias comparator
XC2 vdd vddl 0 inp inn2 en trip2 vbias comparator
XC3 vdd vddl 0 inp inn3 en trip3 vbias comparator

.control
save v(inp) v(inn1) v(inn2) v(inn3) v(trip1) v(trip2) v(trip3) v(vddl)

* trip level, slow ramp
tran 2n $&tstop 0 20n
meas tran vlogic find v(vddl) at=1u
let half = vlogic/2
set half = "$&half"
meas tran ttrip1 when v(trip1)=$half rise=1
meas tran ttrip2 when v(trip2)=$half rise=1
meas tran ttrip3 when v(trip3)=$half rise=1
meas tran vinp1 find v(inp) at=$&ttrip1
meas tran vinp2 find v(inp) at=$&ttrip2
meas tran vinp3 find v(inp) at=$&ttrip3
meas tran vinn1 find v(inn1) at=$&ttrip1
meas tran vinn2 find v(inn2) at=$&ttrip2
meas tran vinn3 find v(inn3) at=$&ttrip3
let trip1 = 1000*(vinp1-vinn1)
let trip2 = 1000*(vinp2-vinn2)
let trip3 = 1000*(vinp3-vinn3)
set trip1 = "$&trip1"
set trip2 = "$&trip2"
set trip3 = "$&trip3"

* delay, real ramp
alterparam slow = 0
reset
tran 2n $&tstop 0 20n
meas tran tcross1 when v(inp)=v(inn1) rise=1
meas tran tcross2 when v(inp)=v(inn2) rise=1
meas tran tcross3 when v(inp)=v(inn3) rise=1
meas tran tdone1 when v(trip1)=$half rise=1
meas tran tdone2 when v(trip2)=$half rise=1
meas tran tdone3 when v(trip3)=$half rise=1
let delay_ns_0p6 = 1e9*(tdone1-tcross1)
let delay_ns_1p4 = 1e9*(tdone2-tcross2)
let delay_ns_2p2 = 1e9*(tdone3-tcross3)

* equivalent trip at the real slope
* The delay runs from the crossing of INN, so delay times slope already holds the trip level.
let trip_mv_0p6 = $trip1
let trip_mv_1p4 = $trip2
let trip_mv_2p2 = $trip3
let slope_mv_per_ns = 0.078125
let equivalent_mv_0p6 = delay_ns_0p6*slope_mv_per_ns
let equivalent_mv_1p4 = delay_ns_1p4*slope_mv_per_ns
let equivalent_mv_2p2 = delay_ns_2p2*slope_mv_per_ns

* budget figures
* Calibration removes the part of the trip that is linear in the crossing level, so the bow is the
* 1.4 V trip against the line through the 0.6 and 2.2 V trips.
let equivalent = vector(3)
let equivalent[0] = equivalent_mv_0p6
let equivalent[1] = equivalent_mv_1p4
let equivalent[2] = equivalent_mv_2p2
let trip_spread_mv = vecmax(equivalent) - vecmin(equivalent)
let trip_bow_mv = equivalent_mv_1p4 - (equivalent_mv_0p6 + equivalent_mv_2p2)/2
let fullscale_trip_mv = equivalent_mv_2p2 - equivalent_mv_0p6
let offset_mv = trip_mv_1p4

print trip_mv_0p6 trip_mv_1p4 trip_mv_2p2
print delay_ns_0p6 delay_ns_1p4 delay_ns_2p2
print equivalent_mv_0p6 equivalent_mv_1p4 equivalent_mv_2p2
print trip_spread_mv trip_bow_mv fullscale_trip_mv
print offset_mv
.endc

