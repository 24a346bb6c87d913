* apf_core: both all-pass sections and the replica, as drawn

.include apf_ota.spice
.include apf_trires.spice
.include apf_replica.spice

.subckt apf_core vdd vss inp inn outp outn bp bn m3 m4 cmb cmo cmr repp repn dvp dvn vc vtail enb0 enb1 enb2
* FIRST SECTION
XOTA1 vdd vss inp inn bp bn cmb vtail enb0 enb1 enb2 apf_ota1
XR3 bp bn m3 vc vss enb0 enb1 enb2 apf_trires
* C: 10.7 pF of MIM a side, the rest is gates, channels and wiring on b. Each
* side is a 3 x 3 array of 23.95 um units, since the kit's MIM is at most 30 um
* a side. The unit is sized on the extracted core for f0 at code 7.
XCP1 bp vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP2 bp vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP3 bp vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP4 bp vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP5 bp vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP6 bp vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP7 bp vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP8 bp vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP9 bp vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN1 bn vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN2 bn vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN3 bn vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN4 bn vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN5 bn vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN6 bn vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN7 bn vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN8 bn vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN9 bn vss sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95

* SECOND SECTION
XOTA2 vdd vss inp inn bp bn outp outn cmo vtail enb0 enb1 enb2 apf_ota3
XR4 outp outn m4 vc vss enb0 enb1 enb2 apf_trires

* REPLICA
XREP vdd vss dvp dvn repp repn cmr vc vtail apf_replica
.ends
