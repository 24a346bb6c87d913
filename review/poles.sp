* apf review: slice mirror pole and out pole at codes 0, 2 and 7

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

* INJECTIONS
* A differential current into out gives the out node's own impedance, since
* nothing on out feeds back differentially. The same current into the diode
* nodes of one OTA2 unit then gives the mirror's transfer times that
* impedance. inj_out and inj_mir select the injection of each run.
.param inj_out=1 inj_mir=0
Iop 0 outp dc 0 ac {0.5*inj_out}
Ion 0 outn dc 0 ac {-0.5*inj_out}
Imp 0 xdut.xcore.xota2.xs0.xu0.d1 dc 0 ac {0.5*inj_mir}
Imn 0 xdut.xcore.xota2.xs0.xu0.d2 dc 0 ac {-0.5*inj_mir}

.control
set num_threads=1
foreach k 0 2 7
  alterparam code=$k
  alterparam inj_out=1
  alterparam inj_mir=0
  reset
  op
  ac dec 40 1k 2g
  let z_out = v(outp)-v(outn)
  write poles_out_code{$k}.raw z_out
  destroy all
  alterparam inj_out=0
  alterparam inj_mir=1
  reset
  op
  ac dec 40 1k 2g
  let z_mir = v(outp)-v(outn)
  write poles_mir_code{$k}.raw z_mir
  destroy all
end
.endc
.end
