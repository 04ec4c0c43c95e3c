* ---------------------------------------------------------------
* lshift_dn.spice  3.3 V to 1.2 V level shifter
* ---------------------------------------------------------------
.subckt lshift_dn VDD VDDL VSS IN OUT

* hv inverter on VDDL
* Its gates take the full 3.3 V swing, so only hv devices see IN and the lv stage sees VDDL levels.
XM1 inb IN  VSS  VSS  sg13_hv_nmos w=1u   l=0.6u   $ gate reaches VDD, DR9 length
XM2 inb IN  VDDL VDDL sg13_hv_pmos w=2u   l=0.5u   $ wide for 1.08 V of drive at slow

* output inverter
XM3 OUT inb VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u  $ lv logic, sees only VDDL
XM4 OUT inb VDDL VDDL sg13_lv_pmos w=1u   l=0.13u  $ lv logic, sees only VDDL

.ends lshift_dn
