* apf core node capacitance: b and out held at 0.6 V, the core biased as in operation

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vtail vtail 0 {vdd-0.75}
Vcmb cmb 0 {vdd-0.75}
Vcmo cmo 0 {vdd-0.75}
Vcmr cmr 0 {vdd-0.75}
Vvc vc 0 1.4
Ve0 enb0 0 0
Ve1 enb1 0 0
Ve2 enb2 0 0
Vinp inp 0 0.6
Vinn inn 0 0.6
Vdvp dvp 0 0.6
Vdvn dvn 0 0.6
Vrepp repp 0 0.6
Vrepn repn 0 0.6

* MEASURED NODES, one ac source at a time
Vbp bp 0 dc 0.6 ac 1
Vbn bn 0 dc 0.6 ac 0
Vop outp 0 dc 0.6 ac 0
Von outn 0 dc 0.6 ac 0

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn bp bn m3 m4 cmb cmo cmr repp repn dvp dvn vc vtail enb0 enb1 enb2 apf_core

.control
set num_threads=1
ac lin 1 1meg 1meg
let cb_pf = abs(imag(i(vbp)))/(2*pi*1e6)*1e12
print cb_pf
alter vbp ac = 0
alter vbn ac = 1
ac lin 1 1meg 1meg
let cbn_pf = abs(imag(i(vbn)))/(2*pi*1e6)*1e12
print cbn_pf
alter vbn ac = 0
alter vop ac = 1
ac lin 1 1meg 1meg
let cout_ff = abs(imag(i(vop)))/(2*pi*1e6)*1e15
print cout_ff
alter vop ac = 0
alter von ac = 1
ac lin 1 1meg 1meg
let coutn_ff = abs(imag(i(von)))/(2*pi*1e6)*1e15
print coutn_ff
.endc
.end
