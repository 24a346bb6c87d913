* apf code steps in operation: 2 after power-up, 7 at 30 us, 0 at 60 us, tone on

* SUPPLIES AND REFERENCES, ramped up in 1 us
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vrefs vrefs 0 dc {vdd} pwl(0 0 1u {vdd})
Iref vrefs iref dc 10u pwl(0 0 1u 10u)
Vcm vcm 0 dc 0.6 pwl(0 0 1u 0.6)

* SOURCE: 1 MHz, 100 mVpp differential, 1 kOhm a side
Vsp sp vcm dc 0 sin(0 25m 1meg)
Esn sn vcm sp vcm -1
Rsp sp inp 1k
Rsn sn inn 1k

* CODE PINS THROUGH 1 kOhm, 1 ns edges
Vc0 c0s 0 dc 0 pwl(0 0 30u 0 30.001u {vdd} 60u {vdd} 60.001u 0)
Vc1 c1s 0 dc {vdd} pwl(0 0 1u {vdd} 60u {vdd} 60.001u 0)
Vc2 c2s 0 dc 0 pwl(0 0 30u 0 30.001u {vdd} 60u {vdd} 60.001u 0)
Rc0 c0s code0 1k
Rc1 c1s code1 1k
Rc2 c2s code2 1k

* DEVICE UNDER TEST
.include ../cells/apf_core.spice
.include ../cells/apf_top.spice
XDUT vdd 0 vcm iref code0 code1 code2 inp inn outp outn apf_top

* WIRES BETWEEN BLOCKS, ESTIMATED
Cwop outp 0 20f
Cwon outn 0 20f
Cwvc xdut.vc 0 50f
Cwrp xdut.repp 0 20f
Cwrn xdut.repn 0 20f

* LOAD: biased copy of apf_ota1 plus 50 fF a side
Vddl vddl 0 dc {vdd} pwl(0 0 1u {vdd})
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

.control
set num_threads=1
save v(sp) v(sn) v(outp) v(outn) v(xdut.vc) v(xdut.bp) v(xdut.bn) v(xdut.repp) v(xdut.repn)
tran 4n 90u 0 4n uic
let vsrc = v(sp)-v(sn)
let vout = v(outp)-v(outn)
let vc = v(xdut.vc)
let cm_b = (v(xdut.bp)+v(xdut.bn))/2
let cm_out = (v(outp)+v(outn))/2
let cm_rep = (v(xdut.repp)+v(xdut.repn))/2
write codestep.raw vsrc vout vc cm_b cm_out cm_rep
.endc
.end
