* apf tran bench: power-up with the tone on at the code nearest 1 MHz, settling at codes 0 and 7, idle current

* SUPPLIES AND REFERENCES, ramped up in 1 us
.param code=0 tone=25m
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vrefs vrefs 0 dc {vdd} pwl(0 0 1u {vdd})
Iref vrefs iref dc 10u pwl(0 0 1u 10u)
Vcm vcm 0 dc 0.6 pwl(0 0 1u 0.6)

* SOURCE: 1 MHz, 100 mVpp differential, 1 kOhm a side
Vsp sp vcm dc 0 ac 0.5 sin(0 {tone} 1meg)
Esn sn vcm sp vcm -1
Rsp sp inp 1k
Rsn sn inn 1k

* CODE PINS THROUGH 1 kOhm, following the supply
Vc0 c0s 0 dc {vdd*(code-2*floor(code/2))} pwl(0 0 1u {vdd*(code-2*floor(code/2))})
Vc1 c1s 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 0 1u {vdd*(floor(code/2)-2*floor(code/4))})
Vc2 c2s 0 dc {vdd*floor(code/4)} pwl(0 0 1u {vdd*floor(code/4)})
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

.nodeset v(xdut.vc)=1.4

.control
set num_threads=1

* CODE NEAREST 1 MHz: f0 rises with the code, so the search starts at code 2
* and walks towards 1 MHz until it has passed it. The sweep spans every f0
* that a corner can give (f_u scaled by 0.4 to 1.6); a code whose phase never
* reaches -90 deg in it ends the walk in that direction, and when no code has
* a -90 deg point the run stops here and the post reports it.
let best = -1
let bestdiff = 1e12
let k = 2
let step = 0
let done = 0
while done < 0.5
  set kk = "$&k"
  alterparam code=$kk
  reset
  ac dec 20 50k 20meg
  let phase = cph((v(outp)-v(outn))/(v(sp)-v(sn)))
  let found = 0
  if (vecmin(phase) < -1.5707963) & (vecmax(phase) > -1.5707963)
    meas ac fnull when phase=-1.5707963
    let found = 1
    let diff = abs(fnull-1e6)
    echo "* code $kk: f0 = $&fnull"
    if diff < bestdiff
      let bestdiff = diff
      let best = k
    end
  else
    echo "* code $kk: no -90 deg point between 50 kHz and 20 MHz"
  end
  if step = 0
    if found > 0.5
      if fnull < 1e6
        let step = 1
      else
        let step = -1
      end
    else
      let step = 1
    end
  else
    if found < 0.5
      let done = 1
    end
    if found > 0.5
      if step > 0
        if fnull >= 1e6
          let done = 1
        end
      else
        if fnull <= 1e6
          let done = 1
        end
      end
    end
  end
  let k = k + step
  if (k < 0) | (k > 7)
    let done = 1
  end
  destroy all
end
if best < 0
  echo none > code_near.txt
  echo "tran: no code has its -90 deg point between 50 kHz and 20 MHz"
  quit
end
set near = "$&best"
echo "code_near = $near"
echo $near > code_near.txt

* POWER-UP WITH THE TONE ON
* uic starts every node at 0 V; without it ngspice would take the dc values
* of the supplies for the initial operating point.
alterparam code=$near
reset
save v(sp) v(sn) v(outp) v(outn) v(xdut.vc) v(xdut.bp) v(xdut.bn) v(xdut.repp) v(xdut.repn)
tran 4n 35u 0 4n uic
let vsrc = v(sp)-v(sn)
let vout = v(outp)-v(outn)
let vc = v(xdut.vc)
let cm_b = (v(xdut.bp)+v(xdut.bn))/2
let cm_out = (v(outp)+v(outn))/2
let cm_rep = (v(xdut.repp)+v(xdut.repn))/2
write tran_near.raw vsrc vout vc cm_b cm_out cm_rep
destroy all

* POWER-UP AT CODES 0 AND 7, NO TONE
foreach k 0 7
  alterparam code=$k
  alterparam tone=0
  reset
  save v(sp) v(sn) v(outp) v(outn) v(xdut.vc) v(xdut.bp) v(xdut.bn) v(xdut.repp) v(xdut.repn) i(vdd)
  tran 20n 32u 0 20n uic
  let vsrc = v(sp)-v(sn)
  let vout = v(outp)-v(outn)
  let vc = v(xdut.vc)
  let cm_b = (v(xdut.bp)+v(xdut.bn))/2
  let cm_out = (v(outp)+v(outn))/2
  let cm_rep = (v(xdut.repp)+v(xdut.repn))/2
  write tran_code{$k}.raw vsrc vout vc cm_b cm_out cm_rep
  if $k = 7
    meas tran idd avg i(vdd) from=28u to=32u
    let idd_ua = -idd*1e6
    print idd_ua
  end
  destroy all
end
.endc
.end
