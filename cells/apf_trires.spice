* apf_trires: balanced nfet_01v8_lvt triode resistor groups

* UNIT
* R_u = 53 kOhm from each side to the floating mid-point at a CM of 0.6 V.
* W/L = 0.28 as in the first cut at four times its area, for half the
* resistance mismatch. The unit current rose by 22 %, so R_u falls by a larger
* overdrive (about 0.24 V at tt) with VC near 1.44 V, 1.46 V at ss_cold.
.subckt apf_trires_unit p n mid gate vss
XMP p gate mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN n gate mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

* GATE DRIVER
* Supplied from VC, so an on group sees exactly VC and an off group vss.
.subckt apf_trires_drive vc vss enb gate
XMP gate enb vc vc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* GROUPS OF WEIGHT 2, 1, 2, 4
.subckt apf_trires p n mid vc vss enb0 enb1 enb2
XD1 vc vss enb0 g1 apf_trires_drive
XD2 vc vss enb1 g2 apf_trires_drive
XD4 vc vss enb2 g4 apf_trires_drive
XR0 p n mid vc vss apf_trires_unit
XR1 p n mid vc vss apf_trires_unit
XR2 p n mid g1 vss apf_trires_unit
XR3 p n mid g2 vss apf_trires_unit
XR4 p n mid g2 vss apf_trires_unit
XR5 p n mid g4 vss apf_trires_unit
XR6 p n mid g4 vss apf_trires_unit
XR7 p n mid g4 vss apf_trires_unit
XR8 p n mid g4 vss apf_trires_unit
.ends
