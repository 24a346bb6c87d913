* apf review: replica unit against the signal unit, transconductance, diode and headroom

* SUPPLIES AND REFERENCES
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
XSR scr 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR cmr cmr scr vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
Icmr cmr 0 1.45u

* UNIT AND REPLICA UNIT ON THE SAME INPUTS, OUTPUTS HELD
Vip inp 0 dc 0.6 ac 0.5
Vin inn 0 dc 0.6 ac 0.5 180
Vop outp 0 dc 0.6
Von outn 0 dc 0.6
XU vdd 0 inp inn outp outn cmc vtail 0 apf_ota_unit
Vrp rp 0 dc 0.6
Vrn rn 0 dc 0.6
XR vdd 0 inp inn rp rn cmr vtail apf_replica_unit

.control
set num_threads=1
op
let vd1_unit = v(xu.d1)
let vd1_rep = v(xr.d1)
let vrs_unit = v(xu.xb.s1)
let vrs_rep = v(xr.xb.s1)
let pair_vsd_unit = v(xu.tail)-v(xu.d1)
let pair_vsd_rep = v(xr.tail)-v(xr.d1)
let sink_vds_rep = 0.6-v(xr.xb.s5)
let src_vsd_rep = v(xr.xb.ss)-0.6
let fixed_ua = 1e6*@m.xr.xb.xm8f.msky130_fd_pr__pfet_01v8_lvt[id]
echo "vd1_unit = $&vd1_unit"
echo "vd1_rep = $&vd1_rep"
echo "vrs_unit = $&vrs_unit"
echo "vrs_rep = $&vrs_rep"
echo "pair_vsd_unit = $&pair_vsd_unit"
echo "pair_vsd_rep = $&pair_vsd_rep"
echo "sink_vds_rep = $&sink_vds_rep"
echo "src_vsd_rep = $&src_vsd_rep"
echo "fixed_ua = $&fixed_ua"

* TRANSCONDUCTANCE
ac lin 1 1k 1k
let gu = abs(i(vop)-i(von))/2
let gr = abs(i(vrp)-i(vrn))/2
let rep_over_unit = gr/gu
echo "rep_over_unit = $&rep_over_unit"
.endc
.end
