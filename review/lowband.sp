* apf review: low-band gain at code 2 and what sets it

* SUPPLIES AND REFERENCES
.param code=2
Vdd vdd 0 {vdd}
Vrefs vrefs 0 {vdd}
Iref vrefs iref 10u
Vcm vcm 0 0.6

* SOURCE: 1 kOhm a side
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

* LOAD: biased copy of apf_ota1 plus 50 fF a side, as in the ac bench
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

* RESISTANCE PROBES
* Copies of R4 and Rrep are driven by ideal followers of the DUT's own nodes,
* so each copy sits at exactly the DUT's operating point and draws nothing
* from it. The ac source in series with each copy reads its small-signal
* resistance.
Evc pvc 0 xdut.vc 0 1
Ee0 pe0 0 xdut.enb0 0 1
Ee1 pe1 0 xdut.enb1 0 1
Ee2 pe2 0 xdut.enb2 0 1

Ep4 p4s 0 outp 0 1
En4 n4s 0 outn 0 1
Vp4 p4s p4 dc 0 ac 0.5
Vn4 n4s n4 dc 0 ac 0.5 180
XPR4 p4 n4 pm4 pvc 0 pe0 pe1 pe2 apf_trires

Epr prs 0 xdut.repp 0 1
Enr nrs 0 xdut.repn 0 1
Vpr prs pr dc 0 ac 0.5
Vnr nrs nr dc 0 ac 0.5 180
XPRP pr pmr pvc 0 apf_replica_trihalf
XPRN nr pmr pvc 0 apf_replica_trihalf

.control
set num_threads=1
op
let cm_rep = 1e3*((v(xdut.repp)+v(xdut.repn))/2-v(vcm))
let rep_over_dv = (v(xdut.repp)-v(xdut.repn))/(v(xdut.dvp)-v(xdut.dvn))
let vc = v(xdut.vc)
echo "cm_rep_mv = $&cm_rep"
echo "rep_over_dv = $&rep_over_dv"
echo "vc_v = $&vc"

* LOW-BAND GAIN AND THE UNIT'S g R_u
* |H(0)| = k (2k - 1) with k = g R_u of each path
alter @vp4[acmag]=0
alter @vn4[acmag]=0
alter @vpr[acmag]=0
alter @vnr[acmag]=0
ac lin 1 100k 100k
let h = mag(v(outp)-v(outn))
let gain_lf = db(h)
let k = (1+sqrt(1+8*h))/4
let k_err = 100*(k-1)
echo "gain_lf_db = $&gain_lf"
echo "k_err_pct = $&k_err"

* R4 AGAINST Rrep, SMALL SIGNAL
alter @vsp[acmag]=0
alter @vp4[acmag]=0.5
alter @vn4[acmag]=0.5
alter @vpr[acmag]=0.5
alter @vnr[acmag]=0.5
ac lin 1 1k 1k
let r4 = -1e-3/real(i(vp4))
let rrep = -1e-3/real(i(vpr))
let r4_norm = 4*r4/rrep
echo "r4_norm = $&r4_norm"
.endc
.end
