* apf_top: tunable all-pass phase shifter

.include apf_bias.spice
.include apf_core.spice
.include apf_servo.spice

.subckt apf_top vdd vss vcm iref code0 code1 code2 inp inn outp outn
XBIAS vdd vss iref code0 code1 code2 vtail enb0 enb1 enb2 apf_bias
XCORE vdd vss vcm inp inn outp outn vc dvp dvn repp repn vtail iref enb0 enb1 enb2 apf_core
XSERVO vdd vss vcm repp repn dvp dvn vc vtail iref apf_servo
.ends
