* apf review: HD3 of one unit's pair and of one triode unit at the same swing

* SUPPLIES AND REFERENCES
.param vcx=1.45
Vdd vdd 0 {vdd}
Vrefs vrefs 0 {vdd}
Iref vrefs iref 10u
.include ../cells/apf_bias.spice
.include ../cells/apf_ota.spice
.include ../cells/apf_trires.spice
XBIAS vdd 0 iref 0 0 0 vtail enb0 enb1 enb2 apf_bias
XSC sc 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC cmc cmc sc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Icmc cmc 0 1.45u

* PAIR: 100 mVpp differential in, outputs held at vcm
Vip inp 0 dc 0.6 sin(0.6 0.025 1meg)
Vin inn 0 dc 0.6 sin(0.6 -0.025 1meg)
Vop outp 0 0.6
Von outn 0 0.6
XU vdd 0 inp inn outp outn cmc vtail 0 apf_ota_unit

* TRIODE UNIT: the same swing across it, mid-point floating
Vtp tp 0 dc 0.6 sin(0.6 0.025 1meg)
Vtn tn 0 dc 0.6 sin(0.6 -0.025 1meg)
Vg gate 0 {vcx}
XT tp tn tmid gate 0 apf_trires_unit

* DC PROBE FOR VC: the unit resistance that matches the unit's transconductance
Vsp sp 0 0.601
Vsn sn 0 0.599
Vsg sg 0 {vcx}
XS sp sn smid sg 0 apf_trires_unit

.control
set num_threads=1
op
let vtop = v(vdd)
set vtop = "$&vtop"

* transconductance of the unit at the operating point
alter @vip[acmag]=0.5
alter @vin[acmag]=0.5
alter @vin[acphase]=180
ac lin 1 1k 1k
let gdiff = abs((i(vop)-i(von))/2)/1
let rtarget = 1/(2*gdiff)
set rt = "$&rtarget"
echo "r_target_kohm = $&rtarget"
destroy all

* VC for that resistance
dc vsg 1.0 $vtop 0.002
let ru = 1e-3/abs(i(vsp))
meas dc vc_set when ru=$rt fall=1
set vcv = "$&vc_set"
echo "vc_v = $vcv"
alter vg dc=$vcv
destroy all

* HD3 at 1 MHz over the last period
tran 2n 6u 3u
linearize
let ipair = i(vop)-i(von)
let itri = i(vtp)-i(vtn)
let last = length(time)-1
let first = last-499
let t = time[first,last]
let wt = 2*pi*1e6*t
let xp = ipair[first,last]
let xt = itri[first,last]
let h1p = sqrt(mean(xp*cos(wt))^2+mean(xp*sin(wt))^2)
let h3p = sqrt(mean(xp*cos(3*wt))^2+mean(xp*sin(3*wt))^2)
let h1t = sqrt(mean(xt*cos(wt))^2+mean(xt*sin(wt))^2)
let h3t = sqrt(mean(xt*cos(3*wt))^2+mean(xt*sin(3*wt))^2)
let hd3_pair = 100*h3p/h1p
let hd3_triode = 100*h3t/h1t
echo "hd3_pair_pct = $&hd3_pair"
echo "hd3_triode_pct = $&hd3_triode"
.endc
.end
