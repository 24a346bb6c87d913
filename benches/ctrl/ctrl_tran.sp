apf_ctrl in Icarus around the all-pass model, transient

* SUPPLIES
vdd vdd 0 1.8
vss vss 0 0
vcm vcm 0 0.6

* TONE
* 100 mVpp differential at 1 MHz, from 1 kOhm a side
vsp sp 0 sin(0.6 25m 1meg)
vsn sn 0 sin(0.6 -25m 1meg)
rsp sp inp 1k
rsn sn inn 1k

* CLOCK
vclk clk 0 pulse(0 1.8 10n 1n 1n 9n 20n)

* CONTROL INPUTS
* rst_n, load and ci0..ci2 as PWL sources with 1 ns edges, and tstop
.include stimulus.inc

* CONTROL LOGIC
* One threshold on the way in: a level between in_low and in_high reaches
* Icarus as X, and 0 to X to 1 is two rising clock edges there.
abridge_in [clk rst_n load ci2 ci1 ci0] [d_clk d_rst_n d_load d_ci2 d_ci1 d_ci0] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9

actrl [d_clk d_rst_n d_load d_ci2 d_ci1 d_ci0] [d_code2 d_code1 d_code0 d_ready] logic
.model logic d_cosim simulation="ivlng" sim_args=["apf_ctrl.vvp"]

abridge_out [d_code2 d_code1 d_code0 d_ready] [dac2 dac1 dac0 ready] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n

rk0 dac0 code0 1k
rk1 dac1 code1 1k
rk2 dac2 code2 1k
rready ready 0 100k

* ALL-PASS MODEL
napf vdd vss vcm inp inn outp outn code0 code1 code2 apfm
.model apfm apf_model
clp outp 0 50f
cln outn 0 50f

.control
pre_osdi apf.osdi
set num_threads=1
set filetype=binary
tran 1n $&tstop 0 5n
write ctrl_tran.raw v(clk) v(rst_n) v(load) v(ci0) v(ci1) v(ci2) v(code0) v(code1) v(code2) v(ready) v(sp) v(sn) v(outp) v(outn)
.endc
.end
