* apf_replica: unit copy of the two b slices of OTA2 driving one Rrep unit

.include apf_ota.spice
.include apf_trires.spice

* PAIR DEVICE ARRAY
* Eight parallel strings of eight signal-unit pair devices in series: the
* unit's W/L and current density at 64 times its area, so gm tracks the unit
* while the replica offset over dv shrinks eightfold.
.subckt apf_replica_string d g s b
XS1 n1 g s b sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XS2 n2 g n1 b sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XS3 n3 g n2 b sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XS4 n4 g n3 b sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XS5 n5 g n4 b sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XS6 n6 g n5 b sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XS7 n7 g n6 b sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XS8 d g n7 b sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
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

* MIRROR ARRAYS
* Six parallel strings of six of the unit's mirror devices: the unit's W/L at
* 36 times its area, so the diode drop and the pair's drain headroom follow
* the unit within a few mV over corners. A single long device of the same W/L
* sits 80 mV lower and spreads the replica gain against the unit by 1 %.
.subckt apf_replica_mirrordev d g s b
XS1 n1 g s b sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XS2 n2 g n1 b sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XS3 n3 g n2 b sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XS4 n4 g n3 b sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XS5 n5 g n4 b sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XS6 d g n5 b sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
.ends

.subckt apf_replica_mirror d g s b
XP1 d g s b apf_replica_mirrordev
XP2 d g s b apf_replica_mirrordev
XP3 d g s b apf_replica_mirrordev
XP4 d g s b apf_replica_mirrordev
XP5 d g s b apf_replica_mirrordev
XP6 d g s b apf_replica_mirrordev
.ends

* MIRROR RESISTORS
* Four parallel strings of four of the unit's Rs, so that the degeneration
* and the drop on Rs track the unit over corners.
.subckt apf_replica_rsstring a b
XS1 a k1 b sky130_fd_pr__res_high_po w=0.35 l=80
XS2 k1 k2 b sky130_fd_pr__res_high_po w=0.35 l=80
XS3 k2 k3 b sky130_fd_pr__res_high_po w=0.35 l=80
XS4 k3 b b sky130_fd_pr__res_high_po w=0.35 l=80
.ends

.subckt apf_replica_rs a b
XP1 a b apf_replica_rsstring
XP2 a b apf_replica_rsstring
XP3 a b apf_replica_rsstring
XP4 a b apf_replica_rsstring
.ends

* REPLICA BODY
* The unit topology with large mirrors and sources: their mismatch would
* otherwise appear as a rep offset that the servo reads as a gain error.
* Same current densities as the unit, so the operating point matches.
.subckt apf_replica_body vdd vss d1 d2 tail outp outn cmc vfix vtail
XSWT st vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.42 as=1.42 pd=10.38 ps=10.38
XSWS ss vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.42 as=1.42 pd=10.38 ps=10.38
* tail, same device as the unit tail
XMT tail vtail st vdd sky130_fd_pr__pfet_01v8_lvt w=4.9 l=4 ad=1.42 as=1.42 pd=10.38 ps=10.38

* degenerated mirrors, gm Rs as in the unit
XM3 d1 d1 s1 vss apf_replica_mirror
XM4 d2 d2 s2 vss apf_replica_mirror
XM5 outp d1 s5 vss apf_replica_mirror
XM6 outn d2 s6 vss apf_replica_mirror
XR3 s1 vss apf_replica_rs
XR4 s2 vss apf_replica_rs
XR5 s5 vss apf_replica_rs
XR6 s6 vss apf_replica_rs

* fixed sources, 0.81 uA at tt (46 % of the source current), 57 um2 each for
* matching; gate from the replica's own bias. Two devices in series because
* the pfet_01v8_lvt models end at L = 20 um.
XM7F outn vfix f7 vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=15 ad=0.55 as=0.55 pd=4.78 ps=4.78
XM7G f7 vfix ss vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=15 ad=0.55 as=0.55 pd=4.78 ps=4.78
XM8F outp vfix f8 vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=15 ad=0.55 as=0.55 pd=4.78 ps=4.78
XM8G f8 vfix ss vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=15 ad=0.55 as=0.55 pd=4.78 ps=4.78
* trim sources on the CM control at 0.6 times the loop copy's current. The
* gate area stays that of the former 0.84/6.8 source, so the cmc pole does not
* move. The trim cannot fall below 0.6 times the loop's fixed current, so it
* must carry about half the source current to keep range below its operating
* point.
XM7 outn cmc ss vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=9.6 ad=0.17 as=0.17 pd=1.78 ps=1.78
XM8 outp cmc ss vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=9.6 ad=0.17 as=0.17 pd=1.78 ps=1.78
.ends

* FIXED SOURCE BIAS
* A copy of the unit tail at its density feeds a PMOS diode of the fixed
* source geometry, so the fixed part follows the sink current over corners
* and the CM loop trims only mismatch. Each unit has its own, so the unit
* keeps the ports of the signal unit.
.subckt apf_replica_fixbias vdd vss vfix vtail
* tail copy, 0.81 uA: its drain sits lower than the unit tail's
XSW sf vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT fn vtail sf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long NMOS mirror, away from weak inversion for current matching
XFN fn fn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFM vfix fn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode behind the same switch as the sources
XSD sd vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.42 as=1.42 pd=10.38 ps=10.38
XFD vfix vfix fd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=15 ad=0.55 as=0.55 pd=4.78 ps=4.78
XFE fd vfix sd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=15 ad=0.55 as=0.55 pd=4.78 ps=4.78
.ends

.subckt apf_replica_unit vdd vss inp inn outp outn cmc vtail
XFB vdd vss vfix vtail apf_replica_fixbias
XM1 e1 inp tail apf_replica_pairdev
XM2 e2 inn tail apf_replica_pairdev
* drain resistors, 38 kOhm a side in two halves. Their drop takes 68 mV of
* the stacks' drain headroom, so that the stacks lose gain as the unit's pair
* does where the headroom is least (fast process, hot): the unit's pair, a
* single short device, loses 3.6 to 7.4 % of its signal into its mirror diode
* through its own r_o over the corners, the stacks almost none.
XRX1 e1 x1 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRX2 x1 d1 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRX3 e2 x2 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRX4 x2 d2 vss sky130_fd_pr__res_high_po w=0.35 l=19
XB vdd vss d1 d2 tail outp outn cmc vfix vtail apf_replica_body
.ends

* Rrep
* Each half is two parallel strings of two triode devices of the R4 unit: R_u
* at four times the unit's area, which is the area of the first cut's Rrep.
* A larger Rrep loads rep with channel capacitance and takes phase from the
* rep CM loop and the servo.
.subckt apf_replica_trihalf a b gate vss
XT00 a gate k01 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT01 k01 gate b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT10 a gate k11 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT11 k11 gate b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt apf_replica vdd vss dvp dvn repp repn cmr vc vtail
XU0 vdd vss dvp dvn repp repn cmr vtail apf_replica_unit
XU1 vdd vss dvp dvn repp repn cmr vtail apf_replica_unit
XRP repp mr vc vss apf_replica_trihalf
XRN repn mr vc vss apf_replica_trihalf
.ends
