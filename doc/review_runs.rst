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
CM of rep minus vcm (mV)     5.69    5.69    5.69
R3 mid-point minus vcm (mV)  0.33    0.33    0.33
R4 mid-point minus vcm (mV)  -1.27   -1.27   -1.27
VC (V)                       1.4137  1.4137  1.4137
dv (mV)                      29.27   29.27   29.27
rep differential (mV)        57.91   57.91   57.91
R3, small-signal (kOhm)      65.63   32.81   14.58
R4, small-signal (kOhm)      65.12   32.56   14.47
Rrep, small-signal (kOhm)    134.00  134.00  134.00
Rrep, chord (kOhm)           134.39  134.39  134.39
(k + 2) R3 / Rrep            0.9795  0.9795  0.9795
(k + 2) R4 / Rrep            0.9719  0.9719  0.9719
===========================  ======  ======  ======

We note the following at tt.

- b and out sit within 1.3 mV of vcm and rep 5.69 mV above it, at every code.
  The three CM loops do not share one offset.
- VC, dv and the replica output do not move with the code, because the replica
  and the servo do not see it.
- (k + 2) R3 / Rrep is 0.9795 and (k + 2) R4 / Rrep is 0.9719 at every code. R4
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
miss i(vdd) by more than 0.1 %. The bench load has a supply of its own; its
row reads zero and shows that none of its current reaches vdd. Iref comes from its own source and is not in i(vdd).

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
Bench load (copy of apf_ota1)    0.00         0.00         0.00
Design (all but the bench load)  69.94        116.12       231.58
Total i(vdd)                     69.94        116.12       231.58
===============================  ===========  ===========  ===========

At code 7 the design draws 231.6 uA, all of i(vdd). OTA2 draws three times
OTA1 at every code, as its three slices require.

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
Replica chord gain         1.9783  1.9767  1.9784  1.9795  1.9805  1.9817
VC (V)                     1.4137  1.4102  1.4141  1.4193  1.4255  1.4325
Gain at 100 kHz (dB)       0.190   0.565   0.155   -0.404  -1.070  -1.811
e (%)                      0.74    2.24    0.60    -1.51   -3.86   -6.27
=========================  ======  ======  ======  ======  ======  ======

At ss_cold
~~~~~~~~~~

=========================  ======  ======  ======  ======  ======  ======
Quantity                   Design  Step 1  Step 2  Step 3  Step 4  Step 5
=========================  ======  ======  ======  ======  ======  ======
Extra string current (uA)  0.000   -0.146  0.068   0.282   0.496   0.710
dv (mV)                    26.83   20.00   30.00   40.00   50.00   60.00
Replica chord gain         1.9763  1.9742  1.9771  1.9796  1.9828  1.9874
VC (V)                     1.4522  1.4496  1.4536  1.4590  1.4653  1.4722
Gain at 100 kHz (dB)       0.415   0.745   0.231   -0.447  -1.234  -2.084
e (%)                      1.63    2.99    0.90    -1.67   -4.42   -7.11
=========================  ======  ======  ======  ======  ======  ======

At ff_hot
~~~~~~~~~

=========================  ======  ======  ======  ======  ======  ======
Quantity                   Design  Step 1  Step 2  Step 3  Step 4  Step 5
=========================  ======  ======  ======  ======  ======  ======
Extra string current (uA)  0.000   -0.261  -0.009  0.242   0.494   0.746
dv (mV)                    30.37   20.00   30.00   40.00   50.00   60.00
Replica chord gain         1.9787  1.9775  1.9787  1.9789  1.9788  1.9784
VC (V)                     1.3656  1.3620  1.3655  1.3704  1.3764  1.3832
Gain at 100 kHz (dB)       0.141   0.514   0.158   -0.339  -0.943  -1.626
e (%)                      0.55    2.03    0.61    -1.28   -3.43   -5.69
=========================  ======  ======  ======  ======  ======  ======

Summary
~~~~~~~

We note the following.

- The servo holds the chord gain between 1.974 and 1.987 over every step and
  corner, while e falls by 0.19 to 0.25 % per mV of dv.
- At the design's own dv (29.3 mV at tt, 26.8 mV at ss_cold, 30.4 mV at ff_hot)
  e is +0.74 %, +1.63 % and +0.55 %. That spread of 1.08 % is more than three
  times the spread at a fixed dv of 30 mV, because dv follows the string
  current from corner to corner.
- At a fixed dv the spread of e over the three corners is 0.96 % at 20 mV,
  0.30 % at 30 mV, 0.39 % at 40 mV, 0.99 % at 50 mV and 1.42 % at 60 mV.
- The string ratio (c = -1 %) is set so that flat_db is shared between
  ss_cold, where e is largest, and ff_hot, where the out pole droops most.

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
Input pair         19.88                      45.72
NMOS diode         29.21                      55.43
Mirror output      31.68                      57.72
Output source      6.32                       25.77
Tail and switch    0.00                       0.00
Triodes R3         8.36                       29.66
Triodes R4         4.23                       21.10
CM loops           0.00                       0.01
Replica and servo  0.00                       0.00
Bias               0.00                       0.00
Source resistors   0.32                       5.76
Load               0.00                       0.00
Other (code pins)  0.00                       0.00
Total              100.00                     102.56
=================  =========================  ========================

The total is 102.6 nV/rtHz against the 90 nV/rtHz of the specification. The
NMOS diodes and mirror outputs give 60.9 % of the output noise power, the pair
19.9 %, the triodes 12.6 % and the output sources 6.3 %. The tails, the CM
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
0     1.800              6.63             3.43              1.4137           -0.3               -31.7                -154.7
2     1.800              6.61             3.47              1.4137           -0.7               -44.7                -154.4
7     1.800              6.58             3.69              1.4137           -1.4               -58.3                -152.2
====  =================  ===============  ================  ===============  =================  ===================  ===================

VC returns from 1.8 V to 1.4137 V and stays within 1 mV after 6.6 us at every
code. At the release rep falls up to 155 mV below its final value and out up to
58 mV, and the CMs are back in their bands after 3.4 to 3.7 us.
