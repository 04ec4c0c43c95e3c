* ashslope power: ramp generator and the 90% column over one conversion
* ------------------------------------------------------------------
* power.sp  supply power of the generator plus one column
* ------------------------------------------------------------------
.include top_circuit.sp

* One conversion
* The logic releases the first ramp at 1.0327 us and the second at 24.0727 us (1152 counts later), both
* printed below as release_1 and release_2.
.tran 2n 24.2u 0 10n
.meas tran release_1 when v(rst)=0.6 fall=1
.meas tran release_2 when v(rst)=0.6 fall=2
.meas tran i_vdd   avg i(VDD)    from=1.0327u to=24.0727u
.meas tran i_vddl  avg i(VDDL)   from=1.0327u to=24.0727u
.meas tran i_col   avg i(VDDC2)  from=1.0327u to=24.0727u
.meas tran i_coll  avg i(VDDLC2) from=1.0327u to=24.0727u
.meas tran generator_mw param='-1000 * (i_vdd * vdd + i_vddl * vddl)'
.meas tran column_mw    param='-1000 * (i_col * vdd + i_coll * vddl)'
.meas tran total_mw     param='generator_mw + column_mw'

* The 90% column alone, armed before its trip and tripped after it. It is armed from count 1136 of the conversion
* before until count 1103, when the captures close (23.09 us), and trips near 20 us (printed as trip_2; the loop
* calibrates the slope, so the trip moves little between corners). The armed window starts 1 us after the release
* and ends 1.5 us before the trip; the tripped one starts 1.5 us after it and ends 0.2 us before the close.
.meas tran trip_2           when v(trip2)=0.6 cross=1 td=1.0327u
.meas tran i_col_armed      avg i(VDDC2)  from=2u to=18.5u
.meas tran i_coll_armed     avg i(VDDLC2) from=2u to=18.5u
.meas tran i_col_tripped    avg i(VDDC2)  from=21.5u to=22.9u
.meas tran i_coll_tripped   avg i(VDDLC2) from=21.5u to=22.9u
.meas tran column_armed_uw   param='-1e6 * (i_col_armed * vdd + i_coll_armed * vddl)'
.meas tran column_tripped_uw param='-1e6 * (i_col_tripped * vdd + i_coll_tripped * vddl)'
.end
