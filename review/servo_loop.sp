* apf review: pole of the replica output under the servo inputs, at code 2

* SUPPLIES AND REFERENCES
.param code=0
Vdd vdd 0 {vdd}
Vrefs vrefs 0 {vdd}
Iref vrefs iref 10u
Vcm vcm 0 0.6

* SOURCE: 1 kOhm a side, differential drive mirrored about vcm
Vsp sp vcm dc 0 ac 0.5
Esn sn vcm sp vcm -1
Rsp sp inp 1k
Rsn sn inn 1k

* CODE PINS THROUGH 1 kOhm
Vc0 c0s 0 {vdd*(code-2*floor(code/2))}
Vc1 c1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2s 0 {vdd*floor(code/4)}
Rc0 c0s code0 1k
Rc1 c1s code1 1k
Rc2 c2s code2 1k

* BLOCKS, joined as in apf_top and apf_core, with a probe in each loop
.include ../cells/apf_replica.spice
.include ../cells/apf_servo.spice
XBIAS vdd 0 iref code0 code1 code2 vtail enb0 enb1 enb2 apf_bias
XVI vdd 0 vcm fb_a g vtail apf_servo_vi
XSTR vdd 0 vcm g fb_a s2p s2n dvp dvn apf_servo_string
XAMP vdd 0 repp repn s2p s2n vc_a vtail apf_servo_amp
XOTA1 vdd 0 inp inn bp bn cmb_b vtail enb0 enb1 enb2 apf_ota1
XR3 bp bn m3 vc 0 enb0 enb1 enb2 apf_trires
XCP bp 0 sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5
XCN bn 0 sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5
XCMB vdd 0 m3 vcm cmb_b vtail apf_cmfb_b
XOTA2 vdd 0 inp inn bp bn outp outn cmo_b vtail enb0 enb1 enb2 apf_ota3
XR4 outp outn m4 vc 0 enb0 enb1 enb2 apf_trires
XCMO vdd 0 m4 vcm cmo_b vtail apf_cmfb_out
XRU0 vdd 0 dvp dvn repp repn cmr_b vtail apf_replica_unit
XRU1 vdd 0 dvp dvn repp repn cmr_b vtail apf_replica_unit
XRP repp mr vc 0 apf_replica_trihalf
XRN repn mr vc 0 apf_replica_trihalf
XCMR vdd 0 repp repn vcm vcm cmr_b vtail apf_cmfb_rep

* LOOP BREAK
* Lbrk closes the loop at dc and opens it at every ac frequency; Cbrk then
* drives VC from the ac source alone.
Lbrk vc_a vc 1e9
Cbrk vc vcx 1
Vvc vcx 0 dc 0 ac 1

* WIRE LOAD ESTIMATES
Cwbp bp 0 30f
Cwbn bn 0 30f
Cwop outp 0 20f
Cwon outn 0 20f
Cwvc vc 0 50f
Cwrp repp 0 20f
Cwrn repn 0 20f

* LOAD: biased copy of apf_ota1 plus 50 fF a side, on a supply of its own
* so that idd counts the IP alone
Vddl vddl 0 {vdd}
XLSW lst 0 vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLREF lvt lvt lst vddl sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ILREF lvt 0 3.26u
XLOAD vddl 0 outp outn lop lon lcmc lvt 0 0 0 apf_ota1
Vlop lop 0 0.6
Vlon lon 0 0.6
XLCSW lcs 0 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC lcmc lcmc lcs vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
ILC lcmc 0 1.63u
CLp outp 0 50f
CLn outn 0 50f

.nodeset v(vc)=1.4 v(vc_a)=1.4

.control
set num_threads=1
alterparam code=2
reset
ac dec 40 100 100meg
let hrep = (v(repp)-v(repn))/v(vc)
let hrepdb = db(hrep)
let h0 = hrepdb[0]
let hcut = h0-3
meas ac rep_pole_hz when hrepdb=hcut
let pkhz = rep_pole_hz/1e3
echo "rep_pole_khz = $&pkhz"
.endc
.end
