* apf review: one unit cell, its transconductance, output conductance, mirror pole and headroom

* SUPPLIES AND REFERENCES
.param vin=0.6 vout=0.6
Vdd vdd 0 {vdd}
Vrefs vrefs 0 {vdd}
Iref vrefs iref 10u
.include ../cells/apf_bias.spice
.include ../cells/apf_ota.spice
.include ../cells/apf_replica.spice
XBIAS vdd 0 iref 0 0 0 vtail enb0 enb1 enb2 apf_bias

* cmc from a copy of the output source at the CM loop's fixed current
XSC sc 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC cmc cmc sc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Icmc cmc 0 1.45u

* UNIT WITH ITS INPUTS AND OUTPUTS HELD
Vip inp 0 dc {vin} ac 0.5
Vin inn 0 dc {vin} ac 0.5 180
Vop outp 0 dc {vout} ac 0
Von outn 0 dc {vout} ac 0
XU vdd 0 inp inn outp outn cmc vtail 0 apf_ota_unit

* REPLICA UNIT ON THE SAME INPUTS
Vrp rp 0 dc {vout} ac 0
Vrn rn 0 dc {vout} ac 0
XSR scr 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR cmr cmr scr vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
Icmr cmr 0 1.45u
XR vdd 0 inp inn rp rn cmr vtail apf_replica_unit

.control
set num_threads=1
op
let idtail = 1e6*@m.xu.xb.xmt.msky130_fd_pr__pfet_01v8_lvt[id]
let gu = @m.xu.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmid_pair = gu/@m.xu.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let idm = @m.xu.xb.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
let gmm = @m.xu.xb.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmid_mirror = gmm/idm
let rs = v(xu.xb.s1)/idm
let rs_k = 1e-3*rs
let gmrs = gmm*rs
let vrs = v(xu.xb.s1)
let vd1 = v(xu.d1)
let vth_mirror = @m.xu.xb.xm3.msky130_fd_pr__nfet_01v8_lvt[vth]
let vgs_mirror = v(xu.d1)-v(xu.xb.s1)
let pair_vsd = v(xu.tail)-v(xu.d1)
let pair_vdsat = @m.xu.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sink_vds = v(outp)-v(xu.xb.s5)
let sink_vdsat = @m.xu.xb.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_vsd = v(xu.xb.st)-v(xu.tail)
let iout = 1e6*@m.xu.xb.xm5.msky130_fd_pr__nfet_01v8_lvt[id]
let isrc = 1e6*@m.xu.xb.xm8.msky130_fd_pr__pfet_01v8_lvt[id]
echo "tail_ua = $&idtail"
let gu_us = 1e6*gu
echo "g_u_us = $&gu_us"
set g_unit = "$&gu"
echo "gmid_pair = $&gmid_pair"
echo "gmid_mirror = $&gmid_mirror"
echo "rs_kohm = $&rs_k"
echo "gm_rs = $&gmrs"
echo "v_rs = $&vrs"
echo "vd1 = $&vd1"
echo "vth_mirror = $&vth_mirror"
echo "vgs_mirror = $&vgs_mirror"
echo "pair_vsd = $&pair_vsd"
echo "pair_vdsat = $&pair_vdsat"
echo "sink_vds = $&sink_vds"
echo "sink_vdsat = $&sink_vdsat"
echo "tail_vsd = $&tail_vsd"
echo "sink_ua = $&iout"
echo "source_ua = $&isrc"
let gds_sink = 1e9*@m.xu.xb.xm5.msky130_fd_pr__nfet_01v8_lvt[gds]
let gds_source = 1e9*@m.xu.xb.xm8.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "gds_sink_ns = $&gds_sink"
echo "gds_source_ns = $&gds_source"

* TRANSCONDUCTANCE AND MIRROR POLE
ac dec 50 1k 1g
let gd = -(i(vop)-i(von))/2
let g0 = abs(gd[0])
let gmag = abs(gd)/g0
meas ac mirror_pole_mhz when gmag=0.7071 fall=1
let g_lf = 1e6*g0
echo "g_diff_us = $&g_lf"
set g_diff = "$&g0"
let gr = -(i(vrp)-i(vrn))/2
let rep_over_unit = abs(gr[0])/g0
echo "rep_over_unit = $&rep_over_unit"
let fpole = mirror_pole_mhz/1e6
echo "mirror_pole = $&fpole"

* OUTPUT CONDUCTANCE
alter @vip[acmag]=0
alter @vin[acmag]=0
alter @vop[acmag]=1
ac lin 1 1k 1k
let go = abs(i(vop))
let ru_ro_pct = 100*go/$g_unit
echo "ru_over_ro_pct = $&ru_ro_pct"
.endc
.end
