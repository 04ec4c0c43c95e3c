* ---------------------------------------------------------------
* rstswitch.spice  integrator reset switch with up-shifter
* ---------------------------------------------------------------
.subckt rstswitch VDD VDDL VSS A B RST

* gate drive
XLS   VDD VDDL VSS RST GATE GATEB lshift_up

* switch
XM1   A   GATE  B  VSS  sg13_hv_nmos w=3u l=0.6u               $ under 1 kOhm at 0.56 V, L for full VDD on the gate

.ends rstswitch
