Planted faults
==============

signoff's fault check plants each fault below in a copy of the project and
its build, and the fault counts only if a row or check that passes on the
clean copy then fails. Every fault is a patch in ``tests/faults/`` (applied
with ``patch -p1``) that makes one slip a designer could make in a cell or
in the layout script. Nothing in the product turns any of them on.

Faults and their catch
----------------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Slip
     - Caught by
   * - fault_circuit
     - ``cmfb_rep_zero.patch``
     - The rep CM loop's zero resistor Rc (apf_cmfb_rep) is drawn at
       L = 200 um instead of 2000 um.
     - ``spec:cmfb_pm`` in ``signoff/apf.toml`` (stab bench)
   * - fault_circuit_model
     - ``servo_string_tap.patch``
     - The upper tap of the servo's reference string (apf_servo_string) has
       one Rb unit instead of two.
     - ``spec:flatness`` in ``signoff/apf.toml`` (ac bench)
   * - fault_layout
     - ``replica_trim_length.patch``
     - The replica's trim source is entered in the device table of
       ``layout/apf_core.py`` at L = 6.9 um instead of 9.6 um.
     - ``lvs:apf_core`` in ``signoff/apf_core.toml``

The layout fault is built in the copy by ``python3 layout/apf_core.py``,
which redraws only the changed kit device and writes the GDS under the
copy's own root.

Figures with and without each fault
-----------------------------------

The stab bench runs every block on the schematic. The ac bench runs the core
as extracted from its layout with the bias, the servo and the CM loops on the
schematic. Faulted figures come from the fault run
(``signoff run signoff/apf.toml --only faults``). Clean figures of the stab
bench come from ``signoff sim signoff/apf.toml stab --corner CORNER
--samples 0`` on the same cells, and those of the ac bench from the clean run
that the fault check makes before it judges a catch.

.. list-table::
   :header-rows: 1

   * - Fault
     - Figure
     - Corner
     - Clean
     - Faulted
     - Limit
   * - fault_circuit
     - stab.cmfb_pm_deg, rep loop, codes 0 and 7 (deg)
     - tt
     - 62.2, 62.4
     - 5.2, 5.0
     - at least 55
   * -
     -
     - ss_cold
     - 61.6, 61.5
     - 5.4, 5.3
     -
   * -
     -
     - ff_hot
     - 61.0, 61.3
     - 4.2, 4.1
     -
   * - fault_circuit_model
     - ac.flat_db (dB)
     - tt
     - 0.485
     - 2.88
     - at most 0.5
   * -
     -
     - ss_cold
     - 0.440
     - 3.01
     -
   * -
     -
     - ff_hot
     - 0.426
     - 3.39
     -
   * - fault_layout
     - LVS of apf_core
     - none
     - 1372 devices and 22 ports match
     - XM7 and XM8 of both replica bodies are L = 6.9 um in the layout
       against 9.6 um in the schematic
     - match

With fault_circuit the rep loop crosses near 100 kHz instead of 200 kHz and
its zero now lies above the crossover. The servo loop loses margin with it
(stab.servo_pm_deg falls from 64.2 to 39.1 deg at tt), so the same slip also
fails servo_pm, a row that the entry does not name.

With fault_circuit_model the low band falls by about 3 dB (ac.gain_lf_db is
-2.88 dB at tt), while f0 of the code nearest 1 MHz hardly moves (0.957 to
0.955 MHz at tt). The servo settles at a lower g R_M, so the low band loses
gain. The same error moves the -90 deg point down, and that offsets most of
the rise of 1/(R_M C) that the higher VC brings.

The servo string fault and the model
------------------------------------

The model bench of the Verilog-A model reads VC from the whole circuit, so
this fault reaches the model's f0 and flatness through VC alone. VC and the spans below are from an
operating point of the ac bench's circuit (the ac deck with its code loop
replaced by ``op`` and a print of ``v(xdut.vc)``), run by ``signoff sim
signoff/apf.toml`` at each corner: extracted core, blocks on the schematic,
code 0. VC does not depend on the code.

.. list-table::
   :header-rows: 1

   * - Corner
     - VC clean (V)
     - VC faulted (V)
     - Tap span clean (mV)
     - Tap span faulted (mV)
     - dv (mV)
   * - tt
     - 1.4355
     - 1.4696
     - 82.86
     - 72.02
     - 39.65
   * - ss_cold
     - 1.4553
     - 1.4806
     - 82.56
     - 71.76
     - 39.50
   * - ff_hot
     - 1.4099
     - 1.4502
     - 82.86
     - 72.02
     - 39.64

dv is the same with and without the fault because the string current comes
from the V-to-I mirror, so the tap span alone moves, from 2.09 dv to 1.82 dv,
and VC rises by 25 to 40 mV.

Cost
----

Each fault reruns its row alone at the three corners, one corner after the
other. The times below are from one run of ``signoff run
signoff/apf.toml --only faults -j 3`` and one of ``signoff run
signoff/apf_core.toml --only faults``, in which the two circuit faults ran
side by side.

.. list-table::
   :header-rows: 1

   * - Fault
     - Runs
     - Time
   * - fault_circuit
     - stab at tt, ss_cold and ff_hot
     - 12.7 min
   * - fault_circuit_model
     - extraction of the core (30 s), then ac at tt, ss_cold and ff_hot
     - 10.6 min
   * - fault_layout
     - layout script (1 s), then LVS of the four cells
     - 80 s, clean LVS included

Run with ``--only faults``, the check of ``signoff/apf.toml`` also starts a
clean run of the specification rows on one core, whose ac runs include the 30
mismatch samples. In the run above that clean run was stopped after its three
ac corners, which is where the clean ac figures come from, so that run gave no
verdict on the two circuit faults. The layout fault's check passed.
