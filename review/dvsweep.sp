* apf review: replica and servo over the string voltage dv at code 2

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

* STRING CURRENT STEP
* Extra current through the string alone, from s2p to s2n, moves dv and the
* taps together and leaves the V-to-I as it is. It exists only in this deck.
Idv xdut.xservo.s2n xdut.xservo.s2p dc 0

.control
set num_threads=1
alterparam code=2
reset

* SLOPE OF dv AGAINST THE EXTRA CURRENT
* Each analysis opens a new plot, so figures carried across are kept as variables
op
let dv = v(xdut.dvp)-v(xdut.dvn)
set dv_nominal = "$&dv"
alter @idv[dc] = 1u
op
let slope = (v(xdut.dvp)-v(xdut.dvn)-$dv_nominal)/1u
set dv_slope = "$&slope"

* STEPS: THE DESIGN'S OWN dv, THEN 20 TO 60 mV
foreach step 0 1 2 3 4 5
  let extra = 0
  if $step > 0
    let extra = (10m*($step+1)-$dv_nominal)/$dv_slope
  end
  let extra_ua = 1e6*extra
  echo "extra_ua_step$step = $&extra_ua"
  alter @idv[dc] = $&extra
  op
  let dv = v(xdut.dvp)-v(xdut.dvn)
  let dv_mv = 1e3*dv
  let chord = (v(xdut.repp)-v(xdut.repn))/dv
  let vc = v(xdut.vc)
  let comp = 100*((v(xdut.repp)-v(xdut.repn))/(v(xdut.xservo.s2p)-v(xdut.xservo.s2n))-1)
  let cm_rep = 1e3*((v(xdut.repp)+v(xdut.repn))/2-v(vcm))
  echo "dv_mv_step$step = $&dv_mv"
  echo "chord_step$step = $&chord"
  echo "vc_v_step$step = $&vc"
  echo "comp_err_pct_step$step = $&comp"
  echo "cm_rep_mv_step$step = $&cm_rep"
  ac lin 1 100k 100k
  let gain = abs((v(outp)-v(outn))/(v(sp)-v(sn)))
  let gain_db = db(gain)
  let e_pct = 100*(gain-1)/3
  echo "gain_lf_db_step$step = $&gain_db"
  echo "e_pct_step$step = $&e_pct"
end
.endc
.end
