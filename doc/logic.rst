Control logic
=============

apf_ctrl (``rtl/apf_ctrl.sv``) holds the code that sets f0 and tells the
receiver when the response has settled after a change. It runs on the
receiver clock, at 50 MHz at most, and drives the code pins of apf_top.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk
     - input
     - receiver clock, 50 MHz at most
   * - rst_n
     - input
     - reset, active low, asserted asynchronously and released on clk
   * - load
     - input
     - takes code_in into code at the next rising edge of clk
   * - code_in[2:0]
     - input
     - code to load
   * - code[2:0]
     - output
     - code to the code pins (code0 to code2), 2 after reset
   * - ready
     - output
     - high once the response has had 1024 clocks to settle

Operation
---------

code is one register, so all three bits change on the same edge and no
skewed intermediate code reaches the current DAC. A load whose code_in differs
from code takes it on that edge, drops ready and restarts the settle timer. A
load of the code already held changes nothing, and ready keeps its level. The
timer raises ready after exactly 1024 clocks, which is 20.48 us at 50 MHz and
covers the settling row of the specification (20 us). A second load while
ready is low restarts the count from that load.

rst_n clears a two-stage synchroniser at once, and every other register is
cleared from the synchroniser's output. code is then 2 and ready low. The
synchroniser releases the rest of the logic on the second rising edge with
rst_n high, and ready rises 1025 clocks after the first such edge. The reset
code 2 is only a default, since the code nearest 1 MHz moves with the corner.
The receiver is expected to load its own choice after reset.

Verification
------------

Both tests run in the ``ctrl`` bench (``benches/ctrl.py``), which prints
``unknown_outputs`` and ``failures`` for the rows logic_reset and logic_bench.

- The reset test (``benches/ctrl/reset_tb.sv``) runs in Icarus. Every input
  is X before and during the first reset, and code_in carries X and Z while
  load is high in reset. The test then loads 24 random codes with gaps both
  shorter and longer than the settle time, and resets again in the middle of
  a settle with the inputs at X. code and ready are sampled on both clock
  edges and 1 ns after each rising edge from the first assertion of rst_n to
  the end, and every X or Z bit counts as one unknown output.
- The bench around the model runs apf_ctrl in Icarus inside ngspice (d_cosim,
  ``ivlng``) with the Verilog-A model of the all-pass at its typical
  parameters. The 50 MHz clock and the inputs have 1 ns edges, the outputs
  pass through DAC bridges with 1 ns edges and 1 kOhm into the model's code
  pins, and the model takes the 1 MHz tone of 100 mVpp differential from
  1 kOhm a side. The sequence loads every code at least once, loads code 6
  while ready is low after code 3, resets 300 clocks into the settle of code
  4, and ends with a load of the code already held.
- After every load and reset the bench checks that code holds its old value
  until the load edge and the new one after it, that ready falls (or keeps its
  level for an unchanged code), and that ready rises after exactly 1024 clocks
  (1025 after reset) and not before. Once ready is high it measures the
  model's lag at 1 MHz over three periods and compares it with an ac run of
  the same model at each code in the same bench. The tolerance is 2 deg. The
  bench also fails if adjacent codes lie less than 3 deg apart in the ac run,
  so that a code off by one cannot pass.
- The planted fault ``tests/faults/ready_early.patch`` makes ready rise after
  1023 clocks. The bench then fails every rise check.

Figures from ``signoff sim signoff/apf.toml ctrl --corner tt``, run on the
tree of commit a02fb2b, where tau_code = 2.7 us stands for the
servo's recovery after a code step:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - unknown_outputs, reset test
     - 0
     - 0
   * - failures, of 44 checks and the coverage checks
     - 0
     - 0
   * - Largest lag difference, transient against ac
     - 0.50 deg
     - 2 deg
   * - Smallest lag step between adjacent codes, ac
     - 5.11 deg (codes 6 and 7)
     - at least 3 deg

The same bench on a copy with the planted fault applied gave failures = 9
(every rise check) and unknown_outputs = 0.

Implementation
--------------

``flow/apf_ctrl/config.mk`` takes the RTL through the stock OpenROAD flow on
sky130hd (``make flow``, or the ``flow`` bench, which runs it in its own
folder). It reads the SystemVerilog with slang and times two Liberty corners
of sky130_fd_sc_hd, which the kit offers at fixed voltages only:

- slow: ss, 100 C, 1.60 V, below the block's 1.71 V and above its 85 C;
- fast: ff, -40 C, 1.95 V.

The constraints (``flow/apf_ctrl/constraint.sdc``) set a 20 ns clock, input
and output delays of 20 % of the period, and derates of 5 % early and late on
cells and nets. rst_n has a bound on its path to the synchroniser and no hold
check, because its release is timed from the synchroniser's own registers.
Hold is repaired with a margin of 0.1 ns.

Figures from ``signoff sim signoff/apf.toml flow --corner tt`` at commit
fefdf81, read from the flow's metrics after routing:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Setup slack, worst of slow and fast
     - 13.36 ns
     - at least 0
   * - Hold slack, worst of slow and fast
     - 0.163 ns
     - at least 0
   * - Violations after detailed routing
     - 0
     - 0
   * - Standard cells, of which 16 registers, 9 port buffers and 1 hold buffer
     - 120 (938 um2)
     -
   * - Die
     - 80 um x 80 um
     -
