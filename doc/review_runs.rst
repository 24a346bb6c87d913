Review runs
===========

The table of findings in Design review names runs that show at tt how the
schematic answers each finding. They are plain ngspice decks in
``review/`` that instantiate ``apf_top`` in the harness of the ac bench (the
1 kOhm source and code resistors, the biased copy of apf_ota1 as load, the wire
load estimates and the nodeset on VC). Every figure below is from the schematic
with the kit models, and the tables are the output of ``review/tables.py`` from
one run of ``make review``.

These tables were made on the cells of commit efd2a60, with the first servo
and CM loops and the core on the schematic; the pole table on those of commit
41cdd12, whose OTA and triode cells it depends on. ``make review`` has not been
run again on the present cells (new servo and CM loops, lag capacitors, C of
23.95 um units); the mismatch figures of the present cells are in the design
notes ("Mismatch with the new loops") and in the sign-off run.

``make review`` runs these commands from the project root and writes the tables
to ``build/review/tables.rst``:

.. code-block:: sh

   signoff sim review/review.toml op dvsweep noisetable startvc --corner tt --schematic --samples 0 -j 2 --out build/review/tt
   signoff sim review/review.toml dvsweep --corner ss_cold --samples 0 --out build/review/ss_cold
   signoff sim review/review.toml dvsweep poles --corner ff_hot --samples 0 -j 2 --out build/review/ff_hot
   signoff sim review/review.toml mismatch --corner tt --samples 30 -j 4 --out build/review/mismatch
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
CM of b minus vcm (mV)       0.22    0.22    0.22
CM of out minus vcm (mV)     -1.67   -1.67   -1.67
CM of rep minus vcm (mV)     5.67    5.67    5.67
R3 mid-point minus vcm (mV)  0.22    0.22    0.22
R4 mid-point minus vcm (mV)  -1.67   -1.67   -1.67
VC (V)                       1.4370  1.4370  1.4370
dv (mV)                      29.27   29.27   29.27
rep differential (mV)        58.71   58.71   58.71
R3, small-signal (kOhm)      54.78   27.39   12.17
R4, small-signal (kOhm)      54.33   27.17   12.07
Rrep, small-signal (kOhm)    111.34  111.34  111.34
Rrep, chord (kOhm)           111.78  111.78  111.78
(k + 2) R3 / Rrep            0.9840  0.9840  0.9840
(k + 2) R4 / Rrep            0.9759  0.9759  0.9759
===========================  ======  ======  ======

We note the following at tt.

- b sits 0.22 mV above vcm, out 1.67 mV below it and rep 5.67 mV above it,
  at every code. The three CM loops do not share one offset.
- VC, dv and the replica output do not move with the code, because the replica
  and the servo do not see it.
- (k + 2) R3 / Rrep is 0.9840 and (k + 2) R4 / Rrep is 0.9759 at every code. R4
  is 0.8 % below R3, in line with out sitting 1.9 mV below b.
- dv is 29.3 mV, set by the bias current through the string's poly.

The unit currents are the drain current of the tail device XMT of one unit in
each group of OTA1 and of replica unit XU0, and gm/ID is that of the pair device
XM1. An off unit carries no measurable current.

==================  =================  =================  =================  ===================  ===================  ===================
Unit                Tail, code 0 (uA)  Tail, code 2 (uA)  Tail, code 7 (uA)  gm/ID, code 0 (1/V)  gm/ID, code 2 (1/V)  gm/ID, code 7 (1/V)
==================  =================  =================  =================  ===================  ===================  ===================
OTA1 XU0, weight 2  3.508              3.508              3.508              11.31                11.31                11.31
OTA1 XU2, weight 1  0.000              0.000              3.508              off                  off                  11.31
OTA1 XU3, weight 2  0.000              3.508              3.508              off                  11.31                11.31
OTA1 XU5, weight 4  0.000              0.000              3.508              off                  off                  11.31
Replica XU0         3.504              3.504              3.504
==================  =================  =================  =================  ===================  ===================  ===================

Every unit that is on carries 3.508 uA at gm/ID 11.31, in every group and at
every code, and the replica unit carries 3.504 uA, 0.1 % less. The pair sits at
gm/ID 11.3 where finding 5 asks for 10.

The supply current of a block is the sum of the currents that its transistors
draw from vdd, taken from the operating point saved with every device current
and the flattened netlist (``review/op_post.py``). The post fails if the blocks
miss i(vdd) by more than 0.1 %. The bench load has a supply of its own; its
row reads zero and shows that none of its current reaches vdd. Iref comes from its own source and is not in i(vdd).

===============================  ===========  ===========  ===========
Block                            Code 0 (uA)  Code 2 (uA)  Code 7 (uA)
===============================  ===========  ===========  ===========
OTA1                             13.99        27.98        62.95
OTA2                             41.97        83.94        188.85
Replica                          14.00        14.00        14.00
b CM loop                        2.29         2.29         2.29
out CM loop                      1.52         1.52         1.52
rep CM loop                      1.56         1.56         1.56
Servo and string                 3.98         3.98         3.98
Bias and code buffers            2.91         2.91         2.91
Bench load (copy of apf_ota1)    0.00         0.00         0.00
Design (all but the bench load)  82.23        138.19       278.08
Total i(vdd)                     82.23        138.19       278.08
===============================  ===========  ===========  ===========

At code 7 the design draws 278.1 uA, all of i(vdd). OTA2 draws three times
OTA1 at every code, as its three slices require. Every unit that is on carries
3.508 uA at gm/ID 11.31, and the replica's unit 3.504 uA.

Out and slice mirror poles
--------------------------

Bench ``poles`` (plan, Budgets, flatness) runs at ff_hot, where R_M is
lowest and the poles sit nearest the band. A differential ac current into
out gives the out node's impedance, because nothing on out feeds back
differentially; the same current into the diode nodes of one OTA2 unit
gives the mirror's transfer times that impedance, and the quotient is the
mirror's own response. Each pole is the -3 dB point. The figures are from the
schematic with the bench load (the biased copy of apf_ota1 and 50 fF a side)
and the wire estimates, run alone with
``signoff sim review/review.toml poles --corner ff_hot --samples 0``.

===================================  ======  ======  ======
Quantity                             Code 0  Code 2  Code 7
===================================  ======  ======  ======
Out resistance, differential (kOhm)  28.48   14.23   6.33
Out pole (MHz)                       20.5    38.0    72.3
Slice mirror pole (MHz)              180.5   180.5   180.5
===================================  ======  ======  ======

We note the following.

- The slice mirror pole, 180 MHz, is three times the plan's 60 MHz.
- The out pole scales with the code, since R_M does and the out capacitance
  barely moves: about 0.58 pF a side, most of it the load's gates. At the
  codes near 1 MHz at ff_hot (1 and 2) it sits at 29 to 38 MHz, below the
  plan's 55 MHz. It is the main part of the 0.49 dB flatness at ff_hot, and
  it leaves extraction little room.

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
Replica chord gain         2.0059  2.0044  2.0060  2.0071  2.0081  2.0093
VC (V)                     1.4370  1.4336  1.4373  1.4425  1.4487  1.4557
Gain at 100 kHz (dB)       0.113   0.439   0.082   -0.406  -0.990  -1.638
e (%)                      0.44    1.73    0.32    -1.52   -3.59   -5.73
=========================  ======  ======  ======  ======  ======  ======

At ss_cold
~~~~~~~~~~

=========================  ======  ======  ======  ======  ======  ======
Quantity                   Design  Step 1  Step 2  Step 3  Step 4  Step 5
=========================  ======  ======  ======  ======  ======  ======
Extra string current (uA)  0.000   -0.146  0.068   0.282   0.496   0.710
dv (mV)                    26.83   20.00   30.00   40.00   50.00   60.00
Replica chord gain         2.0035  2.0015  2.0044  2.0070  2.0103  2.0152
VC (V)                     1.4530  1.4504  1.4544  1.4598  1.4661  1.4729
Gain at 100 kHz (dB)       0.177   0.489   0.002   -0.644  -1.393  -2.199
e (%)                      0.69    1.93    0.01    -2.38   -4.94   -7.46
=========================  ======  ======  ======  ======  ======  ======

At ff_hot
~~~~~~~~~

=========================  ======  ======  ======  ======  ======  ======
Quantity                   Design  Step 1  Step 2  Step 3  Step 4  Step 5
=========================  ======  ======  ======  ======  ======  ======
Extra string current (uA)  0.000   -0.261  -0.009  0.242   0.494   0.746
dv (mV)                    30.37   20.00   30.00   40.00   50.00   60.00
Replica chord gain         2.0069  2.0061  2.0069  2.0070  2.0067  2.0064
VC (V)                     1.4122  1.4087  1.4121  1.4168  1.4226  1.4293
Gain at 100 kHz (dB)       0.267   0.560   0.280   -0.114  -0.594  -1.135
e (%)                      1.04    2.22    1.09    -0.44   -2.20   -4.08
=========================  ======  ======  ======  ======  ======  ======

Summary
~~~~~~~

We note the following.

- The servo holds the chord gain between 2.0015 and 2.0152 over every step and
  corner, while e falls by 0.1 to 0.3 % per mV of dv.
- At the design's own dv (29.3 mV at tt, 26.8 mV at ss_cold, 30.4 mV at ff_hot)
  e is +0.44 %, +0.69 % and +1.04 %, a spread of 0.60 %.
- At a fixed dv the spread of e over the three corners is 0.49 % at 20 mV,
  1.08 % at 30 mV, 1.94 % at 40 mV, 2.74 % at 50 mV and 3.38 % at 60 mV. With
  the present unit a dv that follows the corner spreads e less than a fixed
  one, so a string that fixes dv must come with a compensation of the chord
  compression over temperature (design notes, "The rep loop's weak-inversion
  sense offset").
- The string ratio (c = +0.5 %) is set so that flat_db is shared between the
  low-frequency gain and the droop of the out pole at ff_hot.

Noise by device group
---------------------

Bench ``noisetable`` (findings 6 and 12) runs
``noise v(outp,outn) Vsp lin 1 1meg 1meg 1`` at code 2 and writes every
device's contribution to the output at 1 MHz. ``review/noise_post.py`` sums the
contributions by group in power and fails unless they add up to the output
noise within 0.5 %. The input-referred figure of a group is the total
differential input-referred noise (twice inoise_spectrum, because the bench
drives Vsp with sn mirrored) times the square root of its share. The groups of
OTA1 and OTA2 are the pair devices XM1 and XM2, the NMOS diodes XM3 and XM4
with their resistors XR3 and XR4, the mirror outputs XM5 and XM6 with XR5 and
XR6, the output sources XM7 and XM8, and the tail XMT
with both switches. The triode groups contain their gate drivers.

=====================  =========================  ========================
Group                  Share of output power (%)  Input-referred (nV/rtHz)
=====================  =========================  ========================
Input pair             30.73                      41.92
NMOS diode with Rs     18.12                      32.19
Mirror output with Rs  20.45                      34.20
Output source          10.18                      24.13
Tail and switch        0.00                       0.00
Triodes R3             13.33                      27.61
Triodes R4             6.61                       19.44
CM loops               0.00                       0.01
Replica and servo      0.00                       0.00
Bias                   0.00                       0.00
Source resistors       0.58                       5.76
Load                   0.00                       0.00
Other (code pins)      0.00                       0.00
Total                  100.00                     75.62
=====================  =========================  ========================

The total is 75.6 nV/rtHz against the 90 nV/rtHz of the specification. The
degenerated NMOS diodes and mirror outputs with their resistors give 38.6 % of
the output noise power (60.9 % before degeneration), the pair 30.7 %, the
triodes 19.9 % and the output sources 10.2 %. The tails, the CM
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
0     1.800              6.40             3.28              1.4370           -1.0               -54.5                -150.9
2     1.800              6.36             3.34              1.4370           -2.0               -77.4                -146.8
7     1.800              6.33             3.62              1.4370           -3.9               -90.3                -136.1
====  =================  ===============  ================  ===============  =================  ===================  ===================

VC returns from 1.8 V to 1.4370 V and stays within 1 mV after 6.3 to 6.4 us at
every code. At the release rep falls up to 151 mV below its final value and
out up to 90 mV, and the CMs are back in their bands after 3.3 to 3.6 us.

Mismatch samples
----------------

Bench ``mismatch`` (findings M1, M2, 3, 8 and 11) takes each of the 30 fixed-seed
samples apart at code 2: the servo's comparison error, rep over the span of
the string taps minus one; dv and VC; the CM of b, out and rep against vcm;
the integrator node of each CM loop; the differential offsets of b and out; and
the gain error at 100 kHz and 10 MHz. Its review row holds the sigma of the
gain error at 100 kHz to the plan's 2.7 %.

======  ====================  =======  ======  =========  ===========  ===========  =================  ===================  ===================  =============  ===============  ===================  ==================
Sample  Comparison error (%)  dv (mV)  VC (V)  b CM (mV)  out CM (mV)  rep CM (mV)  b integrator (mV)  out integrator (mV)  rep integrator (mV)  b offset (mV)  out offset (mV)  Gain at 100 kHz (%)  Gain at 10 MHz (%)
======  ====================  =======  ======  =========  ===========  ===========  =================  ===================  ===================  =============  ===============  ===================  ==================
1       2.133                 29.08    1.4500  -3.49      -8.64        7.61         695.7              774.5                760.9                5.55           3.36             -20.93               -10.04
2       1.577                 28.43    1.4176  -4.95      2.84         9.43         700.8              709.9                727.0                0.95           -19.10           6.82                 0.13
3       -0.291                29.70    1.4445  -0.26      4.99         11.05        718.7              713.0                735.0                0.64           -6.29            -9.88                -4.53
4       11.325                28.87    1.4152  -0.50      -3.03        9.39         744.3              807.7                707.8                -2.09          6.91             21.72                3.03
5       -8.279                30.44    1.4261  0.88       4.64         7.68         770.9              729.5                741.6                5.20           9.02             22.26                4.42
6       1.451                 28.93    1.4426  5.05       -7.24        6.61         715.2              621.5                722.9                -0.10          5.19             -6.61                -6.90
7       2.228                 28.76    1.4445  0.58       380.97       11.77        649.6              0.1                  687.3                -5.98          -292.26          632.65               372.99
8       2.409                 28.21    1.4621  1.97       -6.97        10.22        806.5              721.2                726.4                -2.61          -9.50            -26.34               -13.63
9       -2.303                29.11    1.4312  -2.12      2.19         1.69         706.2              800.0                732.2                5.05           14.69            3.69                 -0.10
10      0.051                 28.21    1.4408  2.87       0.29         3.95         749.7              668.9                769.1                -0.94          -5.82            3.29                 -2.82
11      0.719                 27.29    1.4297  -1.46      -6.62        3.14         726.2              709.1                751.3                4.77           13.79            -0.52                -4.16
12      -0.511                30.40    1.4482  -0.37      -4.73        11.17        711.5              837.3                781.9                7.65           6.33             -8.61                -6.54
13      4.259                 28.49    1.4292  -1.49      -0.96        3.99         737.9              651.5                682.4                4.73           1.94             -0.34                -1.97
14      -0.269                29.61    1.4437  -1.84      -9.41        3.37         735.7              681.5                764.8                -2.85          -19.26           -3.79                -7.37
15      -3.747                31.21    1.4479  -0.69      6.28         1.92         745.5              678.1                795.6                5.20           9.25             -2.23                -1.29
16      0.140                 28.89    1.4399  -0.62      -2.09        6.28         664.8              783.8                694.6                -1.13          -3.28            -6.47                -5.36
17      1.583                 28.26    1.4312  -1.20      0.38         8.62         635.9              732.4                658.0                -5.55          -12.06           -2.51                -3.06
18      1.039                 31.19    1.4671  -0.39      -3.01        -0.18        819.9              839.6                827.2                1.97           2.89             -8.60                -5.47
19      -0.009                30.20    1.4555  -0.35      -6.76        8.05         741.3              787.0                778.3                0.45           5.53             -13.15               -8.05
20      8.301                 30.77    1.4230  2.62       -3.35        12.98        761.6              785.7                758.6                1.87           -10.01           37.89                6.37
21      2.020                 28.64    1.4505  -0.73      -0.87        4.77         753.6              745.5                720.4                -0.83          4.47             -13.35               -7.31
22      -2.324                28.68    1.4416  -1.36      0.34         7.83         714.8              639.7                736.9                10.25          23.37            -14.90               -6.58
23      1.063                 27.54    1.4233  1.21       5.47         6.39         695.3              635.9                748.8                0.99           7.41             13.42                1.73
24      1.828                 30.62    1.4285  -1.84      -3.10        1.66         777.8              679.0                776.1                0.44           3.02             18.87                2.19
25      -3.290                31.14    1.4639  -1.22      -0.72        2.67         798.7              781.8                826.4                -2.75          -0.74            -18.17               -9.09
26      0.187                 30.72    1.4571  2.09       -0.15        8.30         783.3              757.1                777.8                2.75           11.69            -11.36               -5.48
27      2.562                 30.73    1.4683  4.39       -10.09       7.83         750.4              843.7                667.3                -1.12          -7.11            -17.75               -11.29
28      -4.862                30.04    1.4273  -2.12      -1.12        9.38         686.1              741.1                757.7                -6.07          -14.18           6.78                 -0.17
29      -0.293                29.32    1.4314  -0.07      9.33         5.05         726.0              645.4                744.8                -3.12          5.63             14.25                4.74
30      -1.123                29.94    1.4389  2.73       -4.07        4.87         766.7              780.8                802.8                -2.85          -7.94            6.04                 -3.48
Mean    0.586                 29.45    1.4407  -0.09      11.16        6.58         733.0              709.4                745.4                0.68           -9.10            20.07                9.03
Sigma   3.590                 1.12     0.0146  2.21       70.01        3.40         43.9               148.5                42.5                 4.05           54.44            116.60               68.92
======  ====================  =======  ======  =========  ===========  ===========  =================  ===================  ===================  =============  ===============  ===================  ==================

We note the following.

- The comparison error has 3.6 % sigma, from -8.3 to +11.3 %, which alone gives
  more than the plan's 2.7 % budget for the gain at 100 kHz. The first servo's
  tail ratio on its target is the cause (design notes).
- Sample 7 has the out loop out of trim: its integrator node sits at 0.1 mV,
  out is 381 mV above vcm and the gain at 100 kHz is +633 %. That sample alone
  sets the sigma of 117 %; without it the sigma of the gain at 100 kHz is about
  15 %.
- The b and rep CMs spread 2.2 and 3.4 mV sigma, the out CM 4.9 mV in the 29
  samples that hold; each mV moves a triode pair about 0.5 %.


Code steps in operation
-----------------------

Bench ``codestep`` (finding A6) powers the whole circuit up at code 2, the
code that apf_ctrl resets to, with the 1 MHz tone on, then steps the code
pins to 7 at 30 us and to 0 at 60 us through 1 kOhm with 1 ns edges. It runs
on the present cells, on the schematic, with
``signoff sim review/review.toml codestep --corner CORNER --samples 0``. The
settling time uses the bands of the tran bench (1 mV on VC, 1 mV on the b and
out CMs averaged over a tone period, 5 mV on the rep CM) and counts from the
start of each segment.

=====================================  ======  =======
Quantity                               tt      ss_cold
=====================================  ======  =======
Power-up at code 2, settling (us)      13.8    25.4
Step 2 to 7, VC excursion (mV)         -287    -256
Step 2 to 7, settling (us)             10.9    11.8
Step 7 to 0, VC excursion (mV)         +120    +83
Step 7 to 0, settling (us)             14.4    15.3
VC settled (V)                         1.4355  1.4553
Lag at code 2 (deg)                    88.0    89.7
Lag at code 7 (deg)                    48.3    49.8
Lag at code 0 (deg)                    125.7   126.8
=====================================  ======  =======

We note the following.

- The switched groups' gate charge pulls VC down by about 0.26 to 0.29 V
  when groups turn on, as finding A6 estimated, and up by 0.08 to 0.12 V when
  they turn off. The servo brings VC back within 1 mV in 11 to 15 us.
- Every step settles within 20.48 us, the 1024 clocks of apf_ctrl at
  50 MHz, at both corners, so ready does not rise early after a code change.
  The power-up at ss_cold takes 25.4 us, longer than 1024 clocks after a
  reset released at power-up; the settling row stands in
  ``signoff/pending`` for it.
- ff_hot and the crossings were not run.
