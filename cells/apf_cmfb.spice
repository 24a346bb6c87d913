* apf_cmfb: common-mode loop

* A PMOS pair compares the output CM with vcm and integrates the error on cx.
* cx trims a small part of the output-source current; the fixed part comes
* from vbn. The integrator removes the systematic error that a proportional
* loop leaves between the cmc diode and the unit sources, which moves every
* floating triode pair 0.5 % a mV. On out both sense gates take the R4
* mid-point, which carries neither DC nor the fundamental, so no sense gate
* loads out.
.subckt apf_cmfb vdd vss sensep sensen vcm cmc vtail vbn
* tail, 0.815 uA (a quarter of the unit-tail reference)
XT t vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense halves and reference, 80 um2 a side for a low CM offset
XS1 cx sensep t t sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2 cx sensen t t sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR y vcm t t sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* long mirror for a high-impedance integrator node
XMY y y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMX cx y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* integrator, 1.8 pF with a 100 kOhm zero
XRC cx cz vss sky130_fd_pr__res_high_po w=0.35 l=90
XCX cz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* trim and fixed parts of the source current
XMZ cmc cx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF cmc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
* copy of a unit output source and its switch
XSW sc vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC cmc cmc sc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
