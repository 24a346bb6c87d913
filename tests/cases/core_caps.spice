* extracted-style core for the capacitance reader
Cstray bp vss 1p
.subckt apf_core vdd vss inp inn outp outn bp bn m3 m4
Cw0 bn bp 1e-14
Cw1 bp vss 3e-14
Cw2 m3 bp 5f
Cw3 bn vss 7e-15
Cw4 outp outn 4e-15
Cw5 outp vss 1.0e-13
X8 bp vss sky130_fd_pr__cap_mim_m3_1 l=23.95 w=23.95
X9 bp vss sky130_fd_pr__cap_mim_m3_1
+ l=23.95 w=23.95
X10 net_1 vss sky130_fd_pr__cap_mim_m3_1 l=3 w=2
X11 bp net_2 sky130_fd_pr__cap_mim_m3_1 l=3 w=2
X12 outp vc m4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3
.ends apf_core
