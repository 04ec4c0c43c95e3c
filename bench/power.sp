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
.end
