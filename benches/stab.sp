* apf stab bench: servo and CM loop gains by a Tian probe between blocks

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
.include ../cells/apf_cmfb.spice
XBIAS vdd 0 iref code0 code1 code2 vtail enb0 enb1 enb2 apf_bias
XVI vdd 0 vcm fb_b g vtail apf_servo_vi
XSTR vdd 0 vcm g fb_a s2p s2n dvp dvn apf_servo_string
XAMP vdd 0 vcm repp repn s2p s2n vc_a vtail hold holdb holdbn vref apf_servo_amp
XSTART vdd 0 vcm vtail hold holdb holdbn vref apf_servo_start
XOTA1 vdd 0 inp inn bp bn cmb_b vtail enb0 enb1 enb2 apf_ota1
XR3 bp bn m3 vc 0 enb0 enb1 enb2 apf_trires
XCP1 bp 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP2 bp 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP3 bp 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP4 bp 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP5 bp 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP6 bp 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP7 bp 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP8 bp 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCP9 bp 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN1 bn 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN2 bn 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN3 bn 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN4 bn 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN5 bn 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN6 bn 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN7 bn 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN8 bn 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCN9 bn 0 sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95
XCMB vdd 0 m3 vcm cmb_a vtail hold apf_cmfb_b
XOTA2 vdd 0 inp inn bp bn outp outn cmo_b vtail enb0 enb1 enb2 apf_ota3
XR4 outp outn m4 vc 0 enb0 enb1 enb2 apf_trires
XCMO vdd 0 m4 vcm cmo_a vtail hold apf_cmfb_out
XRU0 vdd 0 dvp dvn repp repn cmr_b vtail apf_replica_unit
XRU1 vdd 0 dvp dvn repp repn cmr_b vtail apf_replica_unit
XRP repp mr vc 0 apf_replica_trihalf
XRN repn mr vc 0 apf_replica_trihalf
XCMR vdd 0 repp repn s2p s2n cmr_a vtail apf_cmfb_rep

* PROBES: a is the driving block's output, b the input it feeds.
* Each CM probe sits between the cmc diode and the source gates it drives.
* Every path from a loop's sense gates back to its output node runs through
* that net, and no loop capacitor returns to a shared bias net, so the cut
* opens the whole loop and nothing else.
* The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2) from a voltage and a current
* injection. A loop with two integrators starts near -180 deg, which cph can
* report as +180, so a start above +90 deg is taken one turn lower, and the
* margin is given in (-180, 180] deg.
Vps vc vc_a dc 0 ac 0
Ips 0 vc_a dc 0 ac 0
Vpv fb_b fb_a dc 0 ac 0
Ipv 0 fb_a dc 0 ac 0
Vpb cmb_b cmb_a dc 0 ac 0
Ipb 0 cmb_a dc 0 ac 0
Vpo cmo_b cmo_a dc 0 ac 0
Ipo 0 cmo_a dc 0 ac 0
Vpr cmr_b cmr_a dc 0 ac 0
Ipr 0 cmr_a dc 0 ac 0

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

* SERVO LOOP AT EVERY CODE
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  alter vps acmag=1
  ac dec 20 10 1g
  let tv = -v(vc_a)/v(vc)
  set first = $curplot
  alter vps acmag=0
  alter ips acmag=1
  ac dec 20 10 1g
  let ti = -(i(vps)+1)/i(vps)
  let tvv = {$first}.tv
  let loop = (tvv*ti-1)/(tvv+ti+2)
  let loopdb = db(loop)
  let loopdeg = 180/pi*cph(loop)
  let startdeg = loopdeg[0]
  if startdeg > 90
    let loopdeg = loopdeg - 360
  end
  meas ac unity when loopdb=0
  meas ac phase find loopdeg at=unity
  let pm = 180+phase
  if pm > 180
    let pm = pm - 360
  end
  let dcgain = loopdb[0]
  echo "* servo loop, code $k: unity at $&unity Hz, dc gain $&dcgain dB"
  echo "servo_pm_deg = $&pm"
  alter ips acmag=0
  destroy all
end

* V-TO-I LOOP OF THE STRING
* It sees no code, so one run stands for all; its margin is one more servo
* line.
alterparam code=2
reset
alter vpv acmag=1
ac dec 20 10 1g
let tv = -v(fb_a)/v(fb_b)
set first = $curplot
alter vpv acmag=0
alter ipv acmag=1
ac dec 20 10 1g
let ti = -(i(vpv)+1)/i(vpv)
let tvv = {$first}.tv
let loop = (tvv*ti-1)/(tvv+ti+2)
let loopdb = db(loop)
let loopdeg = 180/pi*cph(loop)
let startdeg = loopdeg[0]
if startdeg > 90
  let loopdeg = loopdeg - 360
end
meas ac unity when loopdb=0
meas ac phase find loopdeg at=unity
let pm = 180+phase
if pm > 180
  let pm = pm - 360
end
let dcgain = loopdb[0]
echo "* V-to-I loop: unity at $&unity Hz, dc gain $&dcgain dB"
echo "servo_pm_deg = $&pm"
alter ipv acmag=0
destroy all

* CM LOOPS AT CODES 0 AND 7
foreach k 0 7
  alterparam code=$k
  reset
  foreach loop b o r
    alter vp$loop acmag=1
    ac dec 20 10 1g
    let tv = -v(cm{$loop}_a)/v(cm{$loop}_b)
    set first = $curplot
    alter vp$loop acmag=0
    alter ip$loop acmag=1
    ac dec 20 10 1g
    let ti = -(i(vp$loop)+1)/i(vp$loop)
    let tvv = {$first}.tv
    let loop = (tvv*ti-1)/(tvv+ti+2)
    let loopdb = db(loop)
    let loopdeg = 180/pi*cph(loop)
    let startdeg = loopdeg[0]
    if startdeg > 90
      let loopdeg = loopdeg - 360
    end
    meas ac unity when loopdb=0
    meas ac phase find loopdeg at=unity
    let pm = 180+phase
    if pm > 180
      let pm = pm - 360
    end
    let dcgain = loopdb[0]
    echo "* CM loop $loop, code $k: unity at $&unity Hz, dc gain $&dcgain dB"
    echo "cmfb_pm_deg = $&pm"
    alter ip$loop acmag=0
    destroy all
  end
end
.endc
.end
