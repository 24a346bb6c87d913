* apf_cmfb: common-mode loops

* b AND rep LOOPS
* A PMOS pair compares the output CM with vcm. Its error drives a PI
* controller (Rc in series with Cx), which trims a small part of the
* output-source current on cmc; the fixed part comes from vbn. The integral
* part removes the systematic error that a proportional loop leaves between
* the cmc diode and the unit sources, which would move every floating triode
* pair 0.5 % a mV. The output node (11 pF on b, the servo gates on rep) is the
* other integrator, so the zero of Rc Cx sets the phase margin.
* Cx returns to vbn, not vss: the trim gate sits near vbn in operation, so at
* power-up cx rises with vbn and the slow integrator has little to slew.
.subckt apf_cmfb vdd vss sensep sensen vcm cmc vtail vbn wtail=1 ltail=4 lrc=500 wmc=0.42 lmc=4
* tail: 0.73 uA on b (a quarter of the unit-tail reference), 0.1 uA on rep
* so that the lighter rep node crosses near 1 MHz
XT t vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wtail} l={ltail} ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense halves and reference, 80 um2 a side for a low CM offset
XS1 cx sensep t t sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2 cx sensen t t sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR y vcm t t sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* long mirror for a high-impedance error node
XMY y y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMX cx y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PI controller: Rc of 500 kOhm on b (zero at 64 kHz) and 220 kOhm on rep
* (zero at 145 kHz) with 5 pF
XRC cx cz vss sky130_fd_pr__res_high_po w=0.35 l={lrc}
XCX cz vbn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* trim and fixed parts of the source current; the fixed part from vbn is
* close to the unit's 1.45 uA, the trim takes up the rest
XMZ cmc cx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF cmc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=2 ad=0.17 as=0.17 pd=1.74 ps=1.74
* copy of the output source it drives, and its switch
XSW sc vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC cmc cmc sc vdd sky130_fd_pr__pfet_01v8_lvt w={wmc} l={lmc} ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* out LOOP
* Senses the R4 mid-point, which carries neither DC nor the fundamental, so
* no sense gate loads out. The out node has a fraction of a pF and a CM
* impedance of ro/N, so its pole sits near 400 kHz at code 0. The loop is a
* pure integrator on Cx with a tiny tail and a weak trim device, to cross
* well below that pole at every code.
.subckt apf_cmfb_slow vdd vss sense vcm cmc vtail vbn
* tail, 68 nA
XT t vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS cx sense t t sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XR y vcm t t sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMY y y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMX cx y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* integrator, 5 pF
XCX cx vbn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* trim (tens of nA) and fixed parts of the source current
XMZ cmc cx vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMF cmc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=2 ad=0.18 as=0.18 pd=1.86 ps=1.86
XSW sc vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC cmc cmc sc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
