apf datasheet
=============

apf is a tunable first-order all-pass phase shifter for the low-IF
image-reject path of a sub-GHz receiver, on SKY130 at 1.8 V. It passes a
differential signal with flat magnitude and shifts its phase by -90 deg at
f0, which a 3-bit code sets from 0.49 to 2.02 MHz. The code nearest 1 MHz is
code 2 at every corner. A replica servo holds the flatness over process,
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
