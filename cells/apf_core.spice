* apf_core: the all-pass, its replica and three CM loops

.include apf_ota.spice
.include apf_trires.spice
.include apf_cmfb.spice
.include apf_replica.spice

.subckt apf_core vdd vss vcm inp inn outp outn vc dvp dvn repp repn vtail vbn enb0 enb1 enb2
* FIRST SECTION
XOTA1 vdd vss inp inn bp bn cmb vtail enb0 enb1 enb2 apf_ota1
XR3 bp bn m3 vc vss enb0 enb1 enb2 apf_trires
* C: 11.6 pF of MIM a side, the rest is gates and channels on b
XCP bp vss sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5
XCN bn vss sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5
XCMB vdd vss bp bn vcm cmb vtail vbn apf_cmfb

* SECOND SECTION
XOTA2 vdd vss inp inn bp bn outp outn cmo vtail enb0 enb1 enb2 apf_ota3
XR4 outp outn m4 vc vss enb0 enb1 enb2 apf_trires
XCMO vdd vss m4 vcm cmo vtail vbn apf_cmfb_slow

* REPLICA
XREP vdd vss dvp dvn repp repn vcm vc vtail vbn apf_replica
.ends
