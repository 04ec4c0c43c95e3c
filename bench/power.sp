* ashslope power: ramp generator and the 90% column over one conversion
* ------------------------------------------------------------------
* power.sp  supply power of the generator plus one column
* ------------------------------------------------------------------
.include top_circuit.sp

* One conversion
* The logic releases the first ramp at 1.0116 us and the second at 24.0516 us (1152 counts later).
.tran 2n 24.2u 0 10n
.meas tran i_vdd   avg i(VDD)    from=1.0116u to=24.0516u
.meas tran i_vddl  avg i(VDDL)   from=1.0116u to=24.0516u
.meas tran i_col   avg i(VDDC2)  from=1.0116u to=24.0516u
.meas tran i_coll  avg i(VDDLC2) from=1.0116u to=24.0516u
.meas tran generator_mw param='-1000 * (i_vdd * vdd + i_vddl * vddl)'
.meas tran column_mw    param='-1000 * (i_col * vdd + i_coll * vddl)'
.meas tran total_mw     param='generator_mw + column_mw'
.end
