* ---------------------------------------------------------------
* lshift_up.spice  1.2 V to 3.3 V level shifter
* ---------------------------------------------------------------
.subckt lshift_up VDD VDDL VSS IN OUT OUTB

* input inverter at VDDL
XM1 inb   IN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u  $ lv logic, sees only VDDL
XM2 inb   IN   VDDL VDDL sg13_lv_pmos w=1u   l=0.13u  $ lv logic, sees only VDDL

* pull-downs
XM3 nodea IN   VSS  VSS  sg13_hv_nmos w=2.7u l=0.6u   $ full VDD across it, W/L kept for 1.08 V of drive at slow
XM4 nodeb inb  VSS  VSS  sg13_hv_nmos w=2.7u l=0.6u   $ full VDD across it, W/L kept for 1.08 V of drive at slow

* cross-coupled loads
XM5 nodea nodeb VDD VDD  sg13_hv_pmos w=0.5u l=1u     $ weak against the pull-down at slow
XM6 nodeb nodea VDD VDD  sg13_hv_pmos w=0.5u l=1u     $ weak against the pull-down at slow

* output drivers
XM7 OUT   nodea VSS VSS  sg13_hv_nmos w=1u   l=0.6u   $ full VDD on gate, DR9 length
XM8 OUT   nodea VDD VDD  sg13_hv_pmos w=2u   l=0.5u   $ full VDD on gate, DR9 length
XM9 OUTB  nodeb VSS VSS  sg13_hv_nmos w=1u   l=0.6u   $ full VDD on gate, DR9 length
XM10 OUTB nodeb VDD VDD  sg13_hv_pmos w=2u   l=0.5u   $ full VDD on gate, DR9 length

.ends lshift_up
