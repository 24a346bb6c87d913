apf datasheet
=============

apf is a tunable first-order all-pass phase shifter for the low-IF
image-reject path of a sub-GHz receiver, on SKY130 at 1.8 V. It passes a
differential signal with flat magnitude and shifts its phase by -90 deg at
f0, which a 3-bit code sets from 0.49 to 2.02 MHz. The code nearest 1 MHz is
code 2 at the sign-off corners. It moves by a code over the temperature range,
so the receiver chooses it at its operating conditions; held at code 2, f0 can
leave the ±15 % window. A replica servo holds the flatness over process,
supply and temperature, and the control logic apf_ctrl loads the code and
says when the response has settled.

The circuit is a fully differential MOS-C all-pass. OTA1 drives the triode
resistor R3 in parallel with C, so b = in/(1 + s R_M C). OTA2 takes 2b - in
into R4, which gives

.. math::

   H(s) = \frac{1 - s R_M C}{1 + s R_M C}, \qquad f_0 = \frac{1}{2 \pi R_M C}

as long as g R_M = 1 in every path (G R_M = 2 for the whole OTA). R_M is made
of nfet_01v8_lvt triode units, and the servo sets their gate voltage VC so
that a replica OTA driving a replica triode resistor meets the gain that a
res_high_po string sets. The code switches groups of OTA units and triode
units of weight 2 (always on), 1, 2 and 4 together, so G R_M is a ratio of one
unit to one unit at every code and VC stays where it is.

Block diagram
-------------

.. code-block:: text

    clk rst_n load code_in[2:0]
      |                                  iref          vcm
   +--v--------+ code[2:0]  +-----------+  |  +--------v------------------+
   | apf_ctrl  |----------->| apf_bias  |<-+  | apf_servo                 |
   | (logic)   |--> ready   | mirror,   |     | string, two-stage Miller  |
   +-----------+            | code bufs |     | amplifier, power-up timers|
                            +-----+-----+     +----+------------^----+----+
                                  | vtail, enb  dv |        rep |    | VC
   +------------------------------v----------------v------------+----v----+
   | apf_core (drawn)                                                     |
   |  in --> OTA1 --> b (R3 || C) --> OTA2 (2b - in) --> out (R4)         |
   |  dv --> replica OTA --> Rrep --> rep                                 |
   +----------------------------------------------------------------------+
     apf_cmfb_b, apf_cmfb_out, apf_cmfb_rep hold b, out and rep at vcm

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Description
   * - vdd, vss
     - apf_top
     - supply
     - 1.71 to 1.89 V
   * - vcm
     - apf_top
     - input
     - 0.6 V common-mode reference, shared with the following stage
   * - iref
     - apf_top
     - input
     - 10 uA reference current into the pin
   * - code0, code1, code2
     - apf_top
     - input
     - f0 code, driven by apf_ctrl's code[2:0]
   * - inp, inn
     - apf_top
     - input
     - 100 mVpp differential about vcm, from 1 kOhm a side
   * - outp, outn
     - apf_top
     - output
     - to the input of a following OTA (a copy of apf_ota1) and 50 fF a side
   * - clk
     - apf_ctrl
     - input
     - receiver clock, 50 MHz at most
   * - rst_n
     - apf_ctrl
     - input
     - asynchronous reset, active low, released on the clock
   * - load, code_in[2:0]
     - apf_ctrl
     - input
     - code_in is taken into code on the clock edge where load is high
   * - code[2:0]
     - apf_ctrl
     - output
     - to code0..code2; resets to 2
   * - ready
     - apf_ctrl
     - output
     - low after reset and after every change of code, high 1024 clocks later

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - Reference current
     - 10 uA
   * - Common-mode reference
     - 0.6 V
   * - Input
     - 100 mVpp differential from 1 kOhm a side
   * - Clock of apf_ctrl
     - 50 MHz at most, so that 1024 clocks last at least 20.48 us

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and
capacitors low).

Results
-------

The transistor figures are from ``signoff run signoff/apf.toml`` in the
clean-clone CI run of commit f98037d. The
ac and tran benches simulate the core as extracted from its layout (Magic,
capacitance only) with the bias, the servo and the CM loops on the schematic.
The stab bench joins the blocks itself and runs every block on the schematic.
The model figures come from the model bench at each corner and the logic
figures from the ctrl and flow benches (``doc/logic.rst``) of the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
   * - f0 of the code nearest 1 MHz
     - 0.85 to 1.15 MHz
     - 0.958
     - 0.937
     - 0.972
     - extracted
   * - f0 at code 0, tt
     - at most 0.5 MHz
     - 0.492
     -
     -
     - extracted
   * - f0 at code 7, tt
     - at least 2 MHz
     - 2.019
     -
     -
     - extracted
   * - Flatness, 100 kHz to 10 MHz
     - at most 0.5 dB
     - 0.344
     - 0.395
     - 0.423
     - extracted
   * - Flatness over 30 mismatch samples, tt
     - at most 0.8 dB
     - 0.26 to 1.72, 11 of 30 above
     -
     -
     - extracted
   * - Input-referred noise at 1 MHz
     - at most 90 nV/rtHz
     - 75.7
     - 60.4
     - 89.9
     - extracted
   * - THD at 1 MHz, 100 mVpp
     - at most 1 %
     - 0.74
     - 1.18
     - 0.65
     - extracted
   * - Gain of the 1 MHz tone after power-up
     - -0.5 to 0.5 dB
     - -0.20
     - -0.09
     - -0.16
     - extracted
   * - Lag of the 1 MHz tone after power-up
     - 82 to 99.3 deg
     - 92.9
     - 94.2
     - 92.0
     - extracted
   * - Servo phase margin, worst code
     - at least 55 deg
     - 70.8
     - 67.3
     - 73.5
     - schematic
   * - CM loop phase margin, worst loop
     - at least 55 deg
     - 59.4
     - 60.5
     - 57.1
     - schematic
   * - Settling from a 1 us ramp from 0 V, worst code
     - at most 20 us
     - 17.4
     - 28.6
     - 19.8
     - extracted
   * - Supply current at code 7, tt
     - at most 300 uA
     - 284.7
     -
     -
     - extracted
   * - Model f0 against the transistors
     - at most 5 %
     - 0.34
     - 0.43
     - 0.29
     - model and extracted
   * - Flatness with the servo frozen at the tt VC (not judged)
     -
     - 0.35
     - 1.60
     - 2.76
     - model
   * - Failed checks of apf_ctrl's bench around the model
     - 0
     - 0
     -
     -
     - logic and model
   * - Unknown outputs after reset (Icarus)
     - 0
     - 0
     -
     -
     - logic
   * - Setup and hold slack after routing, slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 13.36 and 0.163
     -
     -
     - routed logic
   * - Violations after detailed routing
     - 0
     - 0
     -
     -
     - routed logic

Stretch rows: flatness within 0.25 dB is not met at any corner (0.344 to
0.423 dB), and noise within 60 nV/rtHz is not met either (60.4 to 89.9).

The noise figures are of the matched circuit. Mismatch turns common-mode
noise of the out loop into differential noise, and over the 30 mismatch
samples at tt the noise at 1 MHz spreads from 78 to 360 nV/rtHz.

The frozen-servo row shows what the servo buys. With VC held where the servo
puts it at tt, the triode law of each corner moves R_u by +10 % at ss_cold
and -7 % at ff_hot against the value the servo sets there (model bench
parameters kr and vtr), and the response ripples by more than 2 dB.

Code table
----------

f0 of every code and the input-referred noise at 1 MHz, at each corner on
the extracted core. The table was made at commit 74159c1, when the ac bench
ran the noise at every code; ``make datasheet-figures`` now takes f0 from the
ac bench and the noise of every code from the datasheet's own noise bench
(``review/datasheet.toml``), since the ac bench runs the noise at the two
codes around 1 MHz only. The noise limit applies at the code nearest 1 MHz
only.

.. include:: code_table.rst

Curves
------

.. image:: figures/code_sweep.png

.. image:: figures/flatness_corners.png

.. image:: figures/noise_codes.png

The THD record is of the model (``make model-records``), whose pair
compression is fitted to apf_ota1 at tt. At 100 mVpp it gives 0.76 % against
0.75 % on the transistors.

.. image:: figures/model_thd.png

Layout and area
---------------

The drawn core (two OTAs, the triode network, the replica and the capacitors)
is 0.153 mm2, with zero DRC errors in KLayout's deck and in Magic's full
rules and an LVS match in netgen (``signoff run signoff/apf_core.toml``). The
CM loops, the servo and the bias stay on the schematic and are not in this
area. apf_ctrl routes in an 80 um x 80 um die on sky130_fd_sc_hd, 120 cells
and 938 um2 of cell area.

.. image:: layout.png

Rows not met
------------

- Flatness over mismatch: 11 of the 30 fixed-seed samples exceed 0.8 dB
  (worst 1.72 dB). Their low band spreads by 0.68 dB sigma about -0.28 dB,
  since the string is centred over the crossings and puts tt at -0.33 dB. The servo's comparison error is 0.54 % sigma and the CM
  offsets 0.42 to 0.60 mV sigma. What remains is a common error of gm R_M
  from the replica's offset and the match of its gm to the unit's. Eight
  attempts are recorded in ``doc/design_notes.rst``.
- THD at ss_cold: 1.18 % against 1 %. HD3 of the input pairs dominates
  (0.66 % a unit at ss_cold against 0.10 % a triode). Three attempts are
  recorded, the best at 1.17 %.
- Settling at ss_cold: 28.6 us against 20 us. The b and out CM integrators
  start about 50 mV from their trim centre there and the out loop slews at
  about 2.4 mV/us. A smaller loop capacitor costs the 55 deg margin.
  Settling also misses 20 us on the slow process at 85 C and at 1.89 V, after
  a 100 us supply ramp on the slow process and at tt, -40 C, 1.71 V, and after
  a supply drop of a few microseconds, which leaves the power-up timers
  charged so that the holds do not repeat.
- The crossings of the specification's ranges (``doc/crossings.rst``, run
  once outside CI) miss flatness and the tone's gain at ff, 85 C, 1.89 V
  with resistors and capacitors high (2.82 dB, +1.94 dB), THD at ss -40 C
  with resistors and capacitors low and at tt -40 C 1.71 V (1.16 %) and at
  ff with resistors and capacitors high (1.02 %), and settling on the slow
  process at 27 C and 85 C (27.2 to 28.6 us), at ff with resistors and
  capacitors high, sf and ss -40 C low (22.5 to 24.0 us). Flatness holds at
  the 18 crossings of supply and temperature with the passives paired with
  the process (``make flatness``, 0.32 to 0.47 dB). Each miss stands in
  ``signoff/pending``.

A code step from 2 to 7 pulls VC by 0.29 V on the schematic, and further on
the drawn core and for other steps. The circuit settles again in 11 to 15 us
(review run ``codestep``, schematic, tt and ss_cold), within the 1024 clocks
after which apf_ctrl raises ready.

Integration notes
-----------------

- apf_ctrl raises ready 1025 clocks after rst_n is released. At ss_cold the
  power-up takes up to 28.6 us, so with a 50 MHz clock and rst_n released
  with the supply, ready can rise before the loops have settled there. The
  receiver should hold rst_n until its supply is valid.
- The power-up timers of apf_servo are RC timers started by the supply ramp.
  Slower ramps and short supply drops miss the settling limit (Rows not met).
- Two copies sharing one vcm reference (the I/Q pair) were not simulated.
  At power-up the hold switches move the charge of the servo and sense gates
  into vcm, so the reference should have a low impedance.
- The Verilog-A model (``model/apf.va``) carries the b and out loading of
  the code nearest 1 MHz at every code, so its f0 is within about 2 % of the
  transistors over the code range and within 0.4 % at that code.
