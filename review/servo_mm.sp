* apf review: servo comparison, string and internal nodes at code 2

* SUPPLIES AND REFERENCES
.param code=0
Vdd vdd 0 {vdd}
Vrefs vrefs 0 {vdd}
Iref vrefs iref 10u
Vcm vcm 0 0.6

* SOURCE: 1 kOhm a side, held at vcm
Vsp sp vcm dc 0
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

* DEVICE UNDER TEST
.include ../cells/apf_core.spice
.include ../cells/apf_top.spice
XDUT vdd 0 vcm iref code0 code1 code2 inp inn outp outn apf_top

* WIRE LOAD ESTIMATES
Cwbp xdut.xcore.bp 0 30f
Cwbn xdut.xcore.bn 0 30f
Cwop outp 0 20f
Cwon outn 0 20f
Cwvc xdut.vc 0 50f
Cwrp xdut.repp 0 20f
Cwrn xdut.repn 0 20f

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

.nodeset v(xdut.vc)=1.4

.control
set num_threads=1
alterparam code=2
reset
op

* COMPARISON
* The taps are the servo's own target, so rep over the tap span is the
* comparison alone; rep over dv adds the string ratio.
let rep = v(xdut.repp)-v(xdut.repn)
let taps = v(xdut.xservo.s2p)-v(xdut.xservo.s2n)
let dv = v(xdut.dvp)-v(xdut.dvn)
let comp_err_pct = 100*(rep/taps-1)
let ratio = taps/dv
let rep_over_dv = rep/dv
let dv_mv = 1e3*dv
let vc_v = v(xdut.vc)
echo "comp_err_pct = $&comp_err_pct"
echo "string_ratio = $&ratio"
echo "rep_over_dv = $&rep_over_dv"
echo "dv_mv = $&dv_mv"
echo "vc_v = $&vc_v"

* COMMON MODES
let cm_rep_mv = 1e3*((v(xdut.repp)+v(xdut.repn))/2-v(vcm))
let cm_taps_mv = 1e3*((v(xdut.xservo.s2p)+v(xdut.xservo.s2n))/2-v(vcm))
let cm_dv_mv = 1e3*((v(xdut.dvp)+v(xdut.dvn))/2-v(vcm))
echo "cm_rep_mv = $&cm_rep_mv"
echo "cm_taps_mv = $&cm_taps_mv"
echo "cm_dv_mv = $&cm_dv_mv"

* SERVO NODES
let fb_mv = 1e3*(v(xdut.xservo.x)-v(vcm))
let g_v = v(xdut.xservo.g)
let o1_v = v(xdut.xservo.xamp.o1)
let o2_v = v(xdut.xservo.xamp.o2)
let tp_v = v(xdut.xservo.xamp.tp)
let tn_v = v(xdut.xservo.xamp.tn)
let k_v = v(xdut.xservo.xstr.k)
let ivcm_na = 1e9*i(vcm)
echo "vtoi_error_mv = $&fb_mv"
echo "g_v = $&g_v"
echo "o1_v = $&o1_v"
echo "o2_v = $&o2_v"
echo "tp_v = $&tp_v"
echo "tn_v = $&tn_v"
echo "k_v = $&k_v"
echo "ivcm_na = $&ivcm_na"
.endc
.end
