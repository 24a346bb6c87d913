* apf review: input-referred offset of the replica at the typical VC

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrefs vrefs 0 {vdd}
Iref vrefs iref 10u
Vcm vcm 0 0.6
Vvc vc 0 1.45
.include ../cells/apf_bias.spice
.include ../cells/apf_replica.spice
.include ../cells/apf_cmfb.spice
XBIAS vdd 0 iref 0 0 0 vtail enb0 enb1 enb2 apf_bias

* REPLICA WITH ITS INPUTS SHORTED TO vcm
Vdp dvp vcm dc 0 ac 0.5
Vdn dvn vcm dc 0 ac -0.5
XREP vdd 0 dvp dvn repp repn cmr vc vtail apf_replica
XCMR vdd 0 repp repn vcm vcm cmr vtail apf_cmfb_rep
Cwrp repp 0 20f
Cwrn repn 0 20f

.control
set num_threads=1
op
let rep0 = v(repp)-v(repn)
set rep0 = "$&rep0"
let cm_mv = 1e3*((v(repp)+v(repn))/2-v(vcm))
let cx = v(xcmr.x)
let cm_trim_ua = 1e6*@m.xcmr.x.xz.xm.msky130_fd_pr__nfet_01v8_lvt[id]
let cm_fixed_ua = 1e6*@m.xcmr.x.xfk.msky130_fd_pr__nfet_01v8_lvt[id]
echo "cm_mv = $&cm_mv"
echo "cx = $&cx"
echo "cm_trim_ua = $&cm_trim_ua"
echo "cm_fixed_ua = $&cm_fixed_ua"
let src_trim_ua = 1e6*@m.xrep.xu0.xb.xm8.msky130_fd_pr__pfet_01v8_lvt[id]
let src_fixed_ua = 1e6*@m.xrep.xu0.xb.xm8f.msky130_fd_pr__pfet_01v8_lvt[id]
echo "src_trim_ua = $&src_trim_ua"
echo "src_fixed_ua = $&src_fixed_ua"

* OFFSET SPLIT
* Each group's share of the differential output current, referred to the
* input in proportion to the total.
let itrim = 0
let ifix = 0
let ipair = 0
let imir = 0
let itrim = itrim + @m.xrep.xu0.xb.xm8.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xrep.xu0.xb.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
let ifix = ifix + @m.xrep.xu0.xb.xm8f.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xrep.xu0.xb.xm7f.msky130_fd_pr__pfet_01v8_lvt[id]
let ipair = ipair - @m.xrep.xu0.xb.xm3.xp1.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm4.xp1.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let imir = imir - @m.xrep.xu0.xb.xm5.xp1.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm3.xp1.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm6.xp1.xs6.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrep.xu0.xb.xm4.xp1.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let ipair = ipair - @m.xrep.xu0.xb.xm3.xp2.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm4.xp2.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let imir = imir - @m.xrep.xu0.xb.xm5.xp2.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm3.xp2.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm6.xp2.xs6.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrep.xu0.xb.xm4.xp2.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let ipair = ipair - @m.xrep.xu0.xb.xm3.xp3.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm4.xp3.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let imir = imir - @m.xrep.xu0.xb.xm5.xp3.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm3.xp3.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm6.xp3.xs6.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrep.xu0.xb.xm4.xp3.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let ipair = ipair - @m.xrep.xu0.xb.xm3.xp4.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm4.xp4.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let imir = imir - @m.xrep.xu0.xb.xm5.xp4.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm3.xp4.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm6.xp4.xs6.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrep.xu0.xb.xm4.xp4.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let ipair = ipair - @m.xrep.xu0.xb.xm3.xp5.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm4.xp5.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let imir = imir - @m.xrep.xu0.xb.xm5.xp5.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm3.xp5.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm6.xp5.xs6.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrep.xu0.xb.xm4.xp5.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let ipair = ipair - @m.xrep.xu0.xb.xm3.xp6.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm4.xp6.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let imir = imir - @m.xrep.xu0.xb.xm5.xp6.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm3.xp6.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu0.xb.xm6.xp6.xs6.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrep.xu0.xb.xm4.xp6.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let itrim = itrim + @m.xrep.xu1.xb.xm8.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xrep.xu1.xb.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
let ifix = ifix + @m.xrep.xu1.xb.xm8f.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xrep.xu1.xb.xm7f.msky130_fd_pr__pfet_01v8_lvt[id]
let ipair = ipair - @m.xrep.xu1.xb.xm3.xp1.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm4.xp1.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let imir = imir - @m.xrep.xu1.xb.xm5.xp1.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm3.xp1.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm6.xp1.xs6.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrep.xu1.xb.xm4.xp1.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let ipair = ipair - @m.xrep.xu1.xb.xm3.xp2.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm4.xp2.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let imir = imir - @m.xrep.xu1.xb.xm5.xp2.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm3.xp2.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm6.xp2.xs6.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrep.xu1.xb.xm4.xp2.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let ipair = ipair - @m.xrep.xu1.xb.xm3.xp3.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm4.xp3.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let imir = imir - @m.xrep.xu1.xb.xm5.xp3.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm3.xp3.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm6.xp3.xs6.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrep.xu1.xb.xm4.xp3.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let ipair = ipair - @m.xrep.xu1.xb.xm3.xp4.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm4.xp4.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let imir = imir - @m.xrep.xu1.xb.xm5.xp4.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm3.xp4.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm6.xp4.xs6.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrep.xu1.xb.xm4.xp4.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let ipair = ipair - @m.xrep.xu1.xb.xm3.xp5.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm4.xp5.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let imir = imir - @m.xrep.xu1.xb.xm5.xp5.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm3.xp5.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm6.xp5.xs6.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrep.xu1.xb.xm4.xp5.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let ipair = ipair - @m.xrep.xu1.xb.xm3.xp6.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm4.xp6.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
let imir = imir - @m.xrep.xu1.xb.xm5.xp6.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm3.xp6.xs6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrep.xu1.xb.xm6.xp6.xs6.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrep.xu1.xb.xm4.xp6.xs6.msky130_fd_pr__nfet_01v8_lvt[id]
set itrim = "$&itrim"
set ifix = "$&ifix"
set ipair = "$&ipair"
set imir = "$&imir"

ac lin 1 100 100
let gain = real(v(repp)-v(repn))
let vos = 1e3*$rep0/gain
echo "rep_gain = $&gain"
echo "vos_mv = $&vos"

let itot = $itrim + $ifix + $ipair + $imir
let vos_trim = vos*$itrim/itot
let vos_fixed = vos*$ifix/itot
let vos_pair = vos*$ipair/itot
let vos_mirror = vos*$imir/itot
echo "vos_trim_mv = $&vos_trim"
echo "vos_fixed_mv = $&vos_fixed"
echo "vos_pair_mv = $&vos_pair"
echo "vos_mirror_mv = $&vos_mirror"
.endc
.end
