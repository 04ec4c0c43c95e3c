* ---------------------------------------------------------------
* caldac.spice  9-bit R-2R calibration DAC
* ---------------------------------------------------------------
.subckt caldac VDD VDDL VSS VR VDAC D8 D7 D6 D5 D4 D3 D2 D1 D0

* output resistor, 2R/3 to VR
XRB1   VR     rb0   VSS rppd w=2u l=500u  $ unit, 600 um2 class for 0.05 % matching
XRB2   rb0    VDAC   VSS rppd w=2u l=500u  $ unit
XRB3   VR     rb1   VSS rppd w=2u l=500u  $ unit, 600 um2 class for 0.05 % matching
XRB4   rb1    VDAC   VSS rppd w=2u l=500u  $ unit
XRB5   VR     rb2   VSS rppd w=2u l=500u  $ unit, 600 um2 class for 0.05 % matching
XRB6   rb2    VDAC   VSS rppd w=2u l=500u  $ unit

* ladder series resistors
XRS0   n0     n1     VSS rppd w=2u l=500u  $ unit R
XRS1   n1     n2     VSS rppd w=2u l=500u  $ unit R
XRS2   n2     n3     VSS rppd w=2u l=500u  $ unit R
XRS3   n3     n4     VSS rppd w=2u l=500u  $ unit R
XRS4   n4     n5     VSS rppd w=2u l=500u  $ unit R
XRS5   n5     n6     VSS rppd w=2u l=500u  $ unit R
XRS6   n6     n7     VSS rppd w=2u l=500u  $ unit R
XRS7   n7     VDAC   VSS rppd w=2u l=500u  $ unit R

* termination leg
XRT1   n0     t0     VSS rppd w=2u l=499.82u  $ leg unit, shortened by half a switch
XRT2   t0     st     VSS rppd w=2u l=499.82u  $ leg unit
XMT    st     VDD    VSS VSS sg13_hv_nmos w=40u l=0.6u  $ always on, copies the leg switch resistance

* bit 8
XL8    VDD VDDL VSS D8 on8 off8 lshift_up
XRL8A  VDAC   m8     VSS rppd w=2u l=499.82u  $ leg unit, shortened by half a switch
XRL8B  m8     s8     VSS rppd w=2u l=499.82u  $ leg unit
XMH8   s8     on8    VR  VSS sg13_hv_nmos w=50u l=0.6u  $ 45 ohm at VGS 2.7 V, full VDD gate
XML8   s8     off8   VSS VSS sg13_hv_nmos w=40u l=0.6u  $ 45 ohm at VGS 3.3 V, full VDD gate

* bit 7
XL7    VDD VDDL VSS D7 on7 off7 lshift_up
XRL7A  n7     m7     VSS rppd w=2u l=499.82u  $ leg unit, shortened by half a switch
XRL7B  m7     s7     VSS rppd w=2u l=499.82u  $ leg unit
XMH7   s7     on7    VR  VSS sg13_hv_nmos w=50u l=0.6u  $ 45 ohm at VGS 2.7 V, full VDD gate
XML7   s7     off7   VSS VSS sg13_hv_nmos w=40u l=0.6u  $ 45 ohm at VGS 3.3 V, full VDD gate

* bit 6
XL6    VDD VDDL VSS D6 on6 off6 lshift_up
XRL6A  n6     m6     VSS rppd w=2u l=499.82u  $ leg unit, shortened by half a switch
XRL6B  m6     s6     VSS rppd w=2u l=499.82u  $ leg unit
XMH6   s6     on6    VR  VSS sg13_hv_nmos w=50u l=0.6u  $ 45 ohm at VGS 2.7 V, full VDD gate
XML6   s6     off6   VSS VSS sg13_hv_nmos w=40u l=0.6u  $ 45 ohm at VGS 3.3 V, full VDD gate

* bit 5
XL5    VDD VDDL VSS D5 on5 off5 lshift_up
XRL5A  n5     m5     VSS rppd w=2u l=499.82u  $ leg unit, shortened by half a switch
XRL5B  m5     s5     VSS rppd w=2u l=499.82u  $ leg unit
XMH5   s5     on5    VR  VSS sg13_hv_nmos w=50u l=0.6u  $ 45 ohm at VGS 2.7 V, full VDD gate
XML5   s5     off5   VSS VSS sg13_hv_nmos w=40u l=0.6u  $ 45 ohm at VGS 3.3 V, full VDD gate

* bit 4
XL4    VDD VDDL VSS D4 on4 off4 lshift_up
XRL4A  n4     m4     VSS rppd w=2u l=499.82u  $ leg unit, shortened by half a switch
XRL4B  m4     s4     VSS rppd w=2u l=499.82u  $ leg unit
XMH4   s4     on4    VR  VSS sg13_hv_nmos w=50u l=0.6u  $ 45 ohm at VGS 2.7 V, full VDD gate
XML4   s4     off4   VSS VSS sg13_hv_nmos w=40u l=0.6u  $ 45 ohm at VGS 3.3 V, full VDD gate

* bit 3
XL3    VDD VDDL VSS D3 on3 off3 lshift_up
XRL3A  n3     m3     VSS rppd w=2u l=499.82u  $ leg unit, shortened by half a switch
XRL3B  m3     s3     VSS rppd w=2u l=499.82u  $ leg unit
XMH3   s3     on3    VR  VSS sg13_hv_nmos w=50u l=0.6u  $ 45 ohm at VGS 2.7 V, full VDD gate
XML3   s3     off3   VSS VSS sg13_hv_nmos w=40u l=0.6u  $ 45 ohm at VGS 3.3 V, full VDD gate

* bit 2
XL2    VDD VDDL VSS D2 on2 off2 lshift_up
XRL2A  n2     m2     VSS rppd w=2u l=499.82u  $ leg unit, shortened by half a switch
XRL2B  m2     s2     VSS rppd w=2u l=499.82u  $ leg unit
XMH2   s2     on2    VR  VSS sg13_hv_nmos w=50u l=0.6u  $ 45 ohm at VGS 2.7 V, full VDD gate
XML2   s2     off2   VSS VSS sg13_hv_nmos w=40u l=0.6u  $ 45 ohm at VGS 3.3 V, full VDD gate

* bit 1
XL1    VDD VDDL VSS D1 on1 off1 lshift_up
XRL1A  n1     m1     VSS rppd w=2u l=499.82u  $ leg unit, shortened by half a switch
XRL1B  m1     s1     VSS rppd w=2u l=499.82u  $ leg unit
XMH1   s1     on1    VR  VSS sg13_hv_nmos w=50u l=0.6u  $ 45 ohm at VGS 2.7 V, full VDD gate
XML1   s1     off1   VSS VSS sg13_hv_nmos w=40u l=0.6u  $ 45 ohm at VGS 3.3 V, full VDD gate

* bit 0
XL0    VDD VDDL VSS D0 on0 off0 lshift_up
XRL0A  n0     m0     VSS rppd w=2u l=499.82u  $ leg unit, shortened by half a switch
XRL0B  m0     s0     VSS rppd w=2u l=499.82u  $ leg unit
XMH0   s0     on0    VR  VSS sg13_hv_nmos w=50u l=0.6u  $ 45 ohm at VGS 2.7 V, full VDD gate
XML0   s0     off0   VSS VSS sg13_hv_nmos w=40u l=0.6u  $ 45 ohm at VGS 3.3 V, full VDD gate

.ends caldac
