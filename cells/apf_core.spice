* apf_core: both all-pass sections and the replica, as drawn

.include apf_ota.spice
.include apf_trires.spice
.include apf_replica.spice

.subckt apf_core vdd vss inp inn outp outn bp bn m3 m4 cmb cmo cmr repp repn dvp dvn vc vtail enb0 enb1 enb2
* FIRST SECTION
XOTA1 vdd vss inp inn bp bn cmb vtail enb0 enb1 enb2 apf_ota1
XR3 bp bn m3 vc vss enb0 enb1 enb2 apf_trires
* C: 11.6 pF of MIM a side, the rest is gates and channels on b
XCP bp vss sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5
XCN bn vss sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5

* SECOND SECTION
XOTA2 vdd vss inp inn bp bn outp outn cmo vtail enb0 enb1 enb2 apf_ota3
XR4 outp outn m4 vc vss enb0 enb1 enb2 apf_trires

* REPLICA
XREP vdd vss dvp dvn repp repn cmr vc vtail apf_replica
.ends
