* apf datasheet bench: input-referred noise at 1 MHz at every code
* The circuit part is that of benches/ac.sp; the ac bench runs the noise at
* the two codes around 1 MHz only.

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

* WIRES BETWEEN BLOCKS, ESTIMATED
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

.control
set num_threads=1
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  noise v(outp,outn) Vsp lin 1 1meg 1meg
  setplot noise1
  let vnin = 2*inoise_spectrum
  write noise_code{$k}.raw vnin
  let nv = vnin*1e9
  echo "noise_code{$k}_nv = $&nv"
  destroy all
end
.endc
.end
