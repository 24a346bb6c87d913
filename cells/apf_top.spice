* apf_top: tunable all-pass phase shifter

.include apf_bias.spice
.include apf_core.spice
.include apf_cmfb.spice
.include apf_servo.spice

.subckt apf_top vdd vss vcm iref code0 code1 code2 inp inn outp outn
XBIAS vdd vss iref code0 code1 code2 vtail enb0 enb1 enb2 apf_bias
XCORE vdd vss inp inn outp outn bp bn m3 m4 cmb cmo cmr repp repn dvp dvn vc vtail enb0 enb1 enb2 apf_core
* CM loops: b on the R3 mid-point, out on the R4 mid-point, rep on the replica
* against the string's taps
XCMB vdd vss m3 vcm cmb vtail hold apf_cmfb_b
XCMO vdd vss m4 vcm cmo vtail hold apf_cmfb_out
XCMR vdd vss repp repn s2p s2n cmr vtail apf_cmfb_rep
XSERVO vdd vss vcm repp repn dvp dvn vc vtail hold s2p s2n apf_servo
.ends
