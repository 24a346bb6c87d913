* apf_replica: unit copy of the two b slices of OTA2 driving one Rrep unit

.include apf_ota.spice
.include apf_trires.spice
.include apf_cmfb.spice

* PAIR DEVICE ARRAY
* Eight parallel strings of eight signal-unit pair devices in series: the
* unit's W/L and current density at 64 times its area, so gm tracks the unit
* while the replica offset over dv shrinks eightfold.
.subckt apf_replica_string d g s b
XS1 n1 g s b sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XS2 n2 g n1 b sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XS3 n3 g n2 b sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XS4 n4 g n3 b sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XS5 n5 g n4 b sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XS6 n6 g n5 b sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XS7 n7 g n6 b sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XS8 d g n7 b sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
.ends

.subckt apf_replica_pairdev d g s
XP1 d g s s apf_replica_string
XP2 d g s s apf_replica_string
XP3 d g s s apf_replica_string
XP4 d g s s apf_replica_string
XP5 d g s s apf_replica_string
XP6 d g s s apf_replica_string
XP7 d g s s apf_replica_string
XP8 d g s s apf_replica_string
.ends

* REPLICA BODY
* The unit topology with large mirrors and sources: their mismatch would
* otherwise appear as a rep offset that the servo reads as a gain error.
* Same L/W ratios as the unit, so the operating point matches.
.subckt apf_replica_body vdd vss d1 d2 tail outp outn cmc vtail
XSWT st vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWS ss vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, same device as the unit tail
XMT tail vtail st vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirrors, unit W/L at 90 times the area (L at the 20 um model limit),
* about 0.5 mV input-referred each
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=19 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=19 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 outp d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=19 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 outn d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=19 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sources, unit W/L at 4 times the area; larger gates would put a pole near
* 0.5 MHz on the CM control of the replica
XM7 outn cmc ss vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM8 outp cmc ss vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt apf_replica_unit vdd vss inp inn outp outn cmc vtail
XM1 d1 inp tail apf_replica_pairdev
XM2 d2 inn tail apf_replica_pairdev
XB vdd vss d1 d2 tail outp outn cmc vtail apf_replica_body
.ends

* Rrep
* Each half is four parallel strings of four triode devices: R_u at 16 times
* the area of the R4 unit.
.subckt apf_replica_trihalf a b gate vss
XT00 a gate k01 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT01 k01 gate k02 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT02 k02 gate k03 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT03 k03 gate b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT10 a gate k11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT11 k11 gate k12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT12 k12 gate k13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT13 k13 gate b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT20 a gate k21 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT21 k21 gate k22 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT22 k22 gate k23 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT23 k23 gate b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT30 a gate k31 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT31 k31 gate k32 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT32 k32 gate k33 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT33 k33 gate b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt apf_replica vdd vss dvp dvn repp repn s2p s2n vc vtail vbn
XU0 vdd vss dvp dvn repp repn cmr vtail apf_replica_unit
XU1 vdd vss dvp dvn repp repn cmr vtail apf_replica_unit
XRP repp mr vc vss apf_replica_trihalf
XRN repn mr vc vss apf_replica_trihalf
XCM vdd vss repp repn s2p s2n cmr vtail apf_cmfb_rep
.ends
