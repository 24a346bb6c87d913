Planted faults
==============

signoff's fault check plants each fault below in a copy of the project and
its build, and the fault counts only if a row or check that passes on the
clean copy then fails. Every fault is a patch in ``tests/faults/`` (applied
with ``patch -p1``) that makes one slip a designer could make in a cell, in
the layout script or in the RTL. Nothing in the product turns any of them on.

Faults and their catch
----------------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Slip
     - Caught by
   * - fault_circuit
     - ``bias_msb_polarity.patch``
     - One inverter is left out of the code2 buffer chain in apf_bias, so
       the groups of weight 4 conduct while code2 is low.
     - ``spec:f0_code0`` in ``signoff/apf.toml`` (ac bench, tt)
   * - fault_circuit_model
     - ``servo_string_tap.patch``
     - The upper tap of the servo's reference string (apf_servo_string) has
       one Rb unit instead of two.
     - ``spec:function_gain_tt`` in ``signoff/apf.toml`` (tran bench, tt)
   * - fault_layout
     - ``replica_trim_length.patch``
     - The replica's trim source is entered in the device table of
       ``layout/apf_core.py`` at L = 6.9 um instead of 9.6 um.
     - ``lvs:apf_core`` in ``signoff/apf_core.toml``
   * - fault_logic
     - ``ready_early.patch``
     - apf_ctrl raises ready after 1023 clocks instead of 1024.
     - ``spec:logic_bench`` in ``signoff/apf.toml`` (ctrl bench)

A fault reruns its row at every corner that the row names, one corner after
the other, so the two circuit faults aim at rows judged at tt alone. The
layout fault is built in the copy by ``python3 layout/apf_core.py``, which
redraws only the changed kit device and writes the GDS under the copy's own
root.

Figures with and without each fault
-----------------------------------

The ac and tran benches run the core as extracted from its layout, with the
bias, the servo and the CM loops on the schematic. The faulted figures of the
two circuit faults come from ``signoff sim signoff/apf.toml BENCH --corner
tt --samples 0`` on a copy of commit a02fb2b with the patch applied. The
clean figures are those of the CI run of commit 2523562, whose cells are the
same.

.. list-table::
   :header-rows: 1

   * - Fault
     - Figure
     - Clean
     - Faulted
     - Limit
   * - fault_circuit
     - ac.f0_code0_mhz, tt
     - 0.492
     - 1.398
     - at most 0.5
   * -
     - ac.f0_code7_mhz, tt
     - 2.017
     - 1.180
     - at least 2
   * - fault_circuit_model
     - tran.gain_db, tt
     - 0.23
     - -1.87
     - -0.5 to 0.5
   * -
     - ac.flat_db, tt
     - 0.485
     - 2.88
     - at most 0.5
   * - fault_layout
     - LVS of apf_core
     - 1372 devices and 22 ports match
     - XM7 and XM8 of both replica bodies are L = 6.9 um in the layout
       against 9.6 um in the schematic
     - match
   * - fault_logic
     - ctrl.failures
     - 0
     - 9 (every check of ready's rise)
     - 0

With fault_circuit the code bits map to 6, 7, 8, 9, 2, 3, 4 and 5 active
units for codes 0 to 7. The code nearest 1 MHz becomes code 6, and the
flatness and noise there are those of the clean code 2.

The figures of fault_circuit_model below were made on the cells of commit
a3f5f48, whose string put the taps 2.09 dv apart (1.82 dv with the fault);
the present string puts them 1.90 dv apart (1.67 dv with the fault), and
only CI's fault run was made on it. With fault_circuit_model the low band
falls by about 3 dB (ac.gain_lf_db is
-2.88 dB at tt, +0.30 dB clean), while f0 of the code nearest 1 MHz hardly
moves (0.957 to 0.955 MHz at tt). The servo settles at a lower g R_M, so the
low band loses gain, and the same error moves the -90 deg point down by about
as much as the lower R_M raises 1/(R_M C). The 1 MHz tone then loses 1.87 dB.

The servo string fault and the model
------------------------------------

The model bench reads VC from the whole circuit, so this fault reaches the
Verilog-A model through VC. The model bench at tt on the faulted copy
(``signoff sim signoff/apf.toml model --corner tt --samples 0``) gave:

.. list-table::
   :header-rows: 1

   * - Model bench figure
     - Clean
     - Faulted
   * - vc_v
     - 1.4355
     - 1.4696
   * - ru_kohm
     - 54.94
     - 48.71
   * - flat_model_db (the model at this corner's VC)
     - 0.40
     - 2.88
   * - f0_model_mhz
     - 0.954
     - 0.952
   * - f0_err_pct
     - 0.28
     - 0.34

The model's flatness follows the transistors' (2.88 dB on both), and its f0
still agrees with theirs within 0.34 %. VC at the other corners, from an
operating point of the ac bench's circuit (extracted core, blocks on the
schematic):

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

An earlier circuit fault
------------------------

The first fault_circuit drew the rep CM loop's zero resistor at L = 200 um
instead of 2000 um. The stab bench caught it at every corner (the rep loop's
margin fell from 61 to 62 deg to 4 to 5 deg, and servo_pm from 64.2 to
39.1 deg at tt), but the stab bench runs for 4 to 5 minutes a corner and
cmfb_pm is judged at three corners, so that fault cost 12.7 minutes of CI. It
was replaced by the code-buffer slip, whose row runs the ac bench at tt
alone.

Cost
----

.. list-table::
   :header-rows: 1

   * - Fault
     - Runs
     - Time, one core
   * - fault_circuit
     - ac at tt
     - 8 min with the machine shared by four other runs
   * - fault_circuit_model
     - extraction of the core (30 s), then tran at tt
     - 8 min with the machine shared by four other runs
   * - fault_layout
     - layout script (1 s), then LVS of the four cells
     - 80 s, clean LVS included
   * - fault_logic
     - ctrl bench
     - 10 to 15 s

Run with ``--only faults``, the check of ``signoff/apf.toml`` also starts a
clean run of the specification rows, whose ac runs include the 30 mismatch
samples, so ``--only faults`` is no shortcut for that configuration.
