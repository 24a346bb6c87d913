Design review
=============

The plan was reviewed before design work by readers who had only the
requirement and the plan. They worked concrete cases through it and reported
faults they could show. A first reading gave findings 1 to 10, a second reading
of the rebuilt plan 11 to 15, and a later reading cases L1 to L3. A third
reading after the first whole circuit was simulated gave M1 to M6 from
measurements and R1 to R5 from a reading of the revised plan. A fourth
reading, of the changed architecture (the core's boundary, the new CM loops,
the replica's split sources, the servo and its power-up aids), by a reader who
had only the requirement, the plan and a description of the change, gave A1
to A10; their sizes are the reader's estimates until a run stands beside
them. Runs at further crossings of the ranges gave X1 to X3. Each row gives
the failing case, its severity, the fix or the reason for none, and the run that
covers it. "Covered at tt" means the run exists and was made at tt only; the
corner part belongs to the corner and mismatch step and stands in
``signoff/pending`` where a row is unmet.

Severity: high breaks a binding row at tt, medium breaks one at a corner or
under mismatch, low costs margin only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - 1
     - CMFB on the triode mid-point puts Rrep, which carries DC, at another CM
       than R3 and R4; -0.5 dB at tt, -3.4 dB at dv = 50 mV
     - high
     - Gate-input CMFB on b and rep; out senses the R4 mid-point, which carries
       no DC. Mid-points float
     - ``make review`` operating point (CM minus vcm of b, out, rep and R3, R4
       over Rrep at the settled VC); ac.flat_db in CI. tt only
   * - 2
     - Held mid-point drives each half of R4 single-ended; HD3 1.3 % at tt
     - high
     - Balanced triode pairs at a fixed CM, square-law term cancels
     - tran.thd_pct with the harmonic table (hd2_dbc to hd9_dbc) at every
       corner in CI
   * - 3
     - Replica and servo offset over dv sets e; about 1.5 dB worst of 30
     - medium
     - Replica pair as arrays of the signal unit (64 units a device), large
       replica mirrors and sources, servo pairs of 320 um2; dv = 36 mV. The
       0.2 mV of the plan is not reached yet
     - ``make review`` sweep of e against dv; flatness_mismatch (30 samples) in
       CI, pending
   * - 4
     - Supply with seven 1:1 slices, 404 uA at code 7
     - high
     - Unit cells switched by the code, replica at constant current
     - tran.idd_ua at code 7 in CI; current by block in ``make review``
   * - 5
     - Fixed slices tuned by current: gm/ID 15 at the 1 MHz code, THD 1.45 %
     - high
     - Unit cells in groups of weight 2, 1, 2, 4; every unit at gm/ID 10
     - ``make review`` gm/ID and current of a unit of each group against the
       replica's at codes 0, 2 and 7; tran.thd_pct in CI
   * - 6
     - Noise 87 nV/rtHz at tt and 100 at ff_hot with the planned mirrors
     - high
     - 1:1 mirrors, per-device noise counted. The mirrors run at gm/ID 8,
       not 4, to keep their pole above 100 MHz; the row is missed
     - ac.noise_nv in CI; per-device .noise table grouped in
       ``make review``. Pending
   * - 7
     - Parasitic poles: out pole at 33 MHz at ff_hot, slice poles at 40 MHz
     - medium
     - Out load budget and mirror poles of 150 MHz or more in the plan. The
       first cut's out load is near 280 fF by a hand estimate; flat_db at
       ff_hot is met with little margin
     - ac at ff_hot in CI (gain_10mhz_db printed). Corner part next step
   * - 8
     - Triode mismatch with R4 capped by its load on out; 0.91 dB median worst
       of 30
     - medium
     - Rrep is 16 times the area of the R4 unit. R3 arrays not built yet
     - flatness_mismatch in CI, pending. Next step
   * - 9
     - Start-up lock with VC at 0
     - high
     - Gate-input CM loops hold the outputs at vcm without the triodes; the
       integrating CM loops return their capacitor to vbn so that they do not
       slew for tens of microseconds
     - tran from 0 V at code_near, 0 and 7 at every corner in CI; start with
       VC at VDD in ``make review``
   * - 10
     - One fixed "1 MHz code" lands at 0.76 or 1.24 MHz at the crossings
     - medium
     - Every bench finds code_near itself with a short ac code sweep
     - ac and tran in CI. The crossings are the next step
   * - 11
     - CM loop offsets move the floating triodes 0.5 % a mV
     - medium
     - Integrating CM loops; sense devices of 80 um2 (40 um2 each half). A
       systematic offset of a few mV common to all three loops remains
     - ``make review`` operating point; flatness_mismatch in CI. Pending
   * - 12
     - Noise factor miscounted, 94 nV/rtHz at ff_hot
     - high
     - Counted device by device in the .noise table
     - Per-device table in ``make review``; ac.noise_nv in CI. Pending
   * - 13
     - The servo holds the chord gain, not the small-signal gain
     - medium
     - String ratio 2(1 + c) with c = -1 %, which also folds the replica's
       tracking against the unit at tt
     - ``make review`` sweep of e against dv; ac.flat_db in CI
   * - 14
     - Code switches in some tails only; e = -1.9 % at code 2
     - high
     - The same switch at the same current density in every tail, output
       source, replica and reference
     - ``make review`` current per unit of each group against the replica
   * - 15
     - Area and run time of the matched devices
     - low
     - Only the replica pair is an array; mirrors, sources and servo pairs are
       single large devices
     - CPU seconds of one tt tran recorded in the README; area in the layout
       step
   * - L1
     - settle_us accepted output CMs within 5 mV while the gain was 0.6 dB off
     - high
     - b and out CMs averaged over one tone period must be within 1 mV of
       final, VC within 1 mV, rep within 5 mV
     - tran.settle_us in CI; tests/test_tone.py
   * - L2
     - A feed-forward capacitor for a heavy out load increases the droop
     - medium
     - No feed-forward capacitor is used. The out load (next stage and wiring)
       must be within 165 fF before layout, else R_M is lowered by raising C
       and g. The first cut misses this (about 280 fF with the apf_ota1 load,
       a hand estimate, not a simulated figure)
     - ac at ff_hot in CI; layout step. Pending with the flatness row
   * - L3
     - flat_db read as peak gain passes any droop
     - high
     - flat_db is the largest abs(20 log10 \|H\|) from 100 kHz to 10 MHz
     - tests/test_response.py (droop-only case); ac.flat_db in CI
   * - M1
     - The servo's comparison error dominates mismatch: rep/(2 dv) off by
       -9.0 to +6.5 % (sigma 4.0 %), 15 of the 17 % sigma of \|H(100 kHz)\|
     - medium
     - Two pairs comparing like nodes on their own tails with 4000 um2
       inputs, in the cells with power-up holds: comparison error 0.54 %
       sigma over the 30 samples. flatness_mismatch went from 16 to 7 of 30
       above 0.8 dB (worst 1.10 dB); what is left is a common error of e from
       the replica's offset (design notes, "Mismatch with the new loops")
     - ``make review`` mismatch run (comparison error of each sample);
       flatness_mismatch in CI. Pending
   * - M2
     - The out CM loop runs out of trim in 3 of 30 samples (out CM up to
       +142 mV, flat_db 12.1 dB)
     - medium
     - CM loops with the fixed part copied from vtail and the trim centred
       on the mirror node, in the cells; no sample runs out of trim (CM
       offsets 0.42 to 0.60 mV sigma). Power-up at ss_cold takes 28.1 us
       (settling pending)
     - ``make review`` mismatch run (integrator nodes); flatness_mismatch in
       CI. Pending
   * - M3
     - dv follows the poly sheet (20.1 to 40.5 mV), flat_db 0.74 and
       0.56 dB at two crossings
     - medium
     - A V-to-I from vcm makes dv a poly ratio times vcm (39.5 to 39.65 mV at
       the three corners), in the cells
     - ``make crossings`` on these cells: flatness still 1.40 dB at ff, res
       and cap high, not yet taken apart; ac.flat_db. Open
   * - M4
     - CM loops fail at a skewed process: at fs out and rep 248 and 207 mV
       below vcm; at sf the out CM slews for over 35 us
     - high
     - As M2, in the cells
     - ``make crossings`` at sf and fs: the loops hold trim and settle at fs;
       flatness 1.24 dB at fs and 0.65 dB at sf remain. Open
   * - M5
     - Noise 103 nV/rtHz at tt, 121 at ff_hot, with the undegenerated mirrors
       at 61 % of the output noise
     - high
     - Mirrors degenerated by res_high_po (gm Rs 2.6 at ff_hot, 3.2 at
       ss_cold), unit current up 22 %, C up 16 %
     - ac.noise_nv in CI on the extracted core: 74.0 / 60.1 / 89.9 nV/rtHz,
       met with 0.09 nV/rtHz of room at ff_hot; noise table in ``make
       review``
   * - M6
     - THD at cold: 1.65 % at ss_cold, all HD3
     - medium
     - HD3 split by review bench unit_hd3: 0.66 % a pair unit against 0.10 %
       a triode unit at ss_cold, so the pairs carry it. More triode overdrive
       and more unit current were tried (best 1.51 %); a CTAT part of the unit
       current was not tried
     - tran.thd_pct in CI: 1.59 % at ss_cold. Pending after three attempts
   * - R1
     - pfet_01v8 inputs have no tail room at a 0.6 V gate
     - high
     - Inputs and CM sense stay pfet_01v8_lvt; matching bought with area
     - Operating points of the block benches at ss_cold
   * - R2
     - One tail shared by four inputs compares with a ratio
     - medium
     - Two pairs on their own tails (as M1), in the cells
     - ``make review`` mismatch run; flatness_mismatch in CI
   * - R3
     - The chord compression's sign and spread; THD at ss_cold
     - low
     - Wording of the target fixed ((1 - c) times the nominal gain). At a
       fixed dv of 40 mV the compression's spread over corners is larger than
       the reviewer feared once the rep loop's own offset is removed (design
       notes, "The rep loop's weak-inversion sense offset"); THD as M6
     - ``make review`` dv sweep at three corners; tran.thd_pct
   * - R4
     - A gain-4 replica unbalances the slices' loading; the rep pole must sit
       three times above the servo crossover
     - low
     - The replica stays gain 2. With 4000 um2 servo inputs the rep pole
       stood 3.2 to 3.8 times above the crossover on a block bench
     - stab.servo_pm_deg at every code and corner in CI
   * - R5
     - Budgets close only at the favourable end (noise at gm Rs 1.5, mismatch
       root-sum)
     - medium
     - gm Rs 2.6 or more at ff_hot; noise met at every corner with 1.2 nV of
       margin at ff_hot
     - ac.noise_nv at every corner in CI; ``make crossings``
   * - A1
     - The out CM loop is a plain integrator on a CM node whose pole is
       lowest at code 0; a crossover fast enough for 20 us may leave too
       little margin there
     - high
     - None for the margin: the stab bench gives the out loop 65 deg or
       more at codes 0 and 7 at every corner. The slow travel is real:
       settling at ss_cold is 28.6 us (pending)
     - stab.cmfb_pm_deg at codes 0 and 7 and tran.settle_us at every corner
       in CI
   * - A2
     - The replica's trim sources (0.6/9.6), its 6 x 6 mirrors and the servo
       inputs together may exceed the 0.5 % comparison budget, so that part
       of the 30 samples miss 0.8 dB
     - medium
     - Larger, degenerated replica sinks and sources with a smaller trim
       share
     - flatness_mismatch in CI; ``make review`` mismatch run. Open
   * - A3
     - Reference branches added by the change (fixed-sink copies, vref, the
       replica's fixed-part bias) may take the supply at code 7 over 300 uA
     - high
     - No change: the tran bench gives 284.7 uA at code 7, tt, on the
       schematic with every branch of the change
     - tran.idd_ua at tt in CI
   * - A4
     - At power-up the holds move the charge of the servo and sense gates
       into vcm, which the I/Q twin shares; estimated 65 to 95 uA a copy
       against the pin's 1 uA budget
     - medium
     - Wells of the sense and servo pairs on their own sources, or holds to
       a local copy of vcm behind a poly resistor
     - Not run: a power-up of two apf_top sharing vcm through a source
       impedance. Open, and named in the datasheet's integration notes
   * - A5
     - The RC timers spread with res, cap, temperature and ramp time; at an
       early corner holdb may fall before VC has reached vref, and a slow
       supply ramp is not covered
     - medium
     - Start the holds from a supply-valid detector or from apf_ctrl's rst_n
     - ``make crossings`` (settle_us at each crossing); ramps of 5 to 100 us
       not run. Open. apf_ctrl's ready (1025 clocks after rst_n, 20.5 us at
       50 MHz) does not cover the 28.6 us power-up at ss_cold, and the
       datasheet asks the receiver to hold rst_n until its supply is valid
   * - A6
     - A code change in operation draws the switched groups' gate charge
       from VC through the gate inverters; an estimated 0.2 to 0.4 V dip
       cuts the triodes off for about 1 us
     - medium
     - None: the servo restores VC within 1 mV in 11 to 15 us, inside the
       1024 clocks (20.48 us at 50 MHz) before apf_ctrl raises ready. A
       buffer on VC for the triode gates stays the remedy should a faster
       ready be wanted
     - ``codestep`` review run at tt and ss_cold, schematic: excursion -287
       and -256 mV on a step from code 2 to 7, settled in 10.9 and 11.8 us;
       ff_hot not run (Review runs, "Code steps in operation")
   * - A7
     - The b loop on the R3 mid-point adds a pole of R_M/2 and the mid-point
       capacitance, lowest at code 0
     - medium
     - Keep the mid-point sense with its pole in the loop budget; the b loop
       shows 64.6 deg or more, and C is sized on the extracted core
     - stab.cmfb_pm_deg of the b loop at codes 0 and 7 in CI; ac.f0_code0_mhz
       (0.492 MHz at tt, extracted)
   * - A8
     - The replica's output conductance differs from two slices' worth, so
       \|H(0)\| and \|H(inf)\| move apart at ff_hot
     - low
     - Give the replica's sinks and sources the unit's output conductance
       per unit of current
     - ac gain_lf_db and gain_10mhz_db at ff_hot in CI
   * - A9
     - The CM loops, the servo and their routes stay on the schematic and out
       of the reported area
     - low
     - Draw the loops in the core, or extract the top level
     - Open: the drawn core holds the two sections, the replica and C only
   * - A10
     - The tap ratio leans towards ff_hot where the plan takes c at tt
     - low
     - Recorded in the servo cell's comment with the low-band gains it gives
     - ac.gain_lf_db at every corner in CI
   * - X1
     - ss, 85 C, 1.71 V: flatness 0.855 dB, the replica missing the unit's
       pair loss and rep sitting 12 to 17 mV high
     - medium
     - Rep loop on the taps, replica drain resistors, string re-centred
     - ``make flatness``; flatness in ``signoff/apf_crossings.toml``
   * - X2
     - ff, -40 C: servo_pm 47 to 50 deg, Miller zero above the replica pole
     - medium
     - Rz 320 um
     - servo_pm in ``signoff/apf_crossings.toml``; ``make crossings``
   * - X3
     - Documents overstated settling, code 2 as nearest 1 MHz, matched noise
       and the code-step pull
     - low
     - Reworded with the failing cases and the mismatch spread
     - None, wording only
