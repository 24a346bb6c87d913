* apf review: operating point at codes 0, 2 and 7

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

* RESISTANCE PROBES
* Copies of R3, R4 and Rrep are driven by ideal followers of the DUT's own
* nodes, so each copy sits at exactly the DUT's operating point and draws
* nothing from it. The ac source in series with each copy reads its
* small-signal resistance, and its dc current gives the chord of Rrep.
Evc pvc 0 xdut.vc 0 1
Ee0 pe0 0 xdut.enb0 0 1
Ee1 pe1 0 xdut.enb1 0 1
Ee2 pe2 0 xdut.enb2 0 1

Ep3 p3s 0 xdut.bp 0 1
En3 n3s 0 xdut.bn 0 1
Vp3 p3s p3 dc 0 ac 0.5
Vn3 n3s n3 dc 0 ac 0.5 180
XPR3 p3 n3 pm3 pvc 0 pe0 pe1 pe2 apf_trires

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

* Every device current goes to the raw file for the supply table
.option savecurrents

.control
set num_threads=1
foreach k 0 2 7
  alterparam code=$k
  reset
  op
  write op_code{$k}.raw all

  * COMMON MODES AND VC
  let vcm = v(vcm)
  let cm_b = 1e3*((v(xdut.bp)+v(xdut.bn))/2-vcm)
  let cm_out = 1e3*((v(outp)+v(outn))/2-vcm)
  let cm_rep = 1e3*((v(xdut.repp)+v(xdut.repn))/2-vcm)
  let mid3 = 1e3*(v(xdut.m3)-vcm)
  let mid4 = 1e3*(v(xdut.m4)-vcm)
  let vc = v(xdut.vc)
  let dv = 1e3*(v(xdut.dvp)-v(xdut.dvn))
  let rep = 1e3*(v(xdut.repp)-v(xdut.repn))
  echo "cm_b_mv_code$k = $&cm_b"
  echo "cm_out_mv_code$k = $&cm_out"
  echo "cm_rep_mv_code$k = $&cm_rep"
  echo "m3_mv_code$k = $&mid3"
  echo "m4_mv_code$k = $&mid4"
  echo "vc_v_code$k = $&vc"
  echo "dv_mv_code$k = $&dv"
  echo "rep_mv_code$k = $&rep"

  * UNIT CURRENTS AND gm/ID
  foreach u xu0 xu2 xu3 xu5
    let tail = 1e6*@m.xdut.xcore.xota1.xs0.{$u}.xb.xmt.msky130_fd_pr__pfet_01v8_lvt[id]
    let pair_id = @m.xdut.xcore.xota1.xs0.{$u}.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
    let pair_gm = @m.xdut.xcore.xota1.xs0.{$u}.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
    let gmid = pair_gm/pair_id
    echo "tail_ua_{$u}_code$k = $&tail"
    echo "gmid_{$u}_code$k = $&gmid"
  end
  let tail = 1e6*@m.xdut.xcore.xrep.xu0.xb.xmt.msky130_fd_pr__pfet_01v8_lvt[id]
  echo "tail_ua_rep_code$k = $&tail"

  * CHORD OF Rrep
  let rrep_chord = 1e-3*(v(xdut.repp)-v(xdut.repn))/i(vpr)
  echo "rrep_chord_kohm_code$k = $&rrep_chord"

  * SMALL-SIGNAL RESISTANCES AT 1 kHz
  * Each series source takes its ac off the follower, so the copies are driven
  * with -1 V differential and the signs follow
  ac lin 1 1k 1k
  let r3 = -1e-3/real(i(vp3))
  let r4 = -1e-3/real(i(vp4))
  let rrep = -1e-3/real(i(vpr))
  let units = $k+2
  let r3_norm = units*r3/rrep
  let r4_norm = units*r4/rrep
  echo "r3_kohm_code$k = $&r3"
  echo "r4_kohm_code$k = $&r4"
  echo "rrep_kohm_code$k = $&rrep"
  echo "r3_norm_code$k = $&r3_norm"
  echo "r4_norm_code$k = $&r4_norm"
  destroy all
end
.endc
.end
