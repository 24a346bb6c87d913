# apf: tunable first-order all-pass phase shifter, SKY130

apf is a fully differential MOS-C all-pass for the low-IF image-reject path of
a sub-GHz receiver. Its response is H(s) = (1 - s R_M C)/(1 + s R_M C), so the
magnitude is flat and the phase passes -90 deg at f0 = 1/(2 pi R_M C). A 3-bit
code sets f0 from 0.49 to 2.02 MHz in steps of about 0.22 MHz (extracted core,
tt, CI run of commit f98037d). The response stays
flat only while g R_M = 1 in every path (G R_M = 2 for the whole OTA), and a
replica servo holds that ratio: it sets the gate voltage VC of every
nfet_01v8_lvt triode resistor so that a replica OTA driving a replica triode
resistor shows the gain that a res_high_po string sets, 1.895 at the string
voltage dv. It falls short of 2 by the replica pair's chord compression at dv
and by the drain resistors that make the replica lose gain as the unit does
at low headroom.

The circuit is hand-written SPICE on the SKY130 kit, sized from gm/ID tables
that `make gmid` builds from ngspice sweeps (`doc/gmid/`). apf_ctrl
(`rtl/apf_ctrl.sv`, `doc/logic.rst`) loads the code on one clock edge and
raises ready 1024 clocks after every change. A Verilog-A model
(`model/apf.va`) takes its parameters from block runs at each corner. The
datasheet is `doc/datasheet.rst`.

## Block diagram

```
 iref  code[2:0]                                                 vcm
   |      |                                                       |
 +-v------v-----+ vtail, enb[2:0]       +--------------------------v--+
 |   apf_bias   |-----------------+     |  apf_servo                  |
 | iref mirror, |                 |     |  string: dv and 1.895 dv    |
 | code buffers |                 |     |  two-stage Miller amplifier |
 +--------------+                 |     +---+--------------^------+---+
                                  |      dv |          rep |      | VC
 +------------------------------ apf_core -v---------------+------v------+
 |  in --+--> OTA1 (1 slice) --> b --> OTA2 (2 slices on b,   ) --> out  |
 |       |                       |           1 slice on -in  )           |
 |       |                  R3 || C                              R4      |
 |       +---------------------------------> -in                         |
 |  dv --> replica (2 units, arrays) --> Rrep --> rep                    |
 |  m3, m4: R3 and R4 mid-points, sensed by the b and out CM loops        |
 +-----------------------------------------------------------------------+
```

OTA1 drives R3 in parallel with C (10.3 pF of MIM a side), so b = in/(1 + s R_M C).
OTA2 takes 2b - in into R4, which is the all-pass. Every slice is nine unit
cells in groups of weight 2 (always on), 1, 2 and 4; a code bit switches its
group's tails and output sources with the same PMOS switch that every unit
carries. The triode resistors are grouped the same way, so G R_M is a ratio of
one unit to one unit at every code and VC stays put as the code changes.
The units of OTA1 and of OTA2's two b slices carry 12 fF of MIM from each
mirror diode to vss, which delays the b path against the direct slice by
about the lag that the out pole adds near 10 MHz, so the gain there holds up.

apf_top places the servo and the three CM loops beside the core: apf_cmfb_b
senses m3, apf_cmfb_out senses m4 and apf_cmfb_rep senses repp and repn on its
gates against the string's taps. The servo's input gates (4000 um2 a device) and the CM loops' sense
gates sit over wells at vdd and would follow the supply ramp, so apf_servo
carries two power-up timers. Until about 2 us the servo inputs, m3 and m4 are
tied to vcm, and until about 5.5 us VC is driven from a diode level near its
operating point (vref) while the servo's first stage is balanced. After that
every hold switch is off with its gate at the rail.

## Results

Figures from the clean-clone CI run of commit f98037d (`.ci/run`, which ends
in `signoff run` on `signoff/apf.toml`, `signoff/apf_core.toml` and
`signoff/apf_crossings.toml`): the benches ac, tran, stab and model at each
corner, 30 fixed-seed mismatch samples of ac at tt, and the ctrl and flow
benches of apf_ctrl. The ac and tran
benches simulate the core as extracted from its layout (Magic, capacitance
only) with the bias, the servo and the CM loops on the schematic; signoff
labels such mixed runs "schematic" because those blocks have no layout. The
stab bench joins the blocks itself to cut each loop and so runs every block on
the schematic. `make` prints signoff's own table of the tt column.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| f0_nearest | ac.f0_near_mhz | 0.85 to 1.15 MHz | 0.958 | 0.937 | 0.972 | met |
| f0_code0 | ac.f0_code0_mhz | at most 0.5 MHz, tt | 0.492 | | | met |
| f0_code7 | ac.f0_code7_mhz | at least 2 MHz, tt | 2.019 | | | met |
| flatness | ac.flat_db | at most 0.5 dB | 0.344 | 0.395 | 0.423 | met |
| flatness_mismatch | ac.flat_db, 30 samples at tt | at most 0.8 dB | 0.26 to 1.72 | | | missed (11 of 30), pending |
| noise | ac.noise_nv | at most 90 nV/rtHz | 75.7 | 60.4 | 89.9 | met |
| thd | tran.thd_pct | at most 1 % | 0.74 | 1.18 | 0.65 | missed at ss_cold, pending |
| function_gain_tt | tran.gain_db | -0.5 to 0.5 dB, tt | -0.20 | | | met |
| function_lag_tt | tran.lag_deg | 82 to 99.3 deg, tt | 92.9 | | | met |
| function_gain | tran.gain_db | -0.5 to 0.5 dB | -0.20 | -0.09 | -0.16 | met |
| function_lag | tran.lag_deg | 82 to 99.3 deg | 92.9 | 94.2 | 92.0 | met |
| servo_pm | stab.servo_pm_deg, worst code | at least 55 deg | 70.8 | 67.3 | 73.5 | met |
| cmfb_pm | stab.cmfb_pm_deg, worst loop | at least 55 deg | 59.4 | 60.5 | 57.1 | met |
| settling | tran.settle_us, worst of three, from a 1 us ramp from 0 V | at most 20 us | 17.4 | 28.6 | 19.8 | missed at ss_cold, pending |
| supply_current | tran.idd_ua at code 7 | at most 300 uA, tt | 284.7 | | | met |
| model_f0 | model.f0_err_pct, model against transistors | at most 5 % | 0.34 | 0.43 | 0.29 | met |
| model_frozen_flatness | model.frozen_flat_db, servo frozen at the tt VC | reported | 0.35 | 1.60 | 2.76 | no limit |
| logic_bench | ctrl.failures | 0 | 0 | | | met |
| logic_reset | ctrl.unknown_outputs | 0 | 0 | | | met |
| logic_setup_slack | flow, slow and fast corners, 5 % derate | at least 0 ns | 13.36 | | | met |
| logic_hold_slack | flow, slow and fast corners, 5 % derate | at least 0 ns | 0.163 | | | met |
| logic_route | flow, violations after detailed routing | 0 | 0 | | | met |

Stretch rows: flatness 0.344 / 0.395 / 0.423 dB against 0.25 dB, noise
75.7 / 60.4 / 89.9 nV/rtHz against 60, both printed by the same run. Several
rows are met with little room on the extracted core: f0_code7 by 19 kHz,
noise at ff_hot by 0.12 nV/rtHz and, at the crossings, flatness at ss, 85 C,
1.71 V by 32 mdB (`make flatness`).

The noise figures are of the matched circuit. Mismatch turns common-mode
noise of the out loop into differential noise, and over the 30 mismatch
samples at tt the noise at 1 MHz spreads from 78 to 360 nV/rtHz.

Settling at ss_cold was met with the first servo and CM loops, which the
present ones replaced because they left 16 of the 30 mismatch samples above
0.8 dB (worst 27.95 dB) and ran out of trim at fs. The same run passed the
planted faults (doc/faults.rst) and `signoff/apf_core.toml` (DRC, LVS,
extraction and the core's out_cap row). `make crossings` (doc/crossings.rst)
ran once on the present cells at 13 crossings: flatness misses only at ff,
85 C, 1.89 V with res and cap high (2.82 dB), and `make flatness` meets it at
all 18 crossings of supply and temperature with the passives paired with the
process (0.32 to 0.47 dB). THD and settling miss at some crossings, and each
miss stands in `signoff/pending`.

That CI run took 22.0 minutes of wall time on 8 cores, with
`signoff/apf_crossings.toml` (ac and stab at four crossings) beside the
other two configurations. The stab bench (about 30 ac analyses a corner,
each solving its own operating point) and the faults, which run after the
benches, are the long path. Earlier clean-clone runs of these benches took
28.2 to 31.8 minutes on the same machine, so the 30-minute aim holds with
little room.

## Use

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Runs the whole circuit at tt (benches ac, tran, stab) and prints signoff's table of the results |
| `make test` | Runs the unit tests, checks that apf_ctrl synthesises without latches (`make rtl`), draws the core (`make layout`), then `signoff run` on every configuration in `signoff/`, side by side with a log each in `build/signoff-logs`, then prints `signoff/pending` |

`.ci/run` installs what is missing (ngspice and make from Debian, pytest and
gdstk from PyPI), stops if Icarus, Yosys, OpenROAD with its flow
(`$FLOW_HOME`), OpenVAF or ngspice's d_cosim with its Icarus shim is absent,
and calls `make test`.

The project needs the sign-off tool `signoff` (on the machine's PATH). It
judges every row of `signoff/apf.limits.toml`, an equal copy of the locked
limits, at every corner. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, the one list of unmet figures and unbuilt parts.

Longer records, not run by CI:

| Command | What it does |
|---|---|
| `make gmid` | gm/ID tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at tt, ss_cold and ff_hot, and the kit's mismatch slope from a fixed-seed sample |
| `make datasheet-figures` | The ac bench and the noise at every code (`review/datasheet.toml`) once at each corner on the extracted core, then `doc/figures/code_sweep.png`, `flatness_corners.png`, `noise_codes.png` and the code table `doc/code_table.rst` of the datasheet (needs matplotlib, which `.ci/run` does not install) |
| `make review` | The review runs of `doc/design_review.rst`, with a 30-sample mismatch run that takes each sample apart, recorded in `doc/review_runs.rst` |
| `make doc/layout.png` | The picture of the drawn core below (needs matplotlib) |
| `make model-records` | THD against amplitude, f0 and phase over the code range, and flatness against servo error, all on the model with the tt parameters of the model bench, recorded in `doc/model_records.rst` (runs the model bench at tt first if its run folder is missing or stale; needs matplotlib) |
| `make crossings` | ac, tran and stab once at each crossing of the specification's ranges (`review/crossings.toml`), recorded in `doc/crossings.rst`; `make -j2 crossings` runs two corners at a time |
| `make flatness` | The ac bench at the 18 crossings of supply and temperature with tt, ss and ff, passives paired with the process (`review/flatness.toml`), extracted core; signoff's table in `build/flatness/spec/table.md`, the figures in `doc/design_notes.rst` |

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vcm | input | 0.6 V common-mode reference; it carries only the mismatch of the string's sources |
| iref | input | 10 uA reference current into the pin |
| code0..code2 | input | f0 = 0.236 MHz (code + 2) at tt |
| inp, inn | input | 100 mVpp differential at 0.6 V, from 1 kOhm a side |
| outp, outn | output | drive the input of a following OTA |

## Benches

Every bench drives the input from 1 kOhm a side at vcm = 0.6 V, loads the
output with a biased copy of apf_ota1 plus 50 fF a side, drives the code pins
through 1 kOhm, and adds wire-load estimates (30 fF on b, 20 fF on out and rep,
50 fF on VC). Each finds the code nearest 1 MHz itself at its own corner.

| Bench | Figures |
|---|---|
| `benches/ac.sp` with `benches/ac_post.py` | f0 at every code (the -90 deg point of out over source), code_near, f0_near_mhz, flat_db (largest abs(20 log10 \|H\|) from 100 kHz to 10 MHz) and noise_nv (.noise at 1 MHz referred to the differential source) at code_near |
| `benches/tran.sp` with `benches/tran_post.py` | power-up from 0 V with the 1 MHz tone on at code_near: settle_us, gain_db, lag_deg, thd_pct and hd2..hd9; settle_us at codes 0 and 7; idd_ua at code 7, settled, no tone |
| `benches/model.py` (command) | block runs and the whole circuit at code_near, then the model: the model's parameters, f0_tran_mhz, f0_model_mhz, f0_err_pct and frozen_flat_db (see "Verilog-A model") |
| `benches/stab.sp` | servo_pm_deg at every code and of the string's V-to-I loop, cmfb_pm_deg of the b, out and rep loops at codes 0 and 7, by a Tian probe between blocks |
| `benches/ctrl.py` | unknown_outputs of the reset test in Icarus, and failures of apf_ctrl's bench around the model in ngspice (doc/logic.rst) |
| `benches/flow.py` | setup_slack_ns, hold_slack_ns and route_violations of apf_ctrl through the stock OpenROAD flow (`make flow`) |

The settling band is 1 mV on VC, 1 mV on the b and out CMs averaged over one
tone period, and 5 mV on the rep CM.

Run time on one thread at tt, measured with `signoff sim` on this machine while
other simulations shared it: ac about 2 min, tran about 3 min, stab about
4 min (ss_cold runs take two to three times as long). Two `.ci/run`s on
clean clones of the cells with the first servo and CM loops took 10.9 and 9.4 minutes of wall time on 8 cores
(77 and 67 CPU minutes), most of it the 30 mismatch samples of ac.

## Files

| Path | Contents |
|---|---|
| `model/` | `apf.va`, the Verilog-A model (`make model` compiles it to `build/model/apf.osdi`) |
| `cells/` | One block a file: apf_ota, apf_trires, apf_cmfb, apf_replica, apf_servo, apf_bias, apf_core, apf_top |
| `benches/` | The three benches and their posts, and `core_cap.sp` for the drawn core |
| `python/apftools/` | Raw-file reader, response and tone measurements, gm/ID tables |
| `review/` | Review decks and configurations: `review.toml` (`make review`), `unit.toml` (unit cell, HD3 split, replica offset), `crossings.toml` (`make crossings`), `flatness.toml` (`make flatness`), `lowband.sp` (low-band gain and what sets it) |
| `rtl/` | `apf_ctrl.sv`, the code register and settle timer |
| `flow/` | The flow configuration and constraints of apf_ctrl for sky130hd |
| `tests/` | Unit tests of the measurement code, inputs in `tests/cases/`, patches of the planted faults in `tests/faults/` |
| `layout/` | `apf_core.py`, the gdstk script that places and wires the core, and `device.tcl`, which has Magic draw one kit device |
| `signoff/` | `apf.toml`, the locked `apf.limits.toml`, `apf_core.toml` for the drawn core, and `pending` |
| `doc/` | Design review, design notes, review runs, planted faults, gm/ID tables, figures |

![code sweep](doc/figures/code_sweep.png)

The plot is from the ac bench at tt on the extracted core, commit 74159c1 (`make datasheet-figures`).

## Verilog-A model

`model/apf.va` holds module `apf_model` for OpenVAF, continuous time only.
`make model` compiles it into `build/model/apf.osdi`, which `signoff/apf.toml`
loads in every run. In ngspice it is an OSDI device:

```
.model apfm apf_model gu=9.322e-6 vc=1.4423
Napf vdd vss vcm inp inn outp outn code0 code1 code2 apfm
```

The model follows the circuit. n = 2 + b0 + 2 b1 + 4 b2 units are active, each
bit being a tanh step of V(codeK, vss) about V(vdd, vss)/2, and n follows the
pins through a lag of tau_code. OTA1 (one slice with the pole fpl) drives b,
where n triode units a side return to a mid-point at vcm and c + cb return to
vss. OTA2 drives out from two lagged slices on b and the direct slice (pole
fpd) on the input with its leads crossed, into n triode units and cout. A unit
delivers iu tanh(gu vid/iu) into each side and loads it with gou. With the
poles ignored, H = k(2k/(1 + s tau) - 1) with k = 2 gu R_u and tau = R_u (c +
cb)/n, so f0 = n/(2 pi R_u (c + cb)). outp and outn sit at vcm (the CM loops
are ideal), the code pins draw no current, and vdd and vss only set the
threshold.

| Pin | Meaning |
|---|---|
| vdd, vss | code threshold only |
| vcm | mid-point of R3 and R4, and the output CM |
| inp, inn | differential input |
| outp, outn | differential output |
| code0..code2 | code bits, no current |

| Parameter | Unit | Meaning | Default (tt) |
|---|---|---|---|
| gu | S | short-circuit current into a side per volt of vid, per active unit | 9.322e-6 |
| iu | A | large-signal scale of a unit | 2.001e-6 |
| fpl | Hz | pole of a lagged slice (OTA1, OTA2's b slices) | 56.97e6 |
| fpd | Hz | pole of the direct slice | 129.3e6 |
| gou | S | output conductance per active unit and side | 154.4e-9 |
| kr, vtr | S/V, V | triode unit conductance kr (vc - vtr), side to mid-point | 68.28e-6, 1.1692 |
| vc | V | triode gate voltage | 1.4423 |
| servo | | 0: R_u from vc, 1: R_u = (1 + serr)/(2 gu) | 0 |
| serr | | servo error, a fraction | 0 |
| c | F | integrating capacitance a side on b (MIM) | 10.455e-12 |
| cb | F | other capacitance a side on b | 1.151e-12 |
| cout | F | the IP's own capacitance on each output | 238.2e-15 |
| tau_code | s | lag of n behind the code pins, standing for the servo's recovery after a code step (review run codestep) | 2.7e-6 |

The model bench (`benches/model.py`, a command bench over apf_core extracted
and apf_cmfb, apf_servo and apf_bias) measures every parameter at its own
corner. It finds code_near with a code sweep of the whole circuit (the ac
bench's source, code drive and load, 0.3 to 3 MHz), then reads VC and f0 of
the transistors at code_near and VC at tt (with a tt kit header built the same
way as signoff's). At code_near it measures gu, iu, fpl, fpd, gou and the
slices' gate and drain capacitance on apf_ota1 and apf_ota_slice alone (vtail
from apf_bias, outputs held at 0.6 V), and fits kr and vtr to a VC sweep of
apf_trires. c and the wiring part of cb and cout are read from the extracted
netlist, and the MIM units are simulated at the corner. The model then runs
in the ac bench's source and load with vc from the whole circuit (f0_err_pct)
and with vc frozen at the VC of tt (frozen_flat_db, reported only).

Runs of `signoff sim signoff/apf.toml model --corner X --samples 0 -j 1`,
code 2 at each of the three corners:

| Corner | f0, transistors (MHz) | f0, model (MHz) | f0_err_pct | flat_db, transistors | flat_db, model | frozen_flat_db |
|---|---|---|---|---|---|---|
| tt | 0.957 | 0.954 | 0.28 | 0.486 | 0.404 | 0.404 |
| ss_cold | 0.937 | 0.933 | 0.38 | 0.440 | 0.366 | 2.446 |
| ff_hot | 0.972 | 0.974 | 0.22 | 0.426 | 0.439 | 2.214 |

The model_f0 row (at most 5 %) is met at every corner. With VC frozen at its
tt value, R_u is 10 % high at ss_cold and 8 % low at ff_hot, and the gain
moves by more than 2 dB, which is what the servo removes. A run takes 2.3 to 2.7 minutes of wall
time on this machine, most of it the code sweep of the whole circuit, with at
most two ngspice processes at a time.

The model's THD at 1 MHz and 100 mVpp is 0.76 % at tt against 0.75 % of
the transistors (tran bench). Records on the model are in
`doc/model_records.rst`.

## Layout

`make layout` writes `build/layout/apf_core.gds`. Magic's generator of the kit
draws each distinct device once (`layout/device.tcl`, one Magic run a device),
and `layout/apf_core.py` places and wires them with straight metal:

- Each slice is one row of nine unit cells with a dummy column at each end.
  Each group's units sit symmetrically about the row's centre (weight 4 at
  the ends, then weight 2, the two always-on units, and the unit of weight 1
  on the centre line), and the right half is mirrored, so each group's input
  pairs share a centroid. Every port of a unit climbs on second metal to a
  channel of third-metal buses above the row, except out: a unit's mirror
  and source drains share one short line onto an out bus of minimum width
  inside the row, outp between the mirrors and the pair, outn between the
  pair and the sources.
- The rows from the foot are OTA1, the crossed slice of OTA2, a b slice, the
  triode row and the other b slice, upside down, so that the out trunks are
  short. outp leaves every row on the left and outn on the right, and the
  lines that carry or cross out are of minimum width.
- Every unit of OTA1 and of OTA2's two b slices carries two lag MIMs of
  2 x 3 um, from d1 and d2 to vss, over the top of its Rs. Each top plate
  climbs on fourth metal straight to its own d line, so d1 and d2 see the
  same wiring, and the bottom plates run down on third metal to the vss rail
  at the foot of the unit. These rows use the slice variant
  apf_ota_slice_lag, and the direct slice keeps the plain apf_ota_slice.
- The fourth-metal trunks run in the lanes that the lag MIMs leave: two over
  the middle of each unit at 4 um pitch and one over the left dummy column.
- The triode units of R3 and R4 alternate in one row, with the four columns
  of Rrep in its middle and the six gate inverters at its end.
- C is a mirrored pair of 3 x 3 arrays of 23.95 um MIM units, under the
  replica, sized on the extracted core for f0 at code 7.
- The replica's pair, mirror and Rs arrays are rows of series strings beside
  OTA2, each row holding both arrays of a pair (or all four mirrors of a
  unit) in common-centroid order. The drain resistors of both units share a
  row under the pair rows. Each replica unit has a row of its own for
  the switches, the tail, the trim and fixed output sources and the
  fixed-source bias, and the bias NMOS of both units share one row.
- Fourth-metal trunks tie the row buses together and carry the port labels;
  fifth-metal straps join the replica's trunks to the core's.

`signoff run signoff/apf_core.toml` judges the drawn core, with both slice
variants and apf_trires as cells of their own:

| Check | apf_core | apf_ota_slice | apf_ota_slice_lag | apf_trires |
|---|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | 0 errors | 0 errors | 0 errors | 0 errors |
| LVS, netgen | match | match | match | match |
| Area | 0.153 mm2 (budget 0.16 mm2) | 15 049 um2 | 15 049 um2 | 902 um2 |

The cap bench (`benches/core_cap.sp`) measures the extracted core at its
operating point, schematic figures in parentheses:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cap.cb_pf, C on bp | 11.42 | 12.68 | 10.24 |
| cap.cout_ff, C on outp | 347.1 (200) | 349.9 | 343.6 |
| cap.coutn_ff, C on outn | 350.6 (200) | 353.4 | 347.1 |

The out node still carries 1.7 times its schematic load, above the 165 fF
that the out pole allows with the next stage. The lag MIMs in the b path
hold the gain at 10 MHz up against it (see the design notes, "Lag length on
the extracted core" and "C resized for the lag"). `signoff/apf.toml` lists
apf_core with its layout, so every ac and tran figure above is of the
extracted core. The figures in this table are from the same CI run; the area
is 0.153 mm2.

![core layout](doc/layout.png)
