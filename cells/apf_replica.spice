* apf_replica: unit copy of the two b slices of OTA2 driving one Rrep unit

.include apf_ota.spice
.include apf_trires.spice
.include apf_cmfb.spice

* PAIR DEVICE ARRAY
* Four parallel strings of four signal-unit devices in series: the unit's W/L
* and current density at 16 times its area, so gm tracks the unit.
.subckt apf_replica_pairdev d g s
XA1 a1 g s s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XA2 a2 g a1 s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XA3 a3 g a2 s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XA4 d g a3 s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XB1 b1 g s s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XB2 b2 g b1 s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XB3 b3 g b2 s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XB4 d g b3 s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XC1 c1 g s s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XC2 c2 g c1 s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XC3 c3 g c2 s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XC4 d g c3 s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XD1 e1 g s s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XD2 e2 g e1 s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XD3 e3 g e2 s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XD4 d g e3 s sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
.ends

.subckt apf_replica_unit vdd vss inp inn outp outn cmc vtail
XM1 d1 inp tail apf_replica_pairdev
XM2 d2 inn tail apf_replica_pairdev
XB vdd vss d1 d2 tail outp outn cmc vtail vss apf_ota_body
.ends

.subckt apf_replica vdd vss dvp dvn repp repn vcm vc vtail vbn
XU0 vdd vss dvp dvn repp repn cmr vtail apf_replica_unit
XU1 vdd vss dvp dvn repp repn cmr vtail apf_replica_unit
XR repp repn mr vc vss apf_trires_unit
XCM vdd vss repp repn vcm cmr vtail vbn apf_cmfb wtail=0.42 ltail=14 lrc=219
.ends
