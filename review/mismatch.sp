* apf review: one mismatch sample taken apart at code 2

* SUPPLIES AND REFERENCES
.param code=2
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

* DEVICE UNDER TEST
.include ../cells/apf_core.spice
.include ../cells/apf_top.spice
XDUT vdd 0 vcm iref code0 code1 code2 inp inn outp outn apf_top

* WIRE LOAD ESTIMATES
Cwbp xdut.bp 0 30f
Cwbn xdut.bn 0 30f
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
op

* SERVO
let vcm = v(vcm)
let dv_mv = 1e3*(v(xdut.dvp)-v(xdut.dvn))
let rep_mv = 1e3*(v(xdut.repp)-v(xdut.repn))
let comp_err_pct = 100*((v(xdut.repp)-v(xdut.repn))/(v(xdut.xservo.s2p)-v(xdut.xservo.s2n))-1)
let vc_v = v(xdut.vc)
echo "dv_mv = $&dv_mv"
echo "comp_err_pct = $&comp_err_pct"
echo "vc_v = $&vc_v"

* CM LOOPS: offsets and integrator nodes against their mirror nodes
let cm_b_mv = 1e3*((v(xdut.bp)+v(xdut.bn))/2-vcm)
let cm_out_mv = 1e3*((v(outp)+v(outn))/2-vcm)
let cm_rep_mv = 1e3*((v(xdut.repp)+v(xdut.repn))/2-vcm)
let x_b_mv = 1e3*(v(xdut.xcmb.x)-v(xdut.xcmb.x.y))
let x_out_mv = 1e3*(v(xdut.xcmo.x)-v(xdut.xcmo.x.y))
let x_rep_mv = 1e3*(v(xdut.xcmr.x)-v(xdut.xcmr.x.y))
echo "cm_b_mv = $&cm_b_mv"
echo "cm_out_mv = $&cm_out_mv"
echo "cm_rep_mv = $&cm_rep_mv"
echo "x_b_mv = $&x_b_mv"
echo "x_out_mv = $&x_out_mv"
echo "x_rep_mv = $&x_rep_mv"

* DIFFERENTIAL OFFSETS
let off_b_mv = 1e3*(v(xdut.bp)-v(xdut.bn))
let off_out_mv = 1e3*(v(outp)-v(outn))
echo "off_b_mv = $&off_b_mv"
echo "off_out_mv = $&off_out_mv"

* GAIN AT THE BAND EDGES
ac dec 10 100k 10meg
let h = (v(outp)-v(outn))/(v(sp)-v(sn))
let g_100k = 100*(mag(h[0])-1)
let g_10m = 100*(mag(h[length(h)-1])-1)
echo "gain_100k_err_pct = $&g_100k"
echo "gain_10m_err_pct = $&g_10m"
.endc
.end
