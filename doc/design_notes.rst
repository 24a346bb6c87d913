Design notes
============

Each entry is a failure met while the apf was built, with its cause and the
fix. Figures are schematic simulations at tt unless a corner is named. The
first part covers the first transistor-level circuit, the second part the
repairs for mismatch and corners, which were made block by block on block
benches and then run on the whole circuit.

Replica pair tracking with short devices
----------------------------------------

The first unit pair was pfet_01v8_lvt at W = 1.55 um, L = 0.5 um, chosen to keep
the gate load on b and out small. Its replica, a series-parallel array of the
same device, showed 5 % more transconductance than the unit at tt and 19 % more
at ff_hot, because a stack of short devices behaves like one long device and
loses the short-channel effects of the unit. The servo would have carried that
spread straight into e.

Fix: the unit pair moved to L = 1 um (W = 2.85 um). With a stack of four the
replica was then 3.8 % weak at tt, 0.7 % at ff_hot and 4.8 % at ss_cold
(bench: unit and replica unit side by side, outputs held at 0.6 V). The tt part
is folded into the string ratio. The corner spread is still open and is the
first suspect for the flatness rows at the corners.

Pair headroom at ff_hot
-----------------------

With nfet_01v8 mirrors the diode sat at 0.77 V at ff_hot while the pair source
fell to 0.94 V, leaving 0.17 V across the pair, which then left saturation and
lost a third of its gm.

Fix: the unit mirrors are nfet_01v8_lvt, which gives the pair about 0.1 V more
at every corner.

Proportional CM loops left a CM error of 8 mV
---------------------------------------------

The first CMFB mirrored the sense current into a diode that copies the unit
source. Its loop gain left b 7.5 mV and rep 8 mV above vcm, from the different
drain voltages of the diode and the sources it copies. Because each floating
triode pair moves 0.5 % a mV, rep alone shifted e by about 4 % and the gain by
-0.66 dB.

Fix: every loop integrates its error (apf_cmfb, apf_cmfb_slow) and trims only a
small part of the source current, the fixed part coming from vbn.

First integrating CM loops oscillated
-------------------------------------

With one compensation for all three loops the out loop had 0.4 deg of phase
margin and the b loop 12 deg (stab bench). The tran bench showed gain +27 dB and
THD 31 %. The out node has a fraction of a pF and a CM impedance of ro/N, so its
pole sits near 400 kHz at code 0, while b carries 11 pF and rep a few pF.

Fix: b and rep use a PI controller (Rc in series with Cx) whose zero lies below
the crossover, and rep a lower tail current because its node is lighter. out uses
a pure integrator with a 68 nA tail and a weak trim device, so it crosses near
130 kHz at every code. All CM loops now have 64 deg or more at tt.

Start-up lock of the integrating loops
--------------------------------------

From power-up the rep CM stayed at 0.21 V and VC at 0.68 V for the whole 30 us
record at every code (tran bench). The integrators started at 0 V and slewed at
their tail current (68 to 120 nA into 5 pF), so the trim gates needed tens of
microseconds to reach their operating point, while the servo cannot start before
rep is at vcm.

Fix: each integrating capacitor returns to vbn instead of vss. The trim gate sits
near vbn in operation, so at power-up cx rises with vbn and little is left to
slew. Settling at tt is now 12 to 17 us.

Power-up that was not one
-------------------------

The first tran bench let ngspice solve the initial operating point, for which it
takes the dc values of the supplies, not their value at t = 0. The run therefore
started from a settled circuit, and at ss_cold that operating point did not
converge at all.

Fix: the tran runs use uic, so every node starts at 0 V and the supplies ramp
from 0.

Replica offsets under mismatch
------------------------------

In the first 30-sample ac run flat_db reached 16 dB and one sample had an
inverted response. The replica shared the unit's small mirrors and sources,
whose mismatch (about 6 mV of threshold on 0.84 um2 devices) appears at rep as an
offset that the servo reads as a gain error of up to 10 %.

Fix: the replica body has long mirrors (W = 4 um, L = 19 um) and sources
(W = 1.9 um, L = 18 um) at the unit's W/L, its pair devices are arrays of 64
signal units, and Rrep is 16 times the area of the R4 unit. A first try left the
rep loop latched at 0.2 V, because the CMFB diode no longer matched the long
sources it drives. The CMFB diode now takes the geometry of the sources on its
loop.

Noise above the limit
---------------------

ac.noise_nv reads 103 nV/rtHz at tt against 90. The per-device .noise table at
1 MHz and code 2 (bench noisetable of ``make review``) gives the NMOS diodes and
mirror outputs 61 % of the output noise power, the pair 20 %, the triodes 13 %
and the sources 6 %. The mirrors run near gm/ID 8, not the 4 of the budget,
because at 1.45 uA a minimum-width device at gm/ID 4 needs L = 5 um and its
pole would fall to about 35 MHz (hand estimate), which the flatness row cannot
afford. Moving the bench load to its own supply showed that the IP draws
232 uA at code 7, so there is room for more unit current. This is open.

Mismatch: what is left
----------------------

After the replica fixes the 30-sample ac run still reached 11.2 dB, with 24
samples above 0.8 dB; with the later servo load mirror and replica sources it
reaches 12.1 dB, with 18 samples above 0.8 dB (``signoff run`` of the CI). Sample 7 (-2.4 dB at 100 kHz, code 2) was taken apart
with operating points and ac runs of its own deck, changing one block at a
time. Nothing below is in the cells yet.

- The servo settled with rep 2.9 mV short of the 2dv span. Its load mirror
  (W = 0.84 um, L = 4 um) accounts for most of it: at W = 4.2 um, L = 20 um the
  error fell to 0.5 mV and the gain error to -1.3 dB. The two input pairs of the
  differential-difference stage have their own tails, so any tail mismatch
  scales the servo's target directly; a 4 um2 tail gives about 2 % of e.
- The CM loops left b, out and rep 3 to 7 mV from vcm. Their lvt sense pairs
  sit only 0.1 to 0.2 V above the integrator node, so the sense devices are
  close to the linear region while the reference device is not. With
  regular-threshold sense devices the sample came to +0.14 dB at 100 kHz and
  -0.18 dB at 10 MHz, but the b loop's tail then keeps only 0.1 V at tt and
  none at ss_cold, so that change needs a lower sense current density or lvt
  integrator devices first.

The b CM loop's phase rises from 2 deg at 10 Hz to 248 deg near 1 MHz in the
stab bench at every corner, as if the open loop had a right-half-plane pole.
The rep loop shows the same rise at tt and ff_hot. The bench first printed
such margins as 394 to 429 deg, which passed the row by accident; it now
prints them in (-180, 180] deg, which gives the b loop 57 to 69 deg and the
rep loop 31 to 44 deg. The rep loop's low margin came from its CM control
net, which drove the long gates of the replica sources (34 um2 each) from a
diode of about 5 uS, a pole near 0.5 MHz. Fix: replica sources of W = 0.84 um,
L = 8 um and a loop mirror of the same size. The CI run now gives the rep loop
62.1 deg at tt, 65.5 at ss_cold and 54.8 at ff_hot (code 0; 58.7 at code 7),
and the b loop 56.4 to 68.7 deg. The ff_hot rep loop misses 55 deg by 0.2 deg
and the cmfb_pm row stays open. The rising phase itself is not understood.

Supply current counted the bench load
-------------------------------------

tran.idd_ua read 295 uA at code 7 against 300, because the biased copy of
apf_ota1 that loads the output drew its 63 uA from the same supply (found by
the supply-by-block table of ``make review``). The load now has a supply of its
own in every bench, and the IP draws 232 uA at code 7 at tt.

Second round: repairs for mismatch and corners
==============================================

The unit cell, the triode units, C and the replica's body were rebuilt for
noise, mismatch and drain headroom (unit current up 22 % by width, C up 16 %,
mirrors degenerated by poly, triode units of four times the area). These
changes are in the cells. The sign-off figures quoted below come from
``signoff run signoff/apf.toml`` on these cells; the rest from the review
benches under ``review/`` named in each entry.


Mirror degeneration that took the pair's headroom
-------------------------------------------------

A 0.84/1.2 mirror at gm/ID 12 over 137 kOhm put the diode at 0.86 V at ff_hot
and left the pair 0.165 V, in the triode region. |H(0)| fell to -1.05 dB. Fix: a
weak-inversion mirror of W/L 5 (2.5/0.5, gm/ID 21) over 79 kOhm, gm Rs 2.6 at
ff_hot and 3.2 at ss_cold, 0.14 V on Rs. The pair keeps 0.33 V at ff_hot and the
mirror pole is 148 to 196 MHz (review bench unit_cell).

Output source ratio set by width
--------------------------------

Sources widened to 0.51 um carried 1.18 times the CM loop's 0.42 um copy at tt
but 1.15 times at ff_hot, from the narrow-width threshold shift. The out loop ran
out of trim (out CM -15 mV, tran gain -0.62 dB at ff_hot). Fix: the ratio is set
by length at the copy's width (0.42/3.4 against 0.42/4).

Rrep that loaded rep
--------------------

Sixteen of the new, four-times-larger triode units in Rrep loaded rep with
channel capacitance and left the rep loop 44 deg. Rrep halves are 2 x 2 arrays
of the new unit, the area of the first Rrep.

Mirror width against the out pole
---------------------------------

5 um mirrors tracked the replica best, but 27 drains of OTA2 on out deepen the
droop at 10 MHz at ff_hot, so the mirrors are 2.5 um wide. The triode units of
four times the area cost another 0.05 dB at ff_hot (ac bench, schematic). R4 is 45 um2, above the
32 um2 of the plan's triode mismatch finding.

The stab bench's copy of C
--------------------------

The stab bench joins the blocks itself so that it can cut each loop, and its
copy of C stayed at the first circuit's 70 x 70 um after the core's MIM grew to
75.5 x 75.5 um. The b loop and the servo were then judged with 1.5 pF less on
b than the core carries. Fix: the copy follows the core. Any change of C in
apf_core must be made in benches/stab.sp too.

Attempts at the missed rows
---------------------------

Each attempt is a schematic run of the whole circuit; the numbering continues
over the project's history so that three attempts can be counted.

- Noise (limit 90 nV/rtHz). First circuit: 102.6 / 83.6 / 121.0 (tt / ss_cold /
  ff_hot). Attempt 1: Rs of 137 kOhm with 0.84/1.2 mirrors, 69.5 at tt, but
  f0 fell 6 % and the replica stopped tracking. Attempt 2: 5/0.5 mirrors,
  76.2 / 61.4 / 88.7. Attempt 3, in the cells: 75.6 / 61.0 / 88.8, met at every
  corner (sign-off run). The pairs now carry 28 to 31 % of the output noise
  power and the mirrors with their Rs about 38 to 42 % (review bench
  noisetable). With the new servo in the cells: 76.2 / 62.1 / 91.8, and with
  Rb at 54.6 um 75.5 / 61.6 / 90.9 (ac bench), missed at ff_hot by a gain of
  0.97 at 1 MHz there (see "Noise at ff_hot follows the servo's target").
- THD (limit 1 %). First circuit: 0.98 / 1.65 / 0.67 %. HD3 split (review
  bench unit_hd3, 100 mVpp at 1 MHz): a pair unit gives 0.42 % at tt and 0.66 %
  at ss_cold, a triode unit 0.10 %, so the pairs carry the HD3 and the whole
  circuit gives about 2.3 times one pair's figure. Attempt 1: the first cut of
  the new unit, 1.28 % at tt at code 3. Attempt 2: triode units of four times
  the area with 5/0.5 mirrors, 0.97 / 1.51 / 0.72 %, the best at ss_cold.
  Attempt 3, in the cells: 0.99 / 1.59 / 0.75 %. With the new CM loops that
  are not in the cells the ss_cold figure fell to 1.20 to 1.28 %, because the
  out CM had settled earlier in the record. A CTAT part of the unit current
  was not tried: a Vgs over a poly resistor rises only about 30 % at -40 C,
  short of the roughly doubled current density the pairs would need there.
  The row stays pending. With the new loops in the cells: 0.73 / 1.17 /
  0.62 % (tran bench, schematic), the best figure at ss_cold so far; on the
  extracted core 0.75 / 1.19 / 0.65 % (CI run of commit 2523562).
- Flatness over mismatch (limit 0.8 dB, 30 samples). Attempt 1, the first
  30-sample run: up to 16 dB, one sample inverted. Attempt 2, replica body of
  large devices and pair arrays: up to 11.2 dB, 24 samples above. Attempt 3,
  larger servo load mirror and replica sources: up to 12.1 dB, 18 above (all
  in the first round above). Attempt 4, the new servo on the first unit and
  CM loops: 0.26 to 11.0 dB, 12 above, the worst samples being out-of-trim
  samples of the out loop rather than the servo. Attempt 5, in the cells: 0.17
  to 27.95 dB, 16 above. Sample 7 has the out loop out of trim (its integrator
  at 0.1 mV, out CM +381 mV); the others carry the servo's comparison error
  (3.6 % sigma) and the replica's offset (``make review`` mismatch run,
  doc/review_runs.rst). Attempt 6, the new servo, CM loops and replica
  source split in the cells: 0.14 to 1.43 dB, 5 above, the common error of e
  from the replica's offset (see "Mismatch with the new loops"). Attempt 7,
  the final string ratio: 0.16 to 1.10 dB, 7 above (schematic). Attempt 8,
  the extracted core with the lag MIMs and C of 23.95 um units: 0.29 to
  1.34 dB, 8 above, worst sample 22 (clean-clone CI run of commit 2523562).
  The row stays pending, and chopping stays the redesign that the plan keeps for this
  case.
- CM loop margin (limit 55 deg). First circuit: 54.8 deg, rep loop at ff_hot,
  code 0. In the cells: 54.9 deg at the same place, with the b and rep margins
  not valid (see "The rising phase of the CM loops in the stab bench"). With
  the new CM loops in the cells and the rep loop's Rc and Cx changed for the
  servo's gates on rep: 62.2 / 61.5 / 61.0 deg worst (rep loop), met.
- Settling (limit 20 us). First circuit: 23.2 us at ff_hot. In the cells:
  14.7 / 17.2 / 15.9 us, met; the unit's larger current settles the loops
  faster. With the new servo and CM loops in the cells: 32 to 35 us at every
  corner without aids, and 18.4 / 28.1 / 18.8 us with the power-up holds of
  "Third round", missed at ss_cold. On the extracted core: 17.9 / 28.6 /
  19.8 us worst of three codes (CI run of commit 2523562), still missed at
  ss_cold. A fixed part and sense tails that track the unit over the corners
  brought each integrator within 20 mV of its centre at five corners but
  gave 28.8 / 28.0 / 27.5 us (tran bench, trial cells, see "Trim centres
  that followed the corner"), not kept.
- Flatness on the extracted core (limit 0.5 dB). Attempt 1, the first
  drawing: 0.542 dB at tt and 0.841 dB at ff_hot. Attempt 2, the out load cut
  from 455 to 346 fF and C sized: 0.498 and 0.712 dB. Attempt 3, the lag MIMs
  in the b path with C of 23.95 um units: 0.485 / 0.440 / 0.426 dB, met, with
  noise 74.0 / 60.1 / 89.9 nV/rtHz (CI run of commit 2523562; the earlier
  figures are the extracted ac runs of "ac runs on the extracted core" and
  "Lag length on the extracted core").

The stab bench after the core's boundary moved
----------------------------------------------

When the CM loops left apf_core for apf_top, the stab bench stopped with
"unknown subckt apf_cmfb_slow": it joins the blocks itself, and apf_cmfb.spice
had reached it only through apf_core.spice, while signoff supplies the listed
cell apf_cmfb alone. Fix: the bench includes apf_cmfb.spice and apf_servo.spice
itself.

Loss at 10 MHz and a lag in the b path
--------------------------------------

On the schematic at ff_hot the gain at code 2 falls from +0.27 dB at
100 kHz to -0.49 dB at 10 MHz. The out pole (38 MHz at code 2, review bench
poles) accounts for about 0.3 dB of the loss, and the slice mirrors, whose
lag turns the b term against the direct term, for the rest. On the extracted
core the out node carries about twice its schematic load and the loss at
10 MHz reaches 0.84 dB at ff_hot (first extracted run, see "Extracted load
on b and out").

A lead in the b path makes it worse, and a lag there cancels it: a resistor
in series with each C (a zero near 140 MHz at 100 Ohm) took the 10 MHz gain at
ff_hot to -0.59, -0.70 and -0.91 dB at 100, 200 and 400 Ohm. A capacitor Cd
between the two mirror diode nodes of every unit of OTA1 and of OTA2's two b
slices, with the direct slice left as it is, gives the lag without noise:

==========  ======================  ======================
Cd          flat_db, tt (10 MHz)    flat_db, ff_hot (10 MHz)
==========  ======================  ======================
none        0.206 (-0.234 dB)       0.454 (-0.487 dB)
5 fF        0.229 (-0.011 dB)       0.270 (-0.276 dB)
7 fF        0.310 (+0.070 dB)       0.269 (-0.198 dB)
10 fF                               0.267 (-0.091 dB)
==========  ======================  ======================

These are copies of the ac deck at code 2 (flatness taken from the 40 points
a decade of that run, so the first row reads a little below the bench's
0.234 and 0.486 dB), with Cd added to the cells of the copy; the same Cd in
every unit, the direct slice included, gained only 0.09 dB at ff_hot. The lag
moves with the mirror pole, so one Cd over-compensates at tt by about what it
leaves at ff_hot; near 5 fF both corners sit under 0.3 dB on the schematic.
The cells now carry the lag as a MIM from each diode node to vss rather
than across them, chosen on the extracted core (see "Lag MIMs in the b-path
units").

Servo, CM loops and replica sources
===================================

A new servo, new CM loops and a split of the replica's output sources were
built on block benches. Each met its own targets (comparison error 0.44 %
sigma, CM offsets near 0.6 mV sigma, trim covering sf and fs, every CM loop
64 deg or more at the three corners on the block benches, replica offset
0.9 mV sigma against 1.52). They are in the cells now, with the power-up holds
of "Third round" below. The entries of this section record how each block was
sized.

Servo target scaled by a tail ratio
-----------------------------------

The first servo compared rep against the string in a differential-difference
stage whose two pairs had separate tails, so any tail mismatch scaled the
whole span. Over the 30 fixed-seed samples rep/(2 dv) was off by -9.0 to
+6.5 % (sigma 4.0 %).

Fix: two pairs now compare like nodes, repp against the upper tap and repn
against the lower, each on its own tail, and their drain currents add. A tail
mismatch then multiplies only the small CM difference between rep and the
string. The inputs are pfet_01v8_lvt of 4000 um2 (W = 200 um, L = 20 um) with a
load mirror of three 4/20 devices in series a side. The comparison error over
the 30 samples is +0.14 % mean and 0.44 % sigma (a block bench of that servo,
30 samples at tt, with the first CM loops).
Servo offset from unequal drains at ff_hot
------------------------------------------

The first cut of the new stage had a systematic comparison error of 0.9 % at
ff_hot. Pair N kept only 0.11 V across it, and o1 sat 18 mV from o2, which
moved its current 1.3 %. Fix: the second-stage driver and its load are copies
of a mirror side and of two tails, so o1 sits at o2, and the input wells went to
vdd so that the body effect gives pair N 0.17 V.
Servo second pole
-----------------

A large driver gate on o1 with Rz below 1/gm left the servo 18 deg of margin.
Fix: one driver device, Rz near 3/gm and a Cc of 4 pF, which keeps the
crossover (73 to 80 kHz) below a third of the rep pole (250 to 305 kHz).
String voltage that followed the corner
---------------------------------------

dv was a bias current times a poly resistor, so it went from 20 mV (ss, -40 C,
res low) to 40 mV (ff, 85 C, res high), while e moves about 0.2 % a mV. Fix: a
V-to-I holds vcm across Rref, and the string takes a quarter of that current
through a mirror, so dv = 4 Ra vcm / (4 Rref) is a ratio of one poly unit
(W = 0.69 um, L = 50 um) times vcm. dv is 39.5 to 39.65 mV at the three
corners. The V-to-I is a loop of its own with 67 to 74 deg of margin, printed
by the stab bench under servo_pm_deg.
Start-up clamps that leaked
---------------------------

Two pfet_01v8_lvt clamps from rep to vss were tried to hold rep down at power
up. At ff_hot their leakage shunted Rrep and moved e by 6 %. They were removed.
CM loops out of trim at the skewed corners
------------------------------------------

The first loops took the fixed part of the source current from vbn, so its
ratio to the unit's source current moved with process, while the trim sat at
zero by design. At fs the out and rep CMs sat 248 and 207 mV below vcm. Fix:
the fixed part is a copy of the vtail current at the unit tail's density, and
the trim works around a centre that is a multiple of the sense tail. At sf and
fs the integrator nodes use 20 to 50 mV of a span of about 0.5 V (block bench of those loops).
CM offset from unequal sense drains
-----------------------------------

The integrator node of each loop sat far from the mirror node, so the sense
devices and the reference devices had different drain voltages, which gave 3 to
7 mV of CM offset. Fix: the integrator returns to the mirror node y, the trim
centre puts x at y, and the sense pairs (1500 um2 a side, wells at vdd) keep
0.27 V of headroom. The b offset at tt went from 2.35 mV to below 0.1 mV. Over
the 30 samples the b and out loops show 0.67 and 0.55 mV sigma at code 2
(block bench, 30 samples at tt), against 0.5 mV. The mirror legs (24 um2 at gm Rs
near 2) give about 0.36 mV of that and their resistors 0.2 mV.
The rising phase of the CM loops in the stab bench
--------------------------------------------------

This holds for the CM loops in the cells, whose b and rep margins printed by
the stab bench are therefore not a valid figure of those loops. The b and rep
loops showed a phase that rose from near 0 deg to about 250 deg below
crossover. Their integrating capacitors returned to vbn, and a path from
x through Cx into vbn, vtail and every unit tail and sink led back to b and rep
around the probe at cmc. With the main loop cut this local loop was positive,
so the measured return ratio carried a right-half-plane pole and the margins
printed were meaningless. Fix: every loop capacitor returns to its own mirror
node, so the cut at cmc opens the one loop. The phase now starts near 0 deg and
falls. A 1 mV step on each loop's reference at ff_hot (block bench)
overshoots 5 % on the b loop at code 7, in line with its 68 deg; the loops
whose PI zero lies below crossover overshoot 13 to 19 % although the stab
bench gives them 64 to 75 deg, which is the same zero that leaves a slow tail
after power-up.
The out loop's control net
--------------------------

OTA3's 54 source gates put the out loop's cmc pole near 0.8 MHz, and at code 7
the loop crossed at 1.4 MHz and was unstable. Fix: 1 pF from the integrator node
to a diode of its own, which lowers the crossover; the diode starts with the
supply, so the node does not charge from 0 V.
The b loop senses the R3 mid-point
----------------------------------

Gate sensing of b with 3000 um2 of sense gate would have put about 25 pF on b.
The b loop therefore senses the R3 mid-point, as the out loop senses R4's. R3
carries only the differential offset of OTA1, so its mid-point sits within a
fraction of a mV of the CM of b.
The rep loop's weak-inversion sense offset
------------------------------------------

repp and repn sit about +-40 mV apart, and the sense pair in weak inversion
averages exponentials, so it reads the CM about v^2/(2 n UT) low and rep sits
7 to 14 mV above vcm. Referring the rep loop to the string taps, which have the
same spread, removed that offset, but the flatness then spread over the corners
far more: the gain at 100 kHz was +0.29 dB at ss_cold and -0.70 dB at ff_hot at
dv = 40 mV (ac bench), against a spread of 0.3 dB with the reference at vcm. The
chord compression of the replica and the sense offset both grow at cold with
the same weak-inversion physics, so the offset partly cancels the compression's
spread. We keep the reference at vcm and centre the string ratio on the
corners; the review row on the rep loop judges the sigma of its offset only.
Replica gain against the unit over corners
------------------------------------------

At a fixed VC the replica's gain against the unit's is 0.973 at tt, 0.965 at
ss_cold and 1.004 at ff_hot (review bench unit_cell of ``review/unit.toml``). The unit pair loses part of its
signal current into its own output resistance against the degenerated diode,
while the replica's 8 x 8 pair array has about eight times that resistance. A
deeper stack tracks worse (12 x 12 gives 4.07 %), a single long mirror device
worse still (4.9 %).
Replica offset split and fixed sources
--------------------------------------

The replica alone (review bench unit_repvos, inputs at vcm, VC at 1.45 V, rep
loop closed) shows sigma(Vos) 1.52 mV over the 30 fixed-seed samples. A
version of that bench that prints each group's share of the differential
output current, referred to the input in proportion to the total, measured the
split by sample.

================  ===================  ==========================
Group             Before, sigma (mV)   After, sigma (mV)
================  ===================  ==========================
Output sources    0.81                 0.39 (trim), 0.14 (fixed)
Mirrors with Rs   0.71                 0.52
Pair arrays       0.62                 0.68
Total             1.52                 0.90
================  ===================  ==========================

The pair arrays did not change; their share moves with the draw of each
netlist.

- Each replica output source is split into a fixed part of 57 um2 and a trim
  part on cmc. The fixed gate comes from a tail copy (W = 1 um, L = 4 um, at
  the unit tail's density) into an NMOS mirror and a PMOS diode of the fixed
  geometry, one chain in each replica unit, so the unit keeps the ports of the
  signal unit. The fixed part carries 0.81 uA, 46 % of the sink current at
  tt, 45 % at sf and about 47 % at fs.
- The trim keeps the gate area of the former 0.84/6.8 source (W = 0.6 um,
  L = 9.6 um), so the cmc pole does not move. It cannot carry less than 0.6
  times the CM loop's own fixed current (XMF in apf_cmfb), which is why it
  still carries about half of the source current. A trim near 30 % left 7 of 30
  samples latched with rep up to 0.6 V above vcm, because the loop's fixed
  current alone drove the trim past the need.
- The mirrors are 6 x 6 arrays of the unit's 2.5/0.5 device (36 times its
  area). A single 20/4 device of the same W/L and 4 times the area gave the
  same offset gain but set the diode 80 mV lower than the unit's and spread
  the replica gain against the unit by 4.9 % over the three corners against
  3.85 % before.
- The pair stays an 8 x 8 array. A 12 x 12 array would take its share to about
  0.45 mV but spreads the replica gain against the unit by 4.07 %, since a
  longer stack behaves like a longer device.

Replica gain against the unit at fixed VC (a block bench, both
units on the same inputs with their outputs held at 0.6 V):

=======  ======  ======  ==============================
Corner   Before  After   Diode drop, unit / replica (V)
=======  ======  ======  ==============================
tt       0.9726  0.9739  0.695 / 0.698
ss_cold  0.9650  0.9664  0.746 / 0.749
ff_hot   1.0035  1.0049  0.643 / 0.645
=======  ======  ======  ==============================

The spread over the three corners is 3.85 % before and after.

The lower trim gain lowered the rep loop's crossover from near 1 MHz to about
390 kHz, and its margin at tt fell to 47.8 deg (code 0) and 51.1 deg (code 7),
because the PI zero of 145 kHz then gives less phase. A larger Rc on the rep
loop's apf_cmfb instance raises the proportional gain and lowers the zero, but
the slower integrator lengthens settling:

=====  =================  ===============  ======================
lrc    rep loop crossing  rep margin (deg)  settle_us, tran at tt
=====  =================  ===============  ======================
219    390 kHz            47.8 / 51.1       19.1
330    536 kHz            57.8 / 61.6       19.7
438    690 kHz            60.4 / 63.8       20.7
=====  =================  ===============  ======================

Margins are at codes 0 and 7, tt. lrc = 330 meets both rows at tt. The ff_hot
margin, the tightest before, has not been run with it.

The rep loop runs out of range at fs (1.8 V, 27 C) before and after the split:
rep sits 0.4 V below vcm. The sense tail of the rep loop sits at 0.80 V
there and the integrator node cannot rise above it, which limits the loop's
trim device to 0.26 uA while the replica needs about 0.4 uA. The fixed part tracks the sinks
at fs, so the missing range is that of the loop itself, and a lower fixed
current in the loop (XMF) would give the trim both more range and a smaller
share of the offset.

Layout of the core
==================

The core is drawn by ``layout/apf_core.py``. Every device comes from the
kit's own Magic generator, one Magic run a device (``layout/device.tcl``),
and the script places and wires the cells with straight metal. The checks
below are those of ``signoff run signoff/apf_core.toml`` (KLayout deck,
Magic's full rules, netgen LVS) unless another command is named.

Kit cells that touched
----------------------

The first unit had its kit cells abutted, ring against ring. KLayout and
Magic found psdm.1, nsdm.1 and diff/tap.3 at every shared edge, because the
implant and tap of two generator rings meet with less than their spacing.

Fix: 0.4 um between kit cells. The devices of one well at one potential get a
drawn nwell over the gap.

Side ring metal on the switches
-------------------------------

The generator's ring metal on the top, bottom and left sides of a switch put
two mcon at each corner closer than 0.19 um (ct.2, mcon.2).

Fix: the switches are drawn with ring metal on one side only (viagl), and the
mirrored copy serves the other side of the unit.

Via pads on narrower wires
--------------------------

A 0.32 um via pad on a 0.30 um first-metal wire left a 0.01 um step that sat
0.035 um from the next strip (m1.2).

Fix: first-metal wires that carry vias are drawn 0.32 um wide.

Gate pads under the minimum area
--------------------------------

The generator's gate pad of a 0.42/0.15 device is 0.067 um2 against the
0.083 um2 of met1.6, so an unused pad fails on its own. A pad enlarged about
its centre then came within 0.115 um of the drain strip.

Fix: each unused pad is extended away from the strips only.

Rs of neighbouring units
------------------------

The outer Rs of two adjacent units sat 0.27 um apart in psdm (0.38 um).

Fix: the unit is 13.32 um wide and the outer mirrors moved in by 0.06 um.

Inverter sources on the substrate
---------------------------------

The NMOS sources of the triode gate inverters were tied to their own ring, so
they reached vss only through the substrate, which LVS refuses.

Fix: a first-metal rail under the triode row, with its own line to the vss
bus.

A trunk beside the triode row
-----------------------------

The bn trunk was first placed over the middle of the bn capacitor array, 15 um
beyond the end of the narrower triode row, so R3's n-side devices lost bn
(LVS: bn lacks four nfet_01v8_lvt source/drain, and a via3 pad left alone
broke m3.6).

Fix: the bn trunk runs inside both the array's bus and the triode row.

C as unit arrays
----------------

The kit's MIM generator stops at 30 um a side, so each 75.5 um C is a 3 x 3
array of 25.17 um units (within 0.03 % of the area), and the schematic lists
the nine units. Their extra perimeter moves f0 a little (ac bench at tt,
schematic, ``signoff sim signoff/apf.toml ac --corner tt``):

===========  ===========  ==========
Figure       one 75.5 um  nine units
===========  ===========  ==========
f0_code0     0.489 MHz    0.485 MHz
f0_code7     2.105 MHz    2.089 MHz
flat_db      0.234 dB     0.235 dB
===========  ===========  ==========

Extracted load on b and out
---------------------------

The cap bench of ``signoff/apf_core.toml`` drives each of bp, bn, outp and
outn with a 1 MHz source while the core sits at its operating point, and
reads the capacitance from the imaginary part of the current:

========  =========  =========  ================
Node      schematic  extracted  extracted,
          tt         tt         ss_cold / ff_hot
========  =========  =========  ================
bp        11.80 pF   12.59 pF   13.98 / 11.28 pF
bn        11.80 pF   12.62 pF   14.01 / 11.31 pF
outp      200 fF     455 fF     458 / 452 fF
========  =========  =========  ================

Of the 0.8 pF added on b, 0.53 pF is what Magic extracts between the fourth
metal over each MIM top plate and the third-metal bottom plate (59 fF a unit,
found on a 3 x 3 array alone). The capm plate lies between them, so this part
is likely counted twice, but the kit's extraction is what the sign-off
simulates. bn carries 30 fF more than bp, most of it to vdd; the straps from the two
arrays to their trunks are of one length. The out node carries 2.3 times its schematic load: 27
units each bring a 20 um second-metal line from the mirror row to the source
row and a drop to the channel, and outp runs through four channels and on a
trunk over three slice rows. The 165 fF that the out pole allows with
the next stage is not met by the core alone, and flatness at ff_hot has not
been simulated on the extracted core yet.

outp beside outn
----------------

In the first drawn core, outp and outn were neighbouring buses in every
channel and neighbouring trunks, with 97 fF between them, which the
differential mode sees twice. The two inputs of each slice were neighbours
too. Extracted outp was 303 fF of wiring, 536 fF with the devices (cap bench,
tt).

Fix: each pair sits at the two ends of its channel and apart in the trunk
order, and the core's trunks are 4 um apart. outp to outn fell to 22 fF and
the cap bench reads 455 fF at tt.

A trial ac run on the extracted core
------------------------------------

One ac run at tt used the extracted core in place of its schematic, with a
copy of ``signoff/apf.toml`` that lists apf_core with its layout key (run
outside the project's configurations, so not a sign-off). The bench still
adds its own wire-load estimates on b and out.

============  =========  =========
Figure        schematic  extracted
============  =========  =========
f0_code0      0.485 MHz  0.446 MHz
f0_code7      2.089 MHz  1.907 MHz
f0_near       0.958 MHz  1.090 MHz (code 3)
flat_db       0.235 dB   0.542 dB
noise_nv      75.5       69.9
============  =========  =========

f0 falls by the 6.7 % that b gained, and f0_code7 misses its 2 MHz. The
flatness is lost at 10 MHz (gain_10mhz_db -0.54 dB), where the out node's
extra 0.26 pF sets a lower out pole. Both need the design, not the drawing:
about 6.5 % less MIM on b, and less load on out.

Third round: the new loops in the cells
=======================================

apf_core now holds OTA1, OTA2, R3, R4, C and the replica, and apf_top places
the servo and the three CM loops beside it (apf_cmfb_b on the R3 mid-point
m3, apf_cmfb_out on m4, apf_cmfb_rep on repp and repn). The figures below are
schematic runs of ``signoff sim`` on these cells unless an entry names a
power-up deck. That deck is a copy of the tran bench's power-up at code 2
without the tone, with the loops' internal nodes saved. It was run on trial
copies of the cells outside the tree and is not kept, and its settling times
use the bands of the tran bench.

Mismatch with the new loops
---------------------------

The 30-sample ac run at tt on the cells as first brought in (commit ae2b8b4
before its power-up holds, ``signoff sim signoff/apf.toml ac --corner tt``)
gave flat_db from 0.14 to 1.43 dB, 5 of 30 above 0.8 dB (samples 11, 15, 22,
27 and 28), against 16 of 30 and 27.95 dB with the first servo. The mismatch
review deck on the same 30 seeds gave:

=============================  ============
Figure                         Sigma
=============================  ============
Comparison error               0.66 %
b, out and rep CM offsets      0.41, 0.55, 0.67 mV
Gain error at 100 kHz          5.95 %
Gain error at 10 MHz           2.01 %
=============================  ============

The gain errors at 100 kHz and at 10 MHz move together (correlation 0.93),
while the comparison error and the CM offsets correlate with the 100 kHz
error by 0.25 or less. The samples therefore carry a common error of e, which
is the replica's offset over dv (0.9 mV sigma, 2.3 % of e) and its gm against
the unit, not the servo or the CM loops. Sample 15, the worst, has a
comparison error of 0.23 %, CM offsets below 1.7 mV and gain errors of
-15.2 % at 100 kHz and -7.3 % at 10 MHz. The next lever for this row is the
replica's offset, which sits in its pair arrays and mirrors.

On the final cells (Rb at 54.6 um, see the noise entry below) the same run
gives 0.16 to 1.10 dB, 7 of 30 above 0.8 dB (samples 14, 15, 17, 19, 21, 27
and 28). The low band now sits 0.3 dB high at tt, so more samples end near
the limit while the worst one comes down. The review deck gives a comparison
error of 0.54 % sigma, CM offsets of 0.42, 0.46 and 0.60 mV sigma and a gain
error at 100 kHz of 6.7 % sigma.

Noise under mismatch
--------------------

The same 30 samples print ac.noise_nv from 78 to 360 nV/rtHz at tt, against
75 nV/rtHz nominal (the row judges the corners only). In sample 22, the worst,
a per-device .noise run with the grouping of the review noise table puts 88 %
of the output noise power in the CM loops, led by the out loop's fixed part
(XFD, XFK and XFT of apf_cmfb_out), and 5 % in the bias. That sample has the
largest differential offset at out (36.7 mV). The CM noise on cmc moves
the CM of out at 1 MHz, where the loop has no gain, and R4 moves 0.5 % for
each mV of its CM, so the DC offset across R4 turns that CM noise into
differential noise. Filtering the fixed part's gate or degenerating it would
lower the CM noise. Neither was tried.

Power-up with the new servo
---------------------------

Brought in as they were, the new servo and CM loops took 32 to 35 us to settle
at tt (tran bench, tone 9.8 dB low at 35 us). The power-up deck showed the
sequence below.

- The servo's 4000 um2 input gates and the CM loops' 1500 um2 sense gates sit
  over wells at vdd. During the 1 us ramp they carry rep to 1.79 V, the taps
  to 1.26 V and m4 to 1.65 V.
- With rep far above the taps, each pair steers its tail to its tap side, so
  o1 and o2 take one tail each and the servo has no output. VC sits near
  0.5 V, the triodes stay off and m3 and m4 float.
- The V-to-I mirror gate g starts at vdd because its capacitor returns to vdd,
  so the string, and with it dv and the taps, only comes up after about
  5 us.
- The rep loop crossed at 40 kHz with 40 deg of margin (stab bench at tt),
  because the servo gates put about 40 pF on each rep node. VC, which follows
  the rep CM at about 1.5 mV/mV, rang with a period of 30 us.

The fix holds the loops' inputs during the ramp and starts VC near its
operating point, so that every loop releases into a state that it can settle
from in the linear range. Two poly RC timers in apf_servo_start give two
phases:

- Until holda falls (about 2 us), repp, repn, both string taps, m3 and m4
  are tied to vcm by nfet_01v8 switches (2/1). This absorbs the gate coupling
  and precharges b and out through the conducting triodes.
- Until holdb falls (about 5.5 us), VC is driven from vref and o1 is tied to
  o2. vref is a unit tail's current into a diode of the triode unit's
  geometry on vcm, so it follows the triode threshold. Meanwhile the string,
  the replica and the rep loop settle with VC near its final value.
- Cg of the V-to-I returns to vss, so g starts at 0 V and the string comes up
  within the ramp.
- The rep loop's Rc goes from 220 kOhm to 2 MOhm and its Cx from 16 to 1.8 pF
  (crossover near 200 kHz, 61 to 62 deg).

After release every switch has its gate at the rail with Vgs = 0 or below
(regular threshold, L = 1 um), and the vref branch is off. vcm sources the
precharge currents and the 3.5 uA of the vref diode during the two phases
only. An operating point at ff_hot (code 2) gives channel currents below
1e-19 A in every hold switch on rep, the taps, m3, m4, o1 and VC, and 6 nA
through the off vref branch into vcm, so the holds leave e as it is.

Attempts, power-up deck at code 2 unless a run is named (settling of VC, b
CM, out CM and rep CM, worst of the four):

====  ===========================================================  ==========================
#     Change                                                       Settling (us)
====  ===========================================================  ==========================
0     Cells as brought in (tran bench, all codes)                  32 to 35 at tt
1     Inputs, m3, m4 to vcm and VC to 1.4 V, one timer             over 35 at tt, VC fell to
                                                                   0.8 V at release (o1 at
                                                                   1.19 V)
2     o1 tied to o2 during the hold                                over 35 at tt, 30 us ringing
                                                                   of VC and the rep CM
3     Rep loop Rc and Cx (stab bench, below)                       19.6 at tt
4     Two phases                                                   17.7 at tt, string up at 5 us
5     Cg of the V-to-I to vss, phase A 1.3 us                      17.1 at tt
6     As 5 without the m3 and m4 holds                             22.6 at tt (b)
7     Phase A 2 us                                                 16.9 at tt
8     vref from a diode, 0.7 uA into 0.42/5                        18.6 at tt, VC rose with the
                                                                   diode current
9     vref, 3.5 uA into 0.84/4 (commit ae2b8b4, tran bench)        18.4 / 32.1 / 19.6
10    x of each loop tied to its mirror node during phase A        no change, not kept
11    out loop tail four times larger during phase B               out railed, not kept
12    out Cx 70 to 40 um                                           22.3 at ss_cold (out), out
                                                                   loop 47 deg at ff_hot
13    rep Cx 40 to 30 um, out Cx 55 um, vref diode 0.84/3 (cells,  18.4 / 28.1 / 18.8
      tran bench)
====  ===========================================================  ==========================

The tran figures are tt / ss_cold / ff_hot, worst of the three records (code
near, codes 0 and 7). Code 0 is the slowest at every corner.

The rep loop behind 40 pF
-------------------------

The rep loop's sense pair and PI controller were sized on a block bench whose
rep node did not carry the servo's gates. In the whole circuit the loop
crossed at 40 kHz, just below its PI zero, and had 39.6 deg at tt (stab
bench). Raising Rc raises the proportional gain above the zero, and a smaller
Cx keeps the zero high enough for the tail after power-up to be short (stab
bench at tt, code 0):

=========  ========  ==================  ============
Rc (kOhm)  Cx (pF)   Crossover (kHz)     Margin (deg)
=========  ========  ==================  ============
220        16        40                  39.6
660        5.4       84                  54.7
880        4.1       104                 58.1
660        16        77                  71.9
1000       9.8       110                 72.2
2000       3.2       208                 67.0
2000       1.8       207                 62.2
=========  ========  ==================  ============

At ss_cold the rep loop's integral state has to travel about 110 mV (x sits
that far above its mirror node there), and with 3.2 pF it crept for 25 us,
VC following it by 11 mV. With 1.8 pF the ss_cold VC settles in 17 us on the
power-up deck.

The b loop's Cx was tried at 55 um instead of 70 um for the same reason, but
its margin at code 0 fell to 54.4 deg at ff_hot, so it stays at 70 um.

Power-up at ss_cold: what is left
---------------------------------

The b and out loops need their integrator x far from the trim centre at the
corners. x minus the mirror node y, settled at code 2 (power-up deck):

=======  =======  =======  =======
Loop     tt       ss_cold  ff_hot
=======  =======  =======  =======
b        +5 mV    +53 mV   +27 mV
out      +6 mV    +49 mV   -36 mV
rep      +55 mV   +116 mV  +39 mV
=======  =======  =======  =======

At ss_cold the out integrator slews at about 2.4 mV/us (its 0.1 uA sense tail
into twice Cx), so out falls to 0.21 V after phase A and takes about 20 us to
come back. The b loop's PI zero (about 30 kHz) leaves a tail of similar
length. Settling is 24.8 to 28.1 us at ss_cold (tran bench), against 12.6 to
18.4 us at tt and 15.9 to 18.8 us at ff_hot. Neither a clamp of x to y nor
a larger tail during start-up helps, because the trim centre itself moves
with the tail current. For the out loop the cmc diode works at a Vds of one
Vsg while OTA3's sources see vdd minus the 0.6 V of out, so the supply was a
suspect. A cascode under the cmc copy (pfet_01v8_lvt 1/1, gate at vss), which
puts the copy's drain at 0.75 to 0.87 V, left x - y at +4 / +43 / -39 mV (tt /
ss_cold / ff_hot, power-up deck, code 0) and was not kept. The spread
therefore comes from the fixed part's tracking of the OTA sources' need over
process and temperature, and a fixed part that follows that need, so that x
sits near y at every corner, is the lever left.

Trim centres that followed the corner
------------------------------------

The lever named above was tried on trial copies of apf_cmfb (operating points
of the whole circuit at code 2, schematic, with each loop's x - y, fixed and
trim currents printed; then the tran bench at every corner). The operating
point on the cells as they are shows why x leaves y: the trim that the cmc
diode needs is nearly the same current at every corner (out loop: 0.55,
0.53 and 0.57 uA at tt, ss_cold and ff_hot), while the trim's centre current
is a multiple of its sense tail, which moves with the corner (0.052, 0.039
and 0.064 uA a side). The sense tails and the fixed part's tail copy are
narrow or long single devices (0.42/12, 0.55/4, 0.5/4 against the unit tail's
4.9/4), and the fixed sink's drain sits at cmc (0.46 V at ss_cold, 0.81 V at
ff_hot) while its diode sits at 0.57 V, so the fixed share of the cmc
current moved from 0.587 to 0.650.

The trial made every tail a series stack of the unit tail device (a quarter
of the unit tail for the fixed part, an eighth for the b and rep sense tails,
a thirty-second for the out loop) and the fixed sink a copy of the unit's own
sink (two mirror devices over two Rs), scaled per loop by W and 1/Rs (0.97,
1.13 and 1.10). x - y, b / out / rep loop, in mV:

=======  ==================  ==================
Corner   Cells               Trial
=======  ==================  ==================
tt       +5 / +6 / +55       +2 / +2 / +7
ss_cold  +54 / +49 / +111    +0.5 / -4 / +16
ff_hot   -38 / -36 / -12     +2 / +5 / -20
sf       +41 / +49 / +102    -2 / +0.3 / +13
fs       -22 / -32 / +23     +3 / +0.5 / +3
=======  ==================  ==================

The systematic CM offsets of b and out fell from up to 0.23 mV to 0.03 mV or
less, and the ac bench at tt (extracted core, trial loops on the schematic)
gave flat_db 0.473 dB and noise 74.1 nV/rtHz
(0.485 and 74.0 before). Settling did not follow: 23.3 to 28.8 us at tt,
21.3 to 28.0 at ss_cold and 24.4 to 27.5 at ff_hot (tran bench, same netlists, against
12.6 to 17.9, 24.4 to 28.6 and 15.9 to 19.8 on the cells), and the supply
current at code 7 rose to 286.0 uA at tt. In every record the out CM falls
to about 0.18 V after the first hold ends, at 4 to 6 us, and overshoots to
0.8 to 0.9 V near 14 us, which is what it did at ss_cold before: the slow
part of the power-up is the out loop's large-signal recovery after the
hold, not the distance from x to its centre, and the trial made it worse at
tt and ff_hot. The trial is not in the cells. The centring it gives stays
useful for the trim range under mismatch and at the skewed corners; the
out loop's recovery after the hold is what a next attempt has to change.

The out loop's power-up at ss_cold, taken apart
-----------------------------------------------

A copy of the tran bench's code-0 record at ss_cold (no tone) on the cells and
extracted core of the CI run of commit 16123b3, with the out loop's nodes and
currents saved, shows the sequence behind the 28.6 us:

- While hold is high (to about 2.5 us at ss_cold) the m4 switch carries 1.8
  to 1.95 uA: the part of OTA2's sink current that its sources do not yet
  supply. The loop sees no error then, so x stays where the supply ramp left
  it, 5 mV above y, while the settled loop needs +49 mV.
- When hold falls the out CM drops to 0.25 V within 1.5 us and stays there
  until about 6 us. The sense pair is then fully steered, and x rises at
  about 5 mV/us, the half tail of 0.05 uA into 2 Cx.
- x reaches +68 mV at 14 us, past its +49 mV, the out CM overshoots to
  0.66 V at 18 us and settles at 24 us (0.6 V within 1 mV), the last of the
  four settled quantities.

So the time goes into a slewed integrator that starts from the wrong place.
Two levers follow from it and neither has been tried: letting the out loop
see its error during the hold (the m4 clamp only during the supply ramp, or
the clamp's current copied into x), and a slew boost on x that draws no
current at the operating point, so that it adds no CM offset.

Noise at ff_hot follows the servo's target
------------------------------------------

The new servo's string has a fixed dv (a poly ratio times vcm), where the
first string's dv followed the poly sheet and fell at res low. The replica is
about 3 % stronger against the unit at ff_hot than at tt, so with a fixed
target the low band at ff_hot fell from +0.27 dB (first servo) to -0.38 dB,
and ac.noise_nv, referred through a gain of 0.969 at 1 MHz, rose from 88.8 to
91.8 nV/rtHz at ff_hot (ac bench). The review noise table at ff_hot puts all
of it in the main path (pairs 28 %, NMOS diodes 19 %, mirror outputs 23 %,
sources 11 %, R3 13 %, R4 6 %, CM loops and servo 0). Rb went from 53.2 to
54.6 um, which gives +0.30 dB at 100 kHz at tt and -0.08 dB at ff_hot, and
90.9 nV/rtHz at ff_hot. A target high enough for 90 nV/rtHz at ff_hot would
put the low band near +0.6 dB at tt, so the noise row is missed at ff_hot
with these cells. The lever is the replica's tracking of the unit over the
corners.

Out buses inside the units
--------------------------

In that drawing each OTA2 unit carried out on a 20 um second-metal line from
the mirror row past the sources and switches to the channel, the row bus ran
between two neighbouring buses, and each trunk ran over three slice rows and
OTA1, on top of the units' own port lines. outp carried 249 fF of wiring.

Fix:

- The mirror drain and the source drain of a unit are joined by one 11.6 um
  second-metal line, which drops onto a third-metal bus of minimum width
  that runs through the row inside the units: outp between the mirrors and
  the pair, outn between the pair and the sources. The channel above the row
  no longer carries out, and each bus stops at its last via.
- outp leaves every row on the left and outn on the right, on fourth-metal
  trunks of minimum width outside the rows, with no metal beside them.
- The triode row sits among the slices of OTA2, and two empty tracks keep
  outp, m4 and outn apart in its channel.
- The crossed slice sits next to OTA1 and the top slice is placed upside
  down over the triode row, so that its out buses lie near those of the slice
  below. The out trunks span about 190 um instead of 460 um, and the input
  trunks reach only OTA1 and the crossed slice.
- The out lines, and the second-metal lines that cross the out buses (the
  unit's input, tail and mirror-gate lines, every line of the triode row),
  are of the minimum width of 0.14 um.

Cap bench of ``signoff/apf_core.toml`` (core alone, extracted, at its
operating point) and the net's wiring in the extracted netlist:

====================  =============  ============  ============  =============
Figure, fF            first drawing  inner buses   flipped       narrow lines
====================  =============  ============  ============  =============
outp, tt              455            359.1         352.5         345.7
outn, tt                             364.8         357.3         349.7
outp, ss_cold         458            361.9         355.3         348.5
outp, ff_hot          452            355.6         349.0         342.2
outp wiring           249            142.6         136.0         130.8
outn wiring           272            150.5         143.4         137.2
outp to outn          22             12.7          12.7          11.3
====================  =============  ============  ============  =============

The schematic gives 200 fF for the devices on outp. The rest comes from
three rows of units: each slice row adds about 31 fF (its bus and nine
lines), the triode row and the two trunks the remainder. 300 fF is not
reached. Moving the out trunks 2 um further from the rows changed nothing
(135.9 and 144.0 fF of wiring).

Out buses that avoided each other's lines
-----------------------------------------

With outp between the mirrors and the pair and outn between the pair and the
sources, each bus crosses the other side's line in all 27 units. We moved
outp under the mirrors and outn over the vdd band, so that neither crosses
and the buses lie 14.7 um apart. outp to outn fell from 12.7 to 6.7 fF, but
outn gained 13 fF to vdd over the band and outp 10 fF to vss beside the Rs
lines: the cap bench read 364.6 and 377.9 fF at tt against 359.3 and 364.7
fF, and outn stood 3.6 % above outp.

Fix: the buses went back between the device rows.

Out buses off the grid
----------------------

The first drawing of the inner buses failed m3.1 in KLayout and met3.1 in
Magic at the left end of a slice row's outp bus. The bus height was the
midpoint between two device rings, which lies off the 5 nm grid, and the bus
in the row cell and its extension to the trunk in the core were rounded to
heights 5 nm apart.

Fix: the bus heights are snapped to the grid in the unit cell.

outn open beyond the slice rows
-------------------------------

LVS then found outn without 27 nfet_01v8_lvt and 27 pfet_01v8_lvt
source/drain terminals. The extension to the right-hand trunk started at the
width of the triode row, which is 6 um wider than a slice row, so it never
met the slice rows' buses.

Fix: every extension starts inside the narrower row.

MIM plates cut from vss
-----------------------

With OTA1 at the foot of the core, LVS found vss without the two MIM bottom
plates. The vss trunk began at OTA1's channel, above the third-metal strap
that joins the plates under OTA1's Rs.

Fix: the vss trunk reaches down to the strap.

C sized on the extracted core
-----------------------------

With the inner buses, b carried 12.56 pF at tt (cap bench, extracted) with
25.17 um units: 11.58 pF of MIM, 0.53 pF of fourth metal over the top plates
and the rest gates and wiring. f0 goes as 1 over the whole capacitance on b,
so the unit was cut to 24.32 um and then to 24.24 um, which leaves 10.74 pF of
MIM a side. The schematic and the stab bench's copy of C list nine units of
24.24 um a side.

==================  ========  ========  ========
Figure              25.17 um  24.32 um  24.24 um
==================  ========  ========  ========
b at tt, pF         12.56     11.77     11.69
b at ff_hot, pF     11.25     10.54     10.48
f0_code0, MHz       0.449     0.478     0.481
f0_code7, MHz       1.920     2.037     2.048
==================  ========  ========  ========

The f0 rows are extracted ac runs at tt (see the table below). The b_cap and
b_cap_n rows of ``signoff/apf_core.toml`` follow the drawn C (10.25 to
13.5 pF).

The schematic lacks the 0.8 pF that extraction adds on b. On the schematic
the same cells give f0_code0 0.521 MHz and f0_code7 2.235 MHz at tt
(``signoff sim signoff/apf.toml ac --corner tt``), so f0_code0 misses its
0.5 MHz there while the extracted core meets it.

Replica with split sources
--------------------------

The replica is drawn from the netlist with split output sources: mirror
arrays of six strings of six devices, fixed sources of two 1.9/15 devices in
series a side on vfix, trim sources of 0.6/9.6, and one fixed-source bias in
each unit.

- The mirror arrays are six rows of eight strings, three rows a unit in the
  order 0, 1, 1, 0, 0, 1. Each row holds two strings of each of its unit's
  four arrays in mirrored order, so that the four arrays of a unit share one
  centroid. The two units' centroids lie a third of a row apart, because
  three rows a unit cannot be placed symmetrically.
- Each unit has one row of PMOS in a well at vdd: the tail and source
  switches, the tail, the trim sources on cmr, the fixed sources in series
  pairs, and its bias (the 1/0.15 switch with the 1/4 tail copy, the 4.9/0.15
  switch with the two 1.9/15 diodes). The four 1/16 NMOS mirrors of both units
  share one row under them.
- The replica now starts just above C instead of level with the first slice
  of OTA2, and its rows are 0.4 um apart, so the core stays at 154 279 um2.

DRC and LVS passed at the first run.

ac runs on the extracted core
-----------------------------

Each run below is ``signoff sim build/tmp/apf.toml ac --corner tt --samples 0
-j 1``, with a copy of ``signoff/apf.toml`` kept under build/ that lists
apf_core with its layout key and drops the blocks that the core contains, so
none of them is a sign-off. The bench still adds its own wire-load estimates
on b and out.

=======================  ========  ========  =========  ==========  ========
Drawing                  f0_code0  f0_code7  code_near  flat_db     noise_nv
=======================  ========  ========  =========  ==========  ========
first drawing            0.446     1.907     3          0.542       69.9
inner buses              0.449     1.920     3          0.333       69.7
C of 24.32 um units      0.478     2.037     2          0.539       75.4
split-source replica     0.478     2.036     2          0.532       75.3
C of 24.24 um units      0.481     2.048     2          0.531       75.4
top slice flipped        0.481     2.050     2          0.514       75.4
narrow out lines         0.481     2.051     2          0.501       75.4
narrow crossing lines    0.482     2.053     2          0.498       75.4
=======================  ========  ========  =========  ==========  ========

f0 is in MHz, flat_db in dB and noise_nv in nV/rtHz. In every run the
largest error is the loss at 10 MHz, so gain_10mhz_db is minus flat_db. The
drawings from the split-source replica on have the replica of the netlist
above.

The flatness figure of the first two rows is that of code 3, which the
excess C on b had made the code nearest 1 MHz. Once C was right, code 2 took
its place, and the larger R_M of code 2 puts the out pole lower: the loss at
10 MHz is 0.50 dB at tt, against 0.22 dB on the schematic. Each fF taken off
out is worth about 0.0025 dB there, so the 0.5 dB limit is met at tt by
2.5 mdB only.

The same run at ff_hot (``--corner ff_hot``), on the first and the last
drawing:

=============  =============  ===========
Figure         first drawing  final
=============  =============  ===========
f0_code0                      0.487 MHz
f0_code7       1.937 MHz      2.084 MHz
code_near      3              2
flat_db        0.841 dB       0.712 dB
gain_10mhz_db  -0.841 dB      -0.712 dB
gain_lf_db                    0.571 dB
noise_nv                      87.8
=============  =============  ===========

At ff_hot the gain at 100 kHz is also 0.57 dB high, so the loss at 10 MHz is
not the only error there.

We did not reorder the unit so that the sources sit next to the mirrors. It
would shorten each out line from 11.6 to about 4.6 um, but the two out buses
could then lie only 3 to 4 um apart or at the costlier places under the
mirrors and over the vdd band, and a hand count of the extracted
capacitances gave about 10 fF a side, with outp and outn about 3 % apart.

Lag MIMs in the b-path units
----------------------------

Every unit of OTA1 and of OTA2's two b slices (27 units) carries a MIM of
2 um by l from d1 to vss and another from d2 to vss (XCD1 and XCD2 of
apf_ota_unit_lag). The direct slice keeps the plain unit, since a lag common
to all three slices of OTA2 cancels.

- The MIMs are placed over the top of the unit's Rs, just under the mirrors.
  Each top plate lies under its own d line and climbs on fourth metal to a
  via stack on it, so d1 and d2 see the same wiring, mirrored about the
  unit's centre.
- The bottom plates run down on third metal to the vss rail at the foot of
  the unit. In OTA1 they cross the strap that joins C's plates to the vss
  trunk, which is also vss.
- The lagged rows use a second slice cell, apf_ota_slice_lag, of the same
  size as apf_ota_slice, and ``signoff/apf_core.toml`` lists both.
- The fourth metal of the plates would short the trunks that cross the
  rows, so the trunks now run in the lanes between the MIMs: two at 4 um
  pitch over the middle of each unit and one over the left dummy column. bp
  sits over the middle of the first unit and bn one C array width and 1 um
  further right, so the two fifth-metal straps to C keep one length. The
  layout script stops if a trunk comes within 0.3 um of a plate.

With the lag MIMs and the moved trunks, the cap bench on the extracted core
reads 11.69 pF on bp and 347.1 fF on outp at tt, against 11.68 pF and
345.7 fF before.

Via stacks under the minimum third-metal area
---------------------------------------------

The first drawing of the lag MIMs failed DRC (m3.6 in KLayout, met3.6 in
Magic) on the 54 via stacks from the top plates to the d lines: the third
metal of a via2 and via3 pair covers only 0.14 um2.

Fix: a 0.7 by 0.38 um third-metal pad on each stack.

Lag length on the extracted core
--------------------------------

The length l of the lag MIMs was chosen on the whole circuit's ac bench with
the extracted core (``signoff sim build/tmp/apf.toml ac --corner X --samples
0 -j 1``, a copy of ``signoff/apf.toml`` that lists apf_core with its layout
key, as in "ac runs on the extracted core"). Each l was a drawing of its own,
with XCD1 and XCD2 of the same size. C is still of 24.24 um units. The bench's
load is an apf_ota1 from the cells, which carried 2 x 3 um lag MIMs in every
run. All figures are extracted:

=====  =======  ========  ========  =========  =======  ==========  =============  ========
l, um  Corner   f0_code0  f0_code7  code_near  flat_db  gain_lf_db  gain_10mhz_db  noise_nv
=====  =======  ========  ========  =========  =======  ==========  =============  ========
2      tt       0.481     2.000     2          0.389    +0.301      -0.174         74.1
2      ss_cold  0.472     1.966     2          0.318    -0.000      -0.122         60.3
2      ff_hot   0.483     2.042     2          0.512    -0.086      -0.512         89.8
3      tt       0.480     1.973     2          0.476    +0.303      -0.086         73.6
3      ss_cold  0.470     1.934     2          0.428    +0.001      -0.024         59.8
3      ff_hot   0.482     2.019     2          0.437    -0.087      -0.437         89.4
4      tt       0.478     1.946     2          0.564    +0.304      -0.006         73.2
4      ss_cold  0.468     1.902     2          0.537    +0.003      +0.063         59.3
4      ff_hot   0.480     1.997     2          0.366    -0.088      -0.366         89.0
=====  =======  ========  ========  =========  =======  ==========  =============  ========

f0 is in MHz, the gains and flat_db in dB and noise_nv in nV/rtHz. The runs
are build/ac_lL_CORNER for each l and corner.

- At ff_hot the worst point is still the loss at 10 MHz. It was 0.71 dB
  in the last run without the lag and falls to 0.37 dB at l = 4.
- At tt and ss_cold the lag lifts the middle of the band: the gain at code 2
  peaks between 1.9 and 2.8 MHz, and at tt it sits on a gain at 100 kHz of
  +0.30 dB that the lag does not change.
- l = 3 gives the smallest worst case of the three corners, 0.476 dB at tt,
  with noise_nv 89.4 at ff_hot, under its 90 nV/rtHz. l = 2 leaves 0.512 dB
  at ff_hot and l = 4 reaches 0.564 dB at tt.

We keep l = 3 um. The lag also lowers f0_code7 at tt from 2.053 MHz by 2.6,
3.9 and 5.2 % at l = 2, 3 and 4, more than the schematic runs suggested.

C resized for the lag
---------------------

f0 goes as 1 over the whole capacitance on b, so the C unit was cut from
24.24 um to raise f0 by the 3.9 % that the lag took. The aim was f0_code7 at
tt of 2.04 to 2.06 MHz with f0_code0 at most 0.49 MHz. All figures are
extracted ac runs with l = 3 um, in build/ac_l3_CORNER for 24.24 um and
build/ac_c2378_CORNER and build/ac_c2373_CORNER for the cut units:

=========  =======  ========  ========  =========  =======  ==========  =============  ========
C unit     Corner   f0_code0  f0_code7  code_near  flat_db  gain_lf_db  gain_10mhz_db  noise_nv
=========  =======  ========  ========  =========  =======  ==========  =============  ========
24.24 um   tt       0.480     1.973     2          0.476    +0.303      -0.086         73.6
23.78 um   tt       0.497     2.036     2          0.490    +0.303      -0.068         74.2
23.78 um   ss_cold  0.486     1.995     2          0.445    +0.001      -0.004         60.3
23.78 um   ff_hot   0.498     2.084     2          0.421    -0.087      -0.421         90.1
23.73 um   tt       0.499     2.043     2          0.492    +0.303      -0.066         74.3
23.73 um   ss_cold  0.488     2.002     2          0.447    +0.001      -0.002         60.3
23.73 um   ff_hot   0.500     2.091     2          0.419    -0.087      -0.419         90.2
=========  =======  ========  ========  =========  =======  ==========  =============  ========

With the lag, f0_code7 over f0_code0 is 4.11 at tt (4.26 without it), so
f0_code7 of 2.04 MHz brings f0_code0 to 0.496 MHz, and the two aims cannot
both be met by C. The rows that bind are f0_code0 and f0_code7 at tt and
noise at every corner; noise_nv at ff_hot rises as C falls and passes 90
nV/rtHz near 23.8 um. We take 23.95 um, between the two runs above, which
gives (same bench, build/c2395_CORNER):

=========  =======  ========  ========  =========  =======  ==========  =============  ========
C unit     Corner   f0_code0  f0_code7  code_near  flat_db  gain_lf_db  gain_10mhz_db  noise_nv
=========  =======  ========  ========  =========  =======  ==========  =============  ========
23.95 um   tt       0.492     2.017     2          0.485    +0.303      -0.074         74.0
23.95 um   ss_cold  0.481     1.976     2          0.440    +0.001      -0.011         60.1
23.95 um   ff_hot   0.493     2.065     2          0.426    -0.087      -0.426         89.9
=========  =======  ========  ========  =========  =======  ==========  =============  ========

Every nominal ac row is met on the extracted core, with little room: 17 kHz
on f0_code7, 8 kHz on f0_code0, 15 mdB of flatness at tt and 0.09 nV/rtHz of
noise at ff_hot. The flatness at tt is the +0.30 dB of the low band, which the
servo's string ratio sets (it leans towards ff_hot for the noise there).

The schematic and the stab bench's copy of C list nine units of 23.95 um a
side. The b_cap and b_cap_n band of ``signoff/apf_core.toml`` (9.85 to
13.0 pF) holds this C too.

Clock edges counted twice in the mixed bench
--------------------------------------------

In the first run of the ``ctrl`` bench ready rose 662 to 902 clocks after a
load instead of 1024, while the reset test in Icarus alone counted correctly.
The ADC bridges that feed apf_ctrl had in_low = 0.6 V and in_high = 1.2 V, and
a bridge input between the two reaches Icarus as X. Whenever a time step of
ngspice fell inside that band on a rising clock edge, Icarus saw 0 to X and
then X to 1, which are two rising edges in Verilog, and the timer advanced
twice.

Fix: the bridges switch at one threshold, vdd/2, so an input is never X. The
bench also reads clock edges from the analog clock itself and checks the
period, so it counts what the circuit receives and not what Icarus counted.

Stimulus edges rounded to 10 ns
-------------------------------

The first stimulus file of the ``ctrl`` bench wrote its PWL times with four
digits of mantissa, which at 200 us is a step of 10 ns. Input edges 1 ns long
collapsed onto one time point, ngspice warned of non-increasing PWL times, and
inputs could have moved within a nanosecond of a clock edge.

Fix: the times are written in nanoseconds to the picosecond, and the bench
fails on that warning.

Fourth round: the crossings
===========================

Runs at every crossing of the supply (1.71 and 1.89 V) and temperature
(-40, 27 and 85 C) ranges with tt, ss and ff transistors, passives paired
with the process as at the sign-off corners. ``review/lowband.sp`` gives the
low-band gain of the whole circuit at code 2 (schematic, one operating point
and two one-point ac runs, about a minute a corner) and what sets it: k_err,
the error of g R_u of each path from \|H(0)\| = k (2k - 1), the rep CM
offset and R4's unit against Rrep's half (r4_norm), both small-signal at the
operating point. ``make flatness`` runs the ac bench at the 18 crossings on
the extracted core.

Replica tracking over temperature
---------------------------------

The first drawn circuit missed flatness at ss, 85 C, 1.71 V (0.855 dB at
code 3, ``signoff/apf_crossings.toml``), at ss, 85 C, 1.89 V (0.775 dB), at
ss, 27 C, 1.71 V (0.718 dB) and at tt, 85 C (0.55 and 0.59 dB). The low band
sat +0.83 dB at ss, 85 C, 1.71 V against +0.30 dB at tt, with the servo
holding the replica at its string target at every corner. Over the 18
crossings k_err ran from -1.37 % (ff, -40 C, 1.89 V) to +3.27 % (ss, 85 C,
1.71 V), a spread of 4.65 %. Two causes, each about 4 % over the corners:

- The rep loop senses repp and repn on weak-inversion gates, whose mean
  current reads the CM low by (dv_rep/2)^2/(2 n UT). rep sat 11.7 to 16.9 mV
  above vcm, most at cold, and Rrep's triodes, with less overdrive than R4's,
  read 3.3 to 8.2 % high (r4_norm 0.918 to 0.967).
- The unit's pair, one short device, loses part of its signal into its
  degenerated mirror diode through its own r_o: Z_d g_ds is 3.6 % at
  -40 C and 7.4 % at ff, 85 C, 1.89 V, where the pair keeps 0.357 V. The
  8 x 8 stacks of the replica lose almost none, so the replica against the
  unit (unit_cell bench, outputs held) moved from 0.966 to 1.005.

Attempt 1, a cascode on the unit's pair drains (pfet_01v8_lvt 7/0.5, gate on
an ideal bias, unit_cell bench): there is no bias that keeps both devices in
saturation at ff, 85 C. At 0.4 V the pair kept 0.27 V and its gm fell (the
differential transconductance from 9.26 to 9.07 uS at tt), and the replica
against the unit spread over 6.6 % instead of 3.9 %. Not kept.

Attempt 2, the rep loop's reference gates on the string nodes between the
Rb halves (0.74 of the tap difference), so that the reference carries most
of the sense's square-law error: rep sat 3.7 to 7.3 mV above vcm and the
k_err spread fell to 3.44 %. The unit's pair loss was left.

Attempt 3, kept:

- The reference gates sit on the taps themselves, rep's own target, so rep
  settles within 2.6 mV of vcm and r4_norm is 1.009 to 1.014 everywhere.
- A resistor in each drain of the replica's pair stacks (38 kOhm of
  res_high_po in two halves) takes 68 mV of the stacks' drain headroom, so
  the stacks lose gain as the unit's pair does where the headroom is least.
  On the unit_cell bench the replica against the unit spread over 3.9 % with
  none, 0.8 % with 35 kOhm, and 45 kOhm overshoots at ff, 85 C. The sizes
  were chosen on the low-band bench (35 and 45 kOhm, then 38).
- The string ratio falls from 2.09 to 1.895 (Rb 44.76 um against 54.6) and
  is centred between the slow process at 85 C, whose flatness binds with a
  higher ratio, and the noise at ff_hot, which binds with a lower one
  (89.88 nV/rtHz against 90).

The first centring (35 kOhm, Rb 45.09 um) met flatness at the 18 crossings
(0.25 to 0.49 dB) but put the noise at ff_hot at 90.07 nV/rtHz, over its
limit, since the input-referred noise goes about as 1/k. 38 kOhm raises k
at ff, 85 C by 0.7 % and at ss, 85 C by 0.2 %, and Rb 44.76 um then meets
both rows. k_err over the 18 crossings spreads over 1.8 %. f0 hardly moves with
the centring, because f0 = f_p sqrt(2k - 1) for the pole f_p = 1/(2 pi R_u C),
and R_u falls as k does. The drawn core took the four resistors of a row
under the pair stacks. Its first drawing failed LVS (the e nets open) and
the third-metal spacing and area rules, because the row's buses stopped at
the row's own 18 um while the replica's trunks land further right; the
buses now run across the replica's full width, and DRC and LVS are clean
at the same area.

``make flatness`` on these cells (extracted core, review/flatness.toml;
names give process, temperature and supply):

=============  =========  =========  =======  ========  ==========
Crossing       code_near  f0 (MHz)   flat_db  noise_nv  gain_lf_db
=============  =========  =========  =======  ========  ==========
ff_cold_1v71   1          0.914      0.448    72.0      -0.156
ff_cold_1v89   1          0.926      0.434    71.8      -0.179
ff_room_1v71   2          1.068      0.399    80.2      -0.399
ff_room_1v89   2          1.077      0.425    80.0      -0.425
ff_hot_1v71    2          0.965      0.406    89.6      +0.044
ff_hot_1v89    2          0.972      0.423    89.9      -0.077
ss_cold_1v71   2          0.937      0.395    60.4      -0.112
ss_cold_1v89   2          0.955      0.378    60.1      -0.181
ss_room_1v71   3          1.042      0.408    67.9      -0.273
ss_room_1v89   3          1.055      0.398    67.7      -0.327
ss_hot_1v71    3          0.976      0.468    75.4      -0.050
ss_hot_1v89    3          0.985      0.403    75.7      -0.244
tt_cold_1v71   2          1.065      0.346    63.1      -0.126
tt_cold_1v89   2          1.080      0.340    62.8      -0.161
tt_room_1v71   2          0.952      0.319    75.7      -0.319
tt_room_1v89   2          0.962      0.353    75.6      -0.353
tt_hot_1v71    3          1.085      0.352    79.5      -0.171
tt_hot_1v89    3          1.094      0.329    79.6      -0.254
=============  =========  =========  =======  ========  ==========

Every crossing is within 0.5 dB, the slow process at 85 C, 1.71 V with the
least room (32 mdB), and the noise at ff_hot stays within 90 nV/rtHz by
0.12 nV/rtHz.

``make crossings`` on the same cells also met flatness at fs (0.42 dB, 1.24
before) and sf (0.29 dB, 0.65 before). With the passives the other way on
the fast process (ff, 85 C, 1.89 V, res and cap high) flatness went from
1.40 to 2.82 dB and the tone's gain from -1.02 to +1.94 dB: the drain
resistors read high with the poly, their drop grows where the stacks have
the least headroom, and the stacks leave saturation, so the replica loses
far more than the unit and the servo overshoots. The compensation holds
only while the drain resistors' drop stays well inside the stacks'
headroom; that crossing stands in ``signoff/pending``.

The centring also moves the mismatch row. The string had leaned the low band
at tt to +0.30 dB, which put the mean of the 30 samples near zero (+0.22 dB).
Centred over the crossings, tt sits at -0.33 dB and the samples at -0.28 dB
mean, 0.68 dB sigma (0.65 before), so 11 of 30 exceed 0.8 dB (worst 1.72 dB)
against 8 of 30 (worst 1.34 dB) in the CI run of commit f98037d.

Servo margin on the fast process at -40 C
-----------------------------------------

The servo's margin was 47.3 to 49.7 deg at ff, -40 C (code 7 worst, either
supply) and 51.8 deg at ss, -40 C, 1.71 V with res and cap low, against
64.2 deg at tt. At ff and -40 C the loop crossed at 145 to 154 kHz against
86 kHz at tt: the comparison pairs run in weak inversion, so their gm rises
at cold, and the replica's slope against VC rises on the fast process. The
Miller zero (Rz of 200 um res_high_po, 1.8/gm of the driver) sat near
500 kHz and did not follow, so the replica pole and the second pole came
inside the crossover.

Stab runs over a grid of Cc (45, 50 and 55 um a side) and Rz (200, 260, 320
and 400 um) at ff, -40 C at both supplies, tt and ss, -40 C, 1.71 V with res
and cap low (schematic, every code):

======  ======  ====================  ====================  ====
Cc, um  Rz, um  ff, -40 C, 1.71 V     ss, -40 C, rc low     tt
======  ======  ====================  ====================  ====
45      200     49.3 (146 kHz)        51.8                  64.2
45      260     56.8                  57.9                  70.6
45      320     63.1 (162 kHz)        63.6                  76.5
45      400     69.3                  70.4                  83.2
50      200     57.0                  58.6                  70.7
55      200     63.9 (109 kHz)        64.7                  75.9
======  ======  ====================  ====================  ====

A larger Cc also buys margin but slows the loop by its own ratio; a longer
Rz moves the zero down onto the replica pole (about 290 kHz at tt and at ff,
-40 C) and keeps the crossover. Rz is 320 um (2.3 to 3.4 times 1/gm of the
driver over the corners, zero at 130 to 290 kHz). On the cells before the
replica change the servo's margin was then 63.1 to 86.7 deg over the 23
corners of the grid runs and ``review/crossings.toml``, and settling at tt,
ss_cold and ff_hot moved from 17.9, 28.6 and 19.8 us to 17.4, 28.6 and
19.8 us (tran bench, extracted core).

Moving the rep loop's reference onto the taps then took the worst CM loop
margin at ff_hot from 61.0 deg (CI run of commit 16123b3) to 54.3 deg, in
the rep loop: the servo pairs' tails follow the rep CM and drag the taps
through their 4000 um2 gates. 5 pF of MIM on each tap gave
56.1 deg and 10 pF 57.1 deg at ff_hot; the cells carry 10 pF.

Verilog-A model
===============

The model bench (``benches/model.py``) takes every parameter of
``model/apf.va`` from block runs at its own corner and compares the model's
f0 with that of the whole circuit at the code nearest 1 MHz. The entries
below are the failures met while it was built.

Cells missing beside the netlist
--------------------------------

The first whole-circuit deck of the bench stopped on an unknown subckt
apf_cmfb_b. The netlist that signoff hands to a command bench holds the
listed cells alone, and apf_cmfb_b, apf_cmfb_out and apf_cmfb_rep share the
file of the listed apf_cmfb without being listed. A deck bench gets them
because signoff inlines its include chain.

Fix: the bench inlines ``cells/apf_top.spice`` with its includes and drops
every subckt that the netlist already defines, so the core stays extracted
and the other blocks come from their schematics.

A stiff CM loop in the slice deck
---------------------------------

The slices are measured with their outputs held at 0.6 V and the output CM
set by an ideal loop on the held sources' currents. With a gain of 1e8 V/A
about vdd - 0.75 V, every point of the vid sweep fell back to gmin stepping
at tt and one sweep took minutes.

Fix: a gain of 1e6 V/A about vdd - 1.15 V, near the 0.64 V that the loop
settles to. The sweep converges directly, the held sources carry less than
0.2 uA of CM current, and gu is unchanged to four digits.

The model's code state at the first iteration
---------------------------------------------

Newton starts the model's code state at 0 V, where R3 and R4 are open and
ngspice warned of a singular matrix at outp. The conductances now take the
number of active units as at least 0.5.

Off units counted as on
-----------------------

With the slices and the triode group measured all on, the model's f0 came
out 1.7 % below the transistors at tt, 0.8 % at ss_cold and 2.2 % at ff_hot.
An off unit still hangs its pair gates on b (OTA2's b slices) and its drains
on out, but its tail floats behind the open switch, so its gates load b far
less than those of an on unit. The all-on runs therefore counted the gates
of five extra units a slice at code 2.

Fix: the slice and triode block runs are made at code_near. At tt cb fell
from 1.285 to 1.147 pF and cout from 277 to 234 fF, and the model's f0 moved
to within 0.23 % of the transistors. Because cb and cout hold at code_near,
the model's f0 at the other codes (``doc/model_records.rst``) carries the
loading of code_near.

Benches
=======

CI time on a slower machine
---------------------------

The clean-clone CI run of commit 16123b3 took 79.5 minutes, against 15 to
18 minutes for the earlier runs of the same cells. One operating point of
the whole circuit (extracted core) took about 25 s alone and about 60 s with
the other seven cores busy, and every one falls back to true gmin stepping;
nodesets on VC, the cmc nodes and the integrators, and itl1 = 500, did not
avoid it. The ac bench solved sixteen a run (each ac and each noise analysis
its own), the 30 mismatch samples included, and the tran bench eight for
its code search.

Fix: fewer operating points, no fewer rows. The tran bench walks from code
2 until it has passed 1 MHz (f0 rises with the code); the ac bench runs its
noise at the two codes around 1 MHz; a mismatch sample of the ac bench
(the kit's MC_MM_SWITCH set) runs only such a walk, since only the flatness
is judged over the samples. The samples gave the same flat_db to six digits.
The CI runs of commits 01fae10 and 2f168e7 took 28.2 and 31.8 minutes with
the same figures, so the 30-minute aim is still not reliably met; the stab
bench's operating points and the faults are the long path now. The
datasheet's noise at every code moved to a bench of its own
(review/datasheet.toml).

The same stop's first CI run failed before any bench: a unit test ran
scripts/model_records.py, which imported matplotlib at the top, and CI does
not install matplotlib. The script now imports it where it draws.
