apf_ctrl bench, all-pass model at every code, ac

* SUPPLIES
vdd vdd 0 1.8
vss vss 0 0
vcm vcm 0 0.6

* SOURCE
vsp sp 0 dc 0.6 ac 0.5
vsn sn 0 dc 0.6 ac 0.5 180

* ONE MODEL A CODE
* Same source impedance, code pin drive and load as the transient deck
.subckt apf_at_code vdd vss vcm sp sn outp outn b0=0 b1=0 b2=0
rsp sp inp 1k
rsn sn inn 1k
vk0 dac0 vss {1.8 * b0}
vk1 dac1 vss {1.8 * b1}
vk2 dac2 vss {1.8 * b2}
rk0 dac0 code0 1k
rk1 dac1 code1 1k
rk2 dac2 code2 1k
napf vdd vss vcm inp inn outp outn code0 code1 code2 apfm
clp outp 0 50f
cln outn 0 50f
.ends

x0 vdd vss vcm sp sn outp0 outn0 apf_at_code b0=0 b1=0 b2=0
x1 vdd vss vcm sp sn outp1 outn1 apf_at_code b0=1 b1=0 b2=0
x2 vdd vss vcm sp sn outp2 outn2 apf_at_code b0=0 b1=1 b2=0
x3 vdd vss vcm sp sn outp3 outn3 apf_at_code b0=1 b1=1 b2=0
x4 vdd vss vcm sp sn outp4 outn4 apf_at_code b0=0 b1=0 b2=1
x5 vdd vss vcm sp sn outp5 outn5 apf_at_code b0=1 b1=0 b2=1
x6 vdd vss vcm sp sn outp6 outn6 apf_at_code b0=0 b1=1 b2=1
x7 vdd vss vcm sp sn outp7 outn7 apf_at_code b0=1 b1=1 b2=1

.model apfm apf_model

.control
pre_osdi apf.osdi
set num_threads=1
set filetype=binary
ac lin 1 1meg 1meg
write ctrl_ac.raw v(sp) v(sn) v(outp0) v(outn0) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6) v(outp7) v(outn7)
.endc
.end
