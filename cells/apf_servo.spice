* apf_servo: reference string, its V-to-I and the comparison amplifier

* V-TO-I AMPLIFIER
* Holds the top of Rref (fb) at vcm, so Rref carries vcm/Rref and the string
* gets a third of it through the mirror: dv is a ratio of poly units times
* vcm. Apart from this gate the vcm pin feeds only the string centre, which
* takes the mismatch between XMS and XNS.
.subckt apf_servo_vi vdd vss vcm fb g vtail
XVT vt vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair near gm/ID 5 for slew against Cg, about 2 mV offset over 0.6 V
XV1 vy fb vt vt sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XV2 g vcm vt vt sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVY vy vy vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVX g vy vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole on the mirror gate
* Cg returns to vss so that g starts at 0 V and the string comes up at full
* current within the supply ramp. Returned to vdd, g started at vdd and the
* string took 5 us to come up.
XCG g vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends

* REFERENCE STRING
.subckt apf_servo_string vdd vss vcm g x s2p s2n dvp dvn
* The taps are also the rep loop's reference. The servo pairs' tails follow
* the rep CM and drag the taps through the 4000 um2 gates; 10 pF a tap holds
* them still and gives the rep loop 3 deg at ff_hot.
XCTP s2p vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCTN s2n vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* mirror units near gm/ID 4, 0.4 % current mismatch a unit
XMR1 x g vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=20 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMR2 x g vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=20 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMR3 x g vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=20 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMS s2p g vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=20 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMK k g vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=20 ad=0.38 as=0.38 pd=3.18 ps=3.18
XNK k k vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS s2n k vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Rref, 20 string units
XRR01 x r01 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR02 r01 r02 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR03 r02 r03 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR04 r03 r04 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR05 r04 r05 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR06 r05 r06 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR07 r06 r07 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR08 r07 r08 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR09 r08 r09 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR10 r09 r10 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR11 r10 r11 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR12 r11 r12 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR13 r12 r13 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR14 r13 r14 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR15 r14 r15 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR16 r15 r16 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR17 r16 r17 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR18 r17 r18 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR19 r18 r19 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRR20 r19 vss vss sky130_fd_pr__res_high_po w=0.69 l=50

* string
* Every resistor is the same 0.69 um unit as Rref, so the poly width bias
* and the heads cancel in dv (40 mV). The taps sit 1.895 dv apart (Rb of
* 44.76 um against 50), below 2 by the replica's chord compression at dv and
* the loss in its drain resistors. The ratio is centred over the crossings
* of supply and temperature: a lower one costs flatness on the slow process
* at 85 C, a higher one the noise at ff_hot. About 130 um2 of Ra and of Rb
* hold the ratio to 0.12 %.
XRB1 s2p sb1 vss sky130_fd_pr__res_high_po w=0.69 l=44.76
XRB2 sb1 dvp vss sky130_fd_pr__res_high_po w=0.69 l=44.76
XRA1 dvp sa1 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRA2 sa1 vcm vss sky130_fd_pr__res_high_po w=0.69 l=50
XRA3 vcm sa2 vss sky130_fd_pr__res_high_po w=0.69 l=50
XRA4 sa2 dvn vss sky130_fd_pr__res_high_po w=0.69 l=50
XRB3 dvn sb2 vss sky130_fd_pr__res_high_po w=0.69 l=44.76
XRB4 sb2 s2n vss sky130_fd_pr__res_high_po w=0.69 l=44.76
.ends

* COMPARISON AMPLIFIER
.subckt apf_servo_amp vdd vss vcm repp repn s2p s2n vc vtail holda holdb holdbn vref
* input stage
* Two pairs compare like nodes, repp with the upper tap and repn with the
* lower, each on its own tail, and their drain currents add. Each pair
* balances near zero input, so a tail mismatch scales only the small CM
* difference between rep and the string. o1 falls when rep exceeds the taps.
* tails of the unit's W/L at 16 times its area, about 1 % current mismatch
XTP tp vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN tn vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4000 um2 a device, 0.15 to 0.17 mV, in weak inversion. The wells sit at
* vdd: the body effect lifts the sources by about 0.15 V, which pair N needs
* at ff_hot above the mirror.
XP1 o1 repp tp vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=20 ad=58 as=58 pd=400.58 ps=400.58
XP2 o2 s2p tp vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=20 ad=58 as=58 pd=400.58 ps=400.58
XN1 o1 s2n tn vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=20 ad=58 as=58 pd=400.58 ps=400.58
XN2 o2 repn tn vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=20 ad=58 as=58 pd=400.58 ps=400.58

* load mirror, three 4/20 devices in series a side: 240 um2 at a low gm/ID
XL2A o2 o2 l2a vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2B l2a o2 l2b vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2C l2b o2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1A o1 o2 l1a vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1B l1a o2 l1b vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1C l1b o2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* Twice a tail's current into a driver of twice a mirror side's W/L, so o1
* sits at o2 and the pairs see equal drain voltages: at ff_hot pair N keeps
* only 0.17 V, where a difference between o1 and o2 becomes an offset. One
* driver device keeps o1 light, since its gate sets the second pole.
XLD1 vc vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD2 vc vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDR vc o1 vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=20 ad=0.77 as=0.77 pd=5.92 ps=5.92
* Rz of 320 kOhm at tt is 2.3 to 3.4 times 1/gm of the driver over the
* corners and puts the zero at 130 to 290 kHz, at or below the replica pole
* (about 290 kHz at tt and at ff, -40 C), where the crossover doubles.
XRZ vc cz vss sky130_fd_pr__res_high_po w=0.35 l=320
XCM cz o1 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* power-up holds
* The input gates couple rep and the taps to their wells at vdd during the
* supply ramp, which cuts both pairs off. Until holda falls the four inputs
* are tied to vcm. Until holdb falls VC is driven from vref and o1 is tied
* to o2, so the Miller capacitor holds VC - o2 and VC starts from vref on
* release instead of from wherever o1 sat.
XHRP repp holda vcm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHRN repn holda vcm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHSP s2p holda vcm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHSN s2n holda vcm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHO o1 holdb o2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHV vc holdbn vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* POWER-UP TIMING AND VC START LEVEL
* Two poly RC timers from vdd. holda falls near 2 us, once the ramp is over,
* and holdb near 5.5 us, once the string, the replica and the rep loop have
* settled with VC at vref. The inverter thresholds are skewed to about
* vdd/3 (holda) and vdd/2 (holdb). After release every hold switch sits at
* Vgs = 0 or below.
.subckt apf_servo_start vdd vss vcm vtail holda holdb holdbn vref
XRA vdd pa vss sky130_fd_pr__res_high_po w=0.35 l=700
XCA pa vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XIAP holda pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIAN holda pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB vdd pb vss sky130_fd_pr__res_high_po w=0.35 l=1600
XCB pb vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XIBP holdb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIBN holdb pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XICP holdbn holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XICN holdbn holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vref, a unit tail's current into a diode of the triode unit's geometry on
* vcm: vcm plus a threshold plus an overdrive, within 40 mV of the settled VC
* at the three corners. The branch is on only while holdb is high, and it
* draws its 3.5 uA from vcm meanwhile.
XRS rs holdbn vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.42 as=1.42 pd=10.38 ps=10.38
XRT vref vtail rs vdd sky130_fd_pr__pfet_01v8_lvt w=4.9 l=4 ad=1.42 as=1.42 pd=10.38 ps=10.38
XRD vref vref vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt apf_servo vdd vss vcm repp repn dvp dvn vc vtail holda s2p s2n
XVI vdd vss vcm x g vtail apf_servo_vi
XSTR vdd vss vcm g x s2p s2n dvp dvn apf_servo_string
XAMP vdd vss vcm repp repn s2p s2n vc vtail holda holdb holdbn vref apf_servo_amp
XSTART vdd vss vcm vtail holda holdb holdbn vref apf_servo_start
.ends
