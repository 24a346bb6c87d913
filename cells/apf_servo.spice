* apf_servo: reference string and differential-difference Miller amplifier

.subckt apf_servo vdd vss vcm repp repn dvp dvn vc vtail vbn
* STRING
* Matched sources feed the string, so vcm carries only their mismatch.
* dv = 2 Ra I = 29 mV at tt. The 2dv taps sit 2(1 + c) dv apart, with Rb
* 1 % longer than Ra. c = +0.5 % is one fixed ratio that folds the chord
* compression at dv and the replica array's gm against the unit; it is set
* between the low-frequency gain and the 10 MHz droop at ff_hot.
XIS s2p vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1 s2p sb1 vss sky130_fd_pr__res_high_po w=0.35 l=10.1
XRB2 sb1 dvp vss sky130_fd_pr__res_high_po w=0.35 l=10.1
XRA1 dvp sa1 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRA2 sa1 vcm vss sky130_fd_pr__res_high_po w=0.35 l=10
XRA3 vcm sa2 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRA4 sa2 dvn vss sky130_fd_pr__res_high_po w=0.35 l=10
XRB3 dvn sb2 vss sky130_fd_pr__res_high_po w=0.35 l=10.1
XRB4 sb2 s2n vss sky130_fd_pr__res_high_po w=0.35 l=10.1
XIK s2n vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT STAGE
* o1 falls when the replica output exceeds the 2dv span.
XTA ta vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB tb vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1 o1 repp ta ta sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XA2 o2 repn ta ta sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XB1 o1 s2n tb tb sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XB2 o2 s2p tb tb sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XL2 o2 o2 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=20 ad=1.22 as=1.22 pd=8.98 ps=8.98
XL1 o1 o2 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=20 ad=1.22 as=1.22 pd=8.98 ps=8.98

* OUTPUT STAGE
XLD vc vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDR vc o1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.49 as=0.49 pd=3.7 ps=3.7
XRZ vc cz vss sky130_fd_pr__res_high_po w=0.35 l=20
XCM cz o1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
