* apf ac bench: f0 at every code, flatness and noise at the code nearest 1 MHz
* (in a mismatch sample: the flatness at the code nearest 1 MHz)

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

* MISMATCH FLAG: the kit's own switch, 1 in a mismatch sample
Vmmflag mmflag 0 {MC_MM_SWITCH}
Rmmflag mmflag 0 1meg

.control
set num_threads=1
let mm = @vmmflag[dc]
if mm > 0.5

* MISMATCH SAMPLE
* Only the flatness is judged over the samples, so a sample runs the codes
* from 2 towards 1 MHz until it has passed it (f0 rises with the code) and
* no noise. The post takes the code nearest 1 MHz among them.
  echo sample > ac_mode.txt
  let k = 2
  let step = 0
  let done = 0
  while done < 0.5
    set kk = "$&k"
    alterparam code=$kk
    reset
    ac dec 40 10k 100meg
    let h = (v(outp)-v(outn))/(v(sp)-v(sn))
    write ac_code{$kk}.raw h
    let phase = cph(h)
    let found = 0
    if (vecmin(phase) < -1.5707963) & (vecmax(phase) > -1.5707963)
      meas ac fnull when phase=-1.5707963
      let found = 1
    end
    if found < 0.5
      let done = 1
    else
      if step = 0
        if fnull < 1e6
          let step = 1
        else
          let step = -1
        end
      else
        if (step > 0) & (fnull >= 1e6)
          let done = 1
        end
        if (step < 0) & (fnull <= 1e6)
          let done = 1
        end
      end
    end
    let k = k + step
    if (k < 0) | (k > 7)
      let done = 1
    end
    destroy all
  end
else

* RESPONSE OF EVERY CODE
* lo and hi are the codes on either side of 1 MHz (f0 rises with the code);
* the post's code nearest 1 MHz is one of them, so the noise is run at those
* two only. Each analysis solves its own operating point, the longest part of
* a run.
  echo nominal > ac_mode.txt
  let lo = -1
  let hi = -1
  foreach k 0 1 2 3 4 5 6 7
    alterparam code=$k
    reset
    ac dec 40 10k 100meg
    let h = (v(outp)-v(outn))/(v(sp)-v(sn))
    write ac_code{$k}.raw h
    let phase = cph(h)
    if (vecmin(phase) < -1.5707963) & (vecmax(phase) > -1.5707963)
      meas ac fnull when phase=-1.5707963
      if fnull <= 1e6
        let lo = $k
      end
      if (fnull > 1e6) & (hi < 0)
        let hi = $k
      end
    end
    destroy all
  end

* NOISE AT THE TWO CODES AROUND 1 MHz
* A code without a -90 deg point in the sweep gets no noise run, and the post
* then fails on the missing file.
  foreach side lo hi
    let c = $side
    if c >= 0
      set kk = "$&c"
      alterparam code=$kk
      reset
      noise v(outp,outn) Vsp lin 1 1meg 1meg
      setplot noise1
      let vnin = 2*inoise_spectrum
      write noise_code{$kk}.raw vnin
      destroy all
    end
  end
end
.endc
.end
