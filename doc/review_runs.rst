Review runs
===========

The table of findings in Design review names runs that show at tt how the
schematic answers each finding. They are plain ngspice decks in
``review/`` that instantiate ``apf_top`` in the harness of the ac bench (the
1 kOhm source and code resistors, the biased copy of apf_ota1 as load, the wire
load estimates and the nodeset on VC). Every figure below is from the schematic
with the kit models, and the tables are the output of ``review/tables.py`` from
one run of ``make review``.

``make review`` runs these commands from the project root and writes the tables
to ``build/review/tables.rst``:

.. code-block:: sh

   signoff sim review/review.toml op dvsweep noisetable startvc --corner tt --schematic --samples 0 -j 2 --out build/review/tt
   signoff sim review/review.toml dvsweep --corner ss_cold --samples 0 --out build/review/ss_cold
   signoff sim review/review.toml dvsweep --corner ff_hot --samples 0 --out build/review/ff_hot
   python3 review/tables.py build/review

A run that fails, or a figure that is missing from its log, makes the target
fail. Every run of this record completed.

Operating point
---------------

Bench ``op`` (findings 1, 4, 5, 11 and 14) solves the operating point at codes
0, 2 and 7. R3, R4 and Rrep are measured on copies of each network whose
terminals, gate and enables are driven by ideal voltage followers of the DUT's
own nodes. Each copy therefore sits at exactly the DUT's operating point and
draws nothing from it. A 1 kHz ac source in series with each copy gives its
small-signal resistance, and its dc current gives the chord of Rrep. R3 and R4
hold k + 2 units at code k and Rrep equals one unit, so (k + 2) R3 / Rrep is 1
when the networks track.

===========================  ======  ======  ======
Quantity                     Code 0  Code 2  Code 7
===========================  ======  ======  ======
CM of b minus vcm (mV)       0.33    0.33    0.33
CM of out minus vcm (mV)     -1.27   -1.27   -1.27
CM of rep minus vcm (mV)     5.55    5.55    5.55
R3 mid-point minus vcm (mV)  0.33    0.33    0.33
R4 mid-point minus vcm (mV)  -1.27   -1.27   -1.27
VC (V)                       1.4158  1.4158  1.4158
dv (mV)                      29.27   29.27   29.27
rep differential (mV)        57.34   57.34   57.34
R3, small-signal (kOhm)      65.06   32.53   14.46
R4, small-signal (kOhm)      64.56   32.28   14.35
Rrep, small-signal (kOhm)    132.75  132.75  132.75
Rrep, chord (kOhm)           133.13  133.13  133.13
(k + 2) R3 / Rrep            0.9803  0.9803  0.9803
(k + 2) R4 / Rrep            0.9727  0.9727  0.9727
===========================  ======  ======  ======

We note the following at tt.

- b and out sit within 1.3 mV of vcm and rep 5.55 mV above it, at every code.
  The three CM loops do not share one offset.
- VC, dv and the replica output do not move with the code, because the replica
  and the servo do not see it.
- (k + 2) R3 / Rrep is 0.980 and (k + 2) R4 / Rrep is 0.973 at every code. R4
  is 0.8 % below R3, in line with out sitting 1.6 mV below b.
- dv is 29.3 mV, not the 36 mV that the string in apf_servo is drawn for.

The unit currents are the drain current of the tail device XMT of one unit in
each group of OTA1 and of replica unit XU0, and gm/ID is that of the pair device
XM1. An off unit carries 14 pA.

==================  =================  =================  =================  ===================  ===================  ===================
Unit                Tail, code 0 (uA)  Tail, code 2 (uA)  Tail, code 7 (uA)  gm/ID, code 0 (1/V)  gm/ID, code 2 (1/V)  gm/ID, code 7 (1/V)
==================  =================  =================  =================  ===================  ===================  ===================
OTA1 XU0, weight 2  2.898              2.898              2.898              11.29                11.29                11.29
OTA1 XU2, weight 1  0.000              0.000              2.898              off                  off                  11.29
OTA1 XU3, weight 2  0.000              2.898              2.898              off                  11.29                11.29
OTA1 XU5, weight 4  0.000              0.000              2.898              off                  off                  11.29
Replica XU0         2.894              2.894              2.894
==================  =================  =================  =================  ===================  ===================  ===================

Every unit that is on carries 2.898 uA at gm/ID 11.29, in every group and at
every code, and the replica unit carries 2.894 uA, 0.14 % less. The unit tails
run 11 % below the 3.26 uA that apf_ota states, and the pair sits at gm/ID 11.3
where finding 5 asks for 10.

The supply current of a block is the sum of the currents that its transistors
draw from vdd, taken from the operating point saved with every device current
and the flattened netlist (``review/op_post.py``). The post fails if the blocks
miss i(vdd) by more than 0.1 %. The bench load draws from the same supply, so
it has its own row. Iref comes from its own source and is not in i(vdd).

===============================  ===========  ===========  ===========
Block                            Code 0 (uA)  Code 2 (uA)  Code 7 (uA)
===============================  ===========  ===========  ===========
OTA1                             11.55        23.09        51.96
OTA2                             34.64        69.27        155.87
Replica                          11.56        11.56        11.56
b CM loop                        2.27         2.27         2.27
out CM loop                      1.50         1.50         1.50
rep CM loop                      1.53         1.53         1.53
Servo and string                 3.99         3.99         3.99
Bias and code buffers            2.91         2.91         2.91
Bench load (copy of apf_ota1)    63.41        63.41        63.41
Design (all but the bench load)  69.94        116.12       231.58
Total i(vdd)                     133.35       179.54       294.99
===============================  ===========  ===========  ===========

At code 7 the design draws 231.6 uA and the bench load 63.4 uA, 295.0 uA in
all. OTA2 draws three times OTA1 at every code, as its three slices require.

String voltage sweep
--------------------

Bench ``dvsweep`` (findings 3 and 13) runs at code 2 with an extra ideal
current source from s2n to s2p of the string, which exists only in this deck.
It changes the string current, and so dv and the 2dv taps together. A first
pair of operating points gives the slope of dv against that current. The
design point is run first and then dv is set to 20, 30, 40, 50 and 60 mV. Each
step prints dv, the replica's chord gain (repp - repn) / (dvp - dvn), VC and the
gain at 100 kHz, and estimates e as (\|H(100 kHz)\| - 1) / 3.

At tt
~~~~~

=========================  ======  ======  ======  ======  ======  ======
Quantity                   Design  Step 1  Step 2  Step 3  Step 4  Step 5
=========================  ======  ======  ======  ======  ======  ======
Extra string current (uA)  0.000   -0.213  0.017   0.246   0.475   0.705
dv (mV)                    29.27   20.00   30.00   40.00   50.00   60.00
Replica chord gain         1.9588  1.9619  1.9586  1.9575  1.9574  1.9582
VC (V)                     1.4158  1.4118  1.4161  1.4214  1.4276  1.4345
Gain at 100 kHz (dB)       -0.028  0.397   -0.065  -0.634  -1.294  -2.019
e (%)                      -0.11   1.56    -0.25   -2.35   -4.61   -6.91
=========================  ======  ======  ======  ======  ======  ======

At ss_cold
~~~~~~~~~~

=========================  ======  ======  ======  ======  ======  ======
Quantity                   Design  Step 1  Step 2  Step 3  Step 4  Step 5
=========================  ======  ======  ======  ======  ======  ======
Extra string current (uA)  0.000   -0.146  0.068   0.282   0.496   0.710
dv (mV)                    26.83   20.00   30.00   40.00   50.00   60.00
Replica chord gain         1.9601  1.9621  1.9598  1.9603  1.9630  1.9680
VC (V)                     1.4536  1.4506  1.4551  1.4605  1.4667  1.4734
Gain at 100 kHz (dB)       0.240   0.611   0.048   -0.636  -1.409  -2.234
e (%)                      0.93    2.43    0.18    -2.35   -4.99   -7.56
=========================  ======  ======  ======  ======  ======  ======

At ff_hot
~~~~~~~~~

=========================  ======  ======  ======  ======  ======  ======
Quantity                   Design  Step 1  Step 2  Step 3  Step 4  Step 5
=========================  ======  ======  ======  ======  ======  ======
Extra string current (uA)  0.000   -0.261  -0.009  0.242   0.494   0.746
dv (mV)                    30.37   20.00   30.00   40.00   50.00   60.00
Replica chord gain         1.9688  1.9780  1.9690  1.9643  1.9614  1.9594
VC (V)                     1.3667  1.3618  1.3665  1.3719  1.3781  1.3850
Gain at 100 kHz (dB)       0.036   0.536   0.055   -0.493  -1.117  -1.804
e (%)                      0.14    2.12    0.21    -1.84   -4.02   -6.25
=========================  ======  ======  ======  ======  ======  ======

Summary
~~~~~~~

We note the following.

- The servo holds the chord gain between 1.957 and 1.978 over every step and
  corner, while e falls by 0.21 to 0.25 % per mV of dv.
- At the design's own dv (29.3 mV at tt, 26.8 mV at ss_cold, 30.4 mV at ff_hot)
  e is -0.11 %, +0.93 % and +0.14 %. That spread of 1.04 % is more than twice
  the spread at a fixed dv of 30 mV, because dv follows the string current from
  corner to corner.
- At a fixed dv the spread of e over the three corners is 0.87 % at 20 mV,
  0.46 % at 30 mV, 0.51 % at 40 mV, 0.97 % at 50 mV and 1.31 % at 60 mV.

Noise by device group
---------------------

Bench ``noisetable`` (findings 6 and 12) runs
``noise v(outp,outn) Vsp lin 1 1meg 1meg 1`` at code 2 and writes every
device's contribution to the output at 1 MHz. ``review/noise_post.py`` sums the
contributions by group in power and fails unless they add up to the output
noise within 0.5 %. The input-referred figure of a group is the total
differential input-referred noise (twice inoise_spectrum, because the bench
drives Vsp with sn mirrored) times the square root of its share. The groups of
OTA1 and OTA2 are the pair devices XM1 and XM2, the NMOS diodes XM3 and XM4,
the mirror outputs XM5 and XM6, the output sources XM7 and XM8, and the tail XMT
with both switches. The triode groups contain their gate drivers.

=================  =========================  ========================
Group              Share of output power (%)  Input-referred (nV/rtHz)
=================  =========================  ========================
Input pair         19.86                      46.03
NMOS diode         29.19                      55.80
Mirror output      31.65                      58.11
Output source      6.31                       25.95
Tail and switch    0.00                       0.00
Triodes R3         8.39                       29.91
Triodes R4         4.28                       21.37
CM loops           0.00                       0.01
Replica and servo  0.00                       0.00
Bias               0.00                       0.00
Source resistors   0.31                       5.76
Load               0.00                       0.00
Other (code pins)  0.00                       0.00
Total              100.00                     103.28
=================  =========================  ========================

The total is 103.3 nV/rtHz against the 90 nV/rtHz of the specification. The
NMOS diodes and mirror outputs give 60.8 % of the output noise power, the pair
19.9 %, the triodes 12.7 % and the output sources 6.3 %. The tails, the CM
loops, the replica, the servo and the bias reach the differential output only
as a common mode or through VC, so their share reads zero in .noise.

Release from VC at VDD
----------------------

Bench ``startvc`` (finding 9) starts from an operating point with the supplies
at their dc values and VC held at VDD by ``.ic``, releases VC at t = 0 and runs
30 us with no tone at codes 0, 2 and 7. ``review/startvc_post.py`` takes the
mean of the last 4 us of each signal as its final value. It reports when VC
last left a band of 1 mV around its final value, when the three CMs last left
theirs (1 mV on b and out, 5 mV on rep), and the largest excursion of each CM
from its final value.

====  =================  ===============  ================  ===============  =================  ===================  ===================
Code  VC at release (V)  VC settled (us)  CMs settled (us)  VC at 30 us (V)  Peak of b CM (mV)  Peak of out CM (mV)  Peak of rep CM (mV)
====  =================  ===============  ================  ===============  =================  ===================  ===================
0     1.800              6.78             3.00              1.4158           -0.3               -31.8                -156.6
2     1.800              6.76             3.00              1.4158           -0.7               -44.7                -156.4
7     1.800              6.72             3.30              1.4158           -1.4               -58.0                -155.4
====  =================  ===============  ================  ===============  =================  ===================  ===================

VC returns from 1.8 V to 1.4158 V and stays within 1 mV after 6.7 to 6.8 us at
every code. At the release rep falls 156 mV below its final value and out up to
58 mV, and the CMs are back in their bands after 3.0 to 3.3 us.
