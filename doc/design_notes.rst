Design notes
============

Each entry is a failure met while the first transistor-level apf was built,
with its cause and the fix. Figures are schematic simulations at tt unless a
corner is named.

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

Replica offset split and fixed sources
--------------------------------------

The replica alone (review bench unit_repvos, inputs at vcm, VC at 1.45 V, rep
loop closed) showed sigma(Vos) 1.52 mV over the 30 fixed-seed samples. The
bench now prints each group's share of the differential output current,
referred to the input in proportion to the total, so the split is measured by
sample rather than estimated.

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

Replica gain against the unit at fixed VC (review bench unit_reptrack, both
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
