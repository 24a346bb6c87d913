* apf_cmfb: common-mode loops

* SENSE SLICE
* Every sense and reference device is built of these, so the two sides match
* by construction and the rep loop can split each side in two. The n-well
* goes to vdd: the body effect lifts the tail node by about 0.15 V, which the
* sense drains need above the mirror node.
.subckt apf_cmfb_sense d g s vdd
XP d g s vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=10 ad=21.75 as=21.75 pd=150.58 ps=150.58
.ends

* DEGENERATED MIRROR LEG
* nfet_01v8_lvt over res_high_po, 0.15 V of drop. gm Rs near 2 divides the
* device's threshold mismatch as it reaches the input.
.subckt apf_cmfb_leg d g vss w=1.2 l=20 lrs=750
XM d g s vss sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XR s vss vss sky130_fd_pr__res_high_po w=0.35 l={lrs}
.ends

* LOOP
* The sense pair compares the output CM with the reference gates (vcm) into
* the mirror. The error node x drives the trim, a mirror leg scaled by W and
* 1/R, whose current adds to a fixed sink into the cmc diode, a copy of the
* output source it controls.
* The fixed sink copies vtail at the unit tail's density through an NMOS
* mirror, and the trim at its centre carries a fixed multiple of the sense
* tail, so the diode current follows the unit's source current over process
* and supply. At the trim's centre x sits at y and the two sense sides see
* equal drain voltages.
* Cx (with Rc) runs from x to the mirror node y, never to a shared bias node.
* With the mirror output it forms an integrator of 2 Cx with no mirror
* doublet, and at power-up x rises with y instead of charging Cx from 0 V.
* x is a port only so that a wrapper can hang a capacitor on it.
.subckt apf_cmfb vdd vss sensep sensen refp refn cmc vtail x wt=0.55 lt=4 wm=1.2 lrs=750 wz=1.05 lz=4 lrz=250 lrc=600 wcx=70 wfix=1.45 wmc=0.42 lmc=4

* sense tail from vtail at the unit tail's density
XST st vss vdd vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.15 ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58}
XT t vtail st vdd sky130_fd_pr__pfet_01v8_lvt w={wt} l={lt} ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58}

* sense pair, 1500 um2 a side: 0.33 mV sigma of CM offset
XS1 x sensep t vdd apf_cmfb_sense
XS2 x sensen t vdd apf_cmfb_sense
XR1 y refp t vdd apf_cmfb_sense
XR2 y refn t vdd apf_cmfb_sense

* mirror
XMY y y vss apf_cmfb_leg w={wm} lrs={lrs}
XMX x y vss apf_cmfb_leg w={wm} lrs={lrs}

* integrator
XRC x cz vss sky130_fd_pr__res_high_po w=0.35 l={lrc}
XCX cz y sky130_fd_pr__cap_mim_m3_1 w={wcx} l={wcx}

* trim
* L = 4: its mismatch sits behind the integrator and moves x, never the CM.
* A long trim gate is a capacitor on x that the sense tail must charge from
* 0 V at power-up, at It/2.
XZ cmc x vss apf_cmfb_leg w={wz} l={lz} lrs={lrz}

* fixed part: 0.4 uA tail copy into an NMOS mirror
XFS fs vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XFT fd vtail fs vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XFD fd fd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFK cmc fd vss vss sky130_fd_pr__nfet_01v8_lvt w={wfix} l=4 ad={0.29*wfix} as={0.29*wfix} pd={2*wfix+0.58} ps={2*wfix+0.58}

* copy of the output source it drives, and its switch
XSW sc vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC cmc cmc sc vdd sky130_fd_pr__pfet_01v8_lvt w={wmc} l={lmc} ad={0.29*wmc} as={0.29*wmc} pd={2*wmc+0.58} ps={2*wmc+0.58}
.ends

* b LOOP
* Senses the R3 mid-point, which carries no DC and no fundamental, so the
* 3000 um2 of sense gate loads no signal node. 11 pF a side makes b the
* slow integrator, and Rc puts the PI zero near 25 kHz.
.subckt apf_cmfb_b vdd vss sense vcm cmc vtail hold
X vdd vss sense sense vcm vcm cmc vtail x apf_cmfb lrc=500 wcx=70
* The sense gates couple m3 to vdd during the supply ramp while the triodes
* are still off. m3 is tied to vcm until hold falls, which also precharges b
* through R3.
XHM sense hold vcm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* out LOOP
* Senses the R4 mid-point. The out node has a fraction of a pF and a CM
* impedance of ro/N, so its pole sits near 400 kHz at code 0. The loop is a
* plain integrator crossing well below it, on a third of the sense current
* (0.13 uA); the mirror legs keep their 0.15 V drop and the trim its 0.6 uA
* centre by scaling R and W.
* The cmc node carries the 54 source gates of OTA3, which puts its pole near
* 0.8 MHz. CZ (1 pF on x) ends the proportional path above 0.5 MHz so that
* code 7 crosses below 0.5 MHz at ff_hot.
* CZ returns to q, an NMOS diode on its own vtail copy that comes up at
* 0.57 V within the supply ramp, so x starts near its 0.59 V operating point
* instead of charging 1 pF from 0 V at It/2 (10 us). q feeds nothing else:
* on fd it would reach cmc through the fixed sink. Returned to y, CZ is
* undone by the mirror, and to vdd the ramp throws x and the output CM high.
.subckt apf_cmfb_out vdd vss sense vcm cmc vtail hold
XHM sense hold vcm vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X vdd vss sense sense vcm vcm cmc vtail x apf_cmfb wt=0.42 lt=12 wm=2.4 lrs=2250 wz=7.2 lrz=250 lrc=300 wcx=55 wfix=1.7

* CZ and its return, 0.36 uA
XQS qs vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XQT q vtail qs vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XQD q q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCZ x q sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends

* rep LOOP
* Senses repp and repn on their own gates, since Rrep carries DC and its
* mid-point sits below the output CM. The sense devices run in weak
* inversion, where the mean of two currents reads the CM low by
* (dv_rep/2)^2/(2 n UT), 12 to 17 mV over the corners. The reference gates
* therefore sit on the string's taps, rep's own target about vcm, so both
* sides carry the same error and rep settles within 2.6 mV of vcm, where
* Rrep copies R4.
* The servo's input gates put about 40 pF on each rep node, so the loop
* crosses far lower than the b loop. Rc of 2 MOhm with a 1.8 pF Cx puts the
* zero near 45 kHz and the crossover near 200 kHz (62 deg at tt); with the
* 220 kOhm and 16 pF of the block bench it crossed at 40 kHz with 40 deg and
* rang for 30 us after power-up.
.subckt apf_cmfb_rep vdd vss sensep sensen refp refn cmc vtail
X vdd vss sensep sensen refp refn cmc vtail x apf_cmfb lrc=2000 wcx=30 wmc=0.84 lmc=8
.ends
