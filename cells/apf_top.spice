* apf_top: tunable all-pass phase shifter

.include apf_bias.spice
.include apf_core.spice
.include apf_cmfb.spice
.include apf_servo.spice

.subckt apf_top vdd vss vcm iref code0 code1 code2 inp inn outp outn
XBIAS vdd vss iref code0 code1 code2 vtail enb0 enb1 enb2 apf_bias
XCORE vdd vss inp inn outp outn bp bn m3 m4 cmb cmo cmr repp repn dvp dvn vc vtail enb0 enb1 enb2 apf_core
* CM loops: b on the two b nodes, out on the R4 mid-point, rep on the replica
XCMB vdd vss bp bn vcm cmb vtail iref apf_cmfb
XCMO vdd vss m4 vcm cmo vtail iref apf_cmfb_slow
XCMR vdd vss repp repn vcm cmr vtail iref apf_cmfb wtail=0.42 ltail=14 lrc=219 wmc=0.84 lmc=8
XSERVO vdd vss vcm repp repn dvp dvn vc vtail iref apf_servo
.ends
