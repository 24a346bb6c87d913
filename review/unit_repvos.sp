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
XCMR vdd 0 repp repn vcm cmr vtail iref apf_cmfb wtail=0.42 ltail=14 lrc=219 wmc=0.84 lmc=8
Cwrp repp 0 20f
Cwrn repn 0 20f

.control
set num_threads=1
op
let rep0 = v(repp)-v(repn)
set rep0 = "$&rep0"
ac lin 1 100 100
let gain = real(v(repp)-v(repn))
let vos = 1e3*$rep0/gain
echo "rep_gain = $&gain"
echo "vos_mv = $&vos"
.endc
.end
