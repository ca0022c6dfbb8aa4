* Level shifter, 1.2 V to vcc
.subckt la_ls a y yb vddl vcc vss

* Input inverter on vddl
XMinp ab a vddl vddl sg13_hv_pmos w=16u l=0.45u ; wide, since its gate drive is only vddl
XMinn ab a vss vss sg13_hv_nmos w=4u l=0.45u ; drives one pull-down gate

* Latch with input pull-downs
* Each latch PMOS has a series PMOS on the same input as its pull-down, which weakens the contention at low vddl.
XMpulla nset a vss vss sg13_hv_nmos w=24u l=0.45u ; must win at vddl 1.08 V, ss, -40 C
XMpullb nreset ab vss vss sg13_hv_nmos w=24u l=0.45u
XMlatcha seta nreset vcc vcc sg13_hv_pmos w=4u l=0.45u ; weak against the pull-downs
XMlima nset a seta vcc sg13_hv_pmos w=4u l=0.45u ; same size as the latch PMOS
XMlatchb resetb nset vcc vcc sg13_hv_pmos w=4u l=0.45u
XMlimb nreset ab resetb vcc sg13_hv_pmos w=4u l=0.45u

* Keeper sets y when vddl is absent
* The detector pull-up is long and narrow, because it conducts about 20 nA whenever vddl is present.
XMdetp novddl vddl vcc vcc sg13_hv_pmos w=0.15u l=60u
XMdetn novddl vddl vss vss sg13_hv_nmos w=1u l=0.45u ; easily beats the detector pull-up at 1.08 V
XMkeep nset novddl vss vss sg13_hv_nmos w=4u l=0.45u ; overrides the latch PMOS, off while vddl is present

* Output buffers for about 200 fF each
XMyp1 ybuf nreset vcc vcc sg13_hv_pmos w=4u l=0.45u ; small first stage, light load on the latch
XMyn1 ybuf nreset vss vss sg13_hv_nmos w=2u l=0.45u
XMyp2 y ybuf vcc vcc sg13_hv_pmos w=12u l=0.45u ; 300 ps edges into 200 fF
XMyn2 y ybuf vss vss sg13_hv_nmos w=6u l=0.45u
XMybp1 ybbuf nset vcc vcc sg13_hv_pmos w=4u l=0.45u
XMybn1 ybbuf nset vss vss sg13_hv_nmos w=2u l=0.45u
XMybp2 yb ybbuf vcc vcc sg13_hv_pmos w=12u l=0.45u
XMybn2 yb ybbuf vss vss sg13_hv_nmos w=6u l=0.45u
.ends
