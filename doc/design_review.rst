Design review
=============

The architecture was reviewed before any circuit was designed. The reviewers had
the specification and the plan only, worked concrete cases by hand, and reported
faults they could show. A second reading of the plan and the specification later
added three cases (S1 to S3). No simulation was part of either review. Each row
below names the test or run that covers it and whether that test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At the end of period 4, the N pair's output switches, the steering and the
       register update move on the edge that ends P2's sample. If they lead P2's
       gate switch by 100 ps, 60.6 uA slews bus_p and the P2 gate moves the held
       current by about 1.2 uA.
     - serious
     - Every memory gate switch and its dummy open at least 2 ns before any other
       switch, steering change or register update on the same edge. The glue
       delays everything but the gate switches.
     - ``edges`` bench and its rows edge_gate_lead (at least 2 ns), edge_break
       (at least 3 ns), edge_glitches and edge_logic at every corner. Exists;
       edge_logic misses at ss_cold and is listed in signoff/pending.
   * - R2
     - Switches passing 0.6 to 1.0 V have little drive at ss_cold. The gate switch
       is a second pole of the sampling loop.
     - serious
     - Transmission gates of low-threshold devices on every memory gate (2 um
       each side), sampling loop budgeted as second order.
     - ``loop_copier_n`` and ``loop_copier_p`` measure the sampling loop of both
       copiers at 10 and 50 uA. Exists.
   * - R3
     - The 10-bit error budget undercounted gain and pin loss and had no margin.
     - serious
     - New budget with 0.4 LSB margin, 20 nA copy offset and 20 nA copy slope
       per copy, iref pin at most 0.3 V.
     - ``copier_n`` and ``copier_p`` print copy_offset_na and copy_slope_na;
       ``sources`` prints the iref pin voltage. Exist.
   * - R4
     - Comparators sensing the bus see the switch drop, so the 35 uA threshold
       falls towards 27 uA and the residue runs away.
     - serious
     - The comparators sense sns, the output node of copier 1 of the sampling
       pair, against replica copier cores.
     - ``threshold`` bench and its row threshold_systematic (at most 1 uA).
       Exists.
   * - R5
     - A steered source on the sampler's own rail had only 50 mV of headroom at
       a 10 uA sample at ss_cold.
     - serious
     - Sources use the copier's own regulated-cascode topology, so they share its
       headroom.
     - ``sources`` prints the Ib source's error and ``calsrc`` each calibrated
       cell's change at the bus voltage of a 10 uA sample. Exist; the Iref
       source cell misses at ff_hot, which is listed in signoff/pending.
   * - R6
     - An input at 0 or 40 uA drives the residue out of range and cuts off a
       copier, which then starts the next word from far away.
     - serious
     - Presets: P1 and P2 sample the idle Ib sink together in cycle 0, and N1 and
       N2 sample the Ib source together in period 20.
     - The phase sequence of every converter bench carries the presets. The
       ``adc_range`` bench follows in release 2 and is pending.
   * - R7
     - The input pin stepped by 70 to 160 mV at cycle 0 because the dump diode
       carried less current than the memory.
     - moderate
     - The input dump diode carries Iin plus 10 uA from refsrc.
     - ``adc10`` prints input_pin_step_mv. Exists.
   * - R8
     - An idle N copier parked at vdd leaks 55 nA of held current in 250 ns at
       ff_hot.
     - moderate
     - Idle outputs park on dump diodes of the other type, so the drain stays
       near the bus voltage.
     - ``copier_n`` and ``copier_p`` print droop_na over 750 ns. Exists.
   * - R9
     - Ten whole-converter transients at 15 minutes each did not fit the CI time.
     - moderate
     - Each whole-converter transient must take at most 7 minutes on one core.
     - CPU time of every bench in the README, from a clean run. Exists.
   * - S1
     - The reference master could rest at zero current after a slow supply ramp,
       because every bias is mirrored from it.
     - serious
     - The master's amplifier takes its tail current from vdd through a kit
       resistor and stays on during power-down.
     - ``sources`` bench ramps vdd over 100 us from zero; its row
       master_startup holds the master at 19.5 uA or more at every corner.
       Exists.
   * - S2
     - No mismatch run covers the comparator thresholds. A 30 mV latch offset
       moves the 35 uA threshold to 41.6 uA and gives a 26 LSB error.
     - serious
     - A fixed-seed mismatch run of the threshold bench at the worst corner with
       a row on the 2.5 uA budget.
     - Not built yet; listed in signoff/pending.
   * - S3
     - A 10-bit word that follows a 6-bit word starts on biases that were off for
       periods 12 to 19.
     - serious
     - Sources recover within 400 ns of pd falling; adc10 precedes words at 0.95
       and 39.05 uA with a 6-bit word.
     - ``sources`` and its row source_recovery (at most 400 ns); ``adc10``
       converts 0.95 uA after its 6-bit calibration word and 39.05 uA after a
       6-bit word at 20.30 uA, and both codes count in code_error10_lsb.

Review of release 1
-------------------

Release 1 was reviewed against the specification with its benches and figures in
hand. The reviewers re-ran benches with changes of their own (a narrowed switch, a
dead master, mismatch seeds) and reported what the figures could not show.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The sampling-loop probe sat across the memory gate switch, so a switch cut to
       w=0.42 l=1 left the measured margin unchanged.
     - serious
     - A 150 Ohm poly resistor between the sense node and the gate switch, where the
       loop benches now break the sampling loop.
     - ``loop_copier_n`` and ``loop_copier_p`` at every corner. The narrowed switch
       gives 32 degrees at 50 uA, ss_cold (design notes, sampling loop measured
       around its gate switch).
   * - V2
     - The steered Iref and Ib currents were mirrors, and three mismatch seeds of
       adc10 gave 19, 78 and 14 LSB.
     - serious
     - Calibrated cells for the Iref sink, Iref source and Ib sink (C1 to C6).
     - ``calsrc`` and ``make mismatch``; see C1 to C6.
   * - V3
     - master_startup read the bench source's own current and passed with a dead
       master.
     - serious
     - The row reads the input dump current, a mirror of the master, and a second
       row the pin voltage that the master regulates.
     - ``sources`` rows master_startup (10.01 uA worst, at least 9.5) and
       master_startup_pin (0.213 V worst, at most 0.3), schematic, in the clean CI
       run of commit 35a75b5; the planted fault_circuit (a dead master) is caught by
       master_startup_pin in the same run.
   * - V4
     - copier_n's copy offset was 65 nA at ff_hot, and both slopes exceeded 20 nA.
     - moderate
     - Causes found in the net charge of the gate switch, the coupling of the
       memory gate to the switch's sense-side stripe, the leak of the low-threshold
       PMOS half of copier_n's dump switch at ff_hot, the copier benches' input
       step on the gate switch edge, and the gs to mg coupling, which turns the
       level-dependent output swing into a slope. copier_n has a 1 um gate switch, a
       standard-threshold dump PMOS, a lower memory gate bar (gs to mg 0.32 fF from
       0.40 fF) and dummies of 0.46 and 0.52 um, and the benches step their input
       halfway into a drive period. The copier benches run gear steps with trtol=1,
       because with the default step control the ff_hot slope was 15 nA from its
       converged value.
     - Rows copy_offset_n (5.6, -6.6 and 15.9 nA at tt, ss_cold and ff_hot) and
       copy_slope_n (-10.9, -17.6 and -17.2 nA) are met, copy_offset_p too (9.4 nA
       worst), and copy_slope_p misses (-38.4, -37.6 and -29.0 nA), ``signoff sim``
       of the working tree of main after the merge of branch trim, 2026-12-23. The
       miss is listed in signoff/pending with its attempts in the design notes.
   * - V5
     - The loop benches kept the previous loop's margin for a loop without a 0 dB
       crossing.
     - moderate
     - The margin is cleared for every loop, and a loop without a crossing prints a
       note and no figure.
     - ``loop_copier_n``, ``loop_copier_p``.
   * - V6
     - edge_logic missed at ss_cold, and the register clocks came from RC ramps.
     - moderate
     - The miss was a step-size error of the bench, which now runs gear steps of at
       most 0.5 ns; the register clock passes a kit clock buffer.
     - ``edges`` edge_logic 0 at tt, ss_cold and ff_hot (schematic, clean CI run of
       commit 35a75b5).
   * - V7
     - CI took 276 core-minutes.
     - moderate
     - Shorter copier and threshold benches; the CPU time of every bench is in the
       README.
     - README, bench CPU time: 367 core-minutes in the clean CI run of commit
       35a75b5, still over the 200 and listed in signoff/pending.
   * - V8
     - The comparator trip points spread with a sigma of 1.0 to 1.6 uA in mismatch.
     - serious
     - Not fixed yet. Larger mirror units cut the spread of the 35 uA trips to a
       sigma of 0.9 to 1.4 uA, not enough (design notes).
     - Rows threshold_mismatch_n35, _n25, _p35 and _p25 over 30 seeds at ss_cold,
       -20 and 85 C; listed in signoff/pending.

Review of the calibrated cells
------------------------------

The plan's change to calibrated Iref and Ib cells was reviewed before the cells were
built. The figures in the last column are ``signoff sim`` runs of the cells of commit
88ed4ea (``calsrc`` at each corner, 30 seeds at ss_cold).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A refresh in periods 1 to 4 would hold the master while cycles 0 and 1 use
       the Ib source at full and half weight.
     - serious
     - Refresh in periods 5 to 10; the master within 0.4 % by period 7 and 0.05 %
       by period 9.
     - ``calsrc`` rows calsrc_master_p7 (-0.10, -0.15 and -0.21 % at tt, ss_cold,
       ff_hot) and calsrc_master_p9 (at most 0.001 %).
   * - C2
     - The first word after power-up runs on empty cells.
     - serious
     - One calibration word after power-up, its code not valid; every converter
       bench converts it first and does not judge it.
     - ``adc10``, ``adc6``, ``adc10_8mhz``, ``adc_power``, ``adc_range`` and
       ``edges``; the controller's bench follows in release 3.
   * - C3
     - The thresholds sit at fixed currents, so the Ib source's absolute error adds
       to the comparator's.
     - serious
     - Ib within 2 uA at three sigma, beside the comparator's 2.5 uA.
     - Row calsrc_ib_abs: 2.64 uA at three sigma, missed and listed in
       signoff/pending; the comparator's rows threshold_mismatch_* miss as well (V8).
   * - C4
     - A plain copier input sits near 0.7 V at ss_cold, so the pin loses 0.18 %.
     - moderate
     - The Iref sink cell holds its memory drain at an internal reference through
       an amplifier, and the pin feeds the cascode drain.
     - Row calsrc_pin: 0.207, 0.189 and 0.222 V (at most 0.3).
   * - C5
     - The budget's new lines were undercounted and the cells' droop had none.
     - moderate
     - Gain 0.1 %, source against sink 0.05 % and 10 nA, droop 5 nA.
     - Rows calsrc_gain (-0.046, +0.088, -0.067 %), calsrc_source (at most
       0.025 %), calsrc_offset (at most 3.2 nA) and calsrc_droop (2.4 to 3.4 nA) at
       the three corners. In mismatch the gain and source rows miss (design notes,
       calibrated cells in mismatch).
   * - C6
     - The cells lengthen adc10, and only converter mismatch runs would prove them.
     - moderate
     - A short cell bench in CI and ``make mismatch`` outside it.
     - ``calsrc`` runs 33 times in CI; ``make mismatch`` codes are in the README.

Review of release 2
-------------------

Release 2 was read as a designer would, with its netlists, benches, layout scripts,
extracted netlists, design notes and pending list, and single benches of its main were
run with inputs and word orders of the reviewers' own (copier pairs extracted). The
runs that cover each row are ``signoff sim`` runs of the commits named, and the clean
CI run of this release (run H, README).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - One calibration word refreshed only cells b. Cells a served that word empty,
       were driven to the rails and served the second valid word after one refresh
       from there. At ss_cold ``adc_range`` gave 0, 0, 1023, 997 for 0, 0.95, 45 and
       39.05 uA (24 LSB), and four other DC inputs put the second valid word of
       ``adc10`` 11 LSB low.
     - serious
     - The calibration word refreshes both cell sets, with the copiers parked and
       every cell on its dump (new coarse input cal, cell steering enable in the
       glue, also low in power-down). Design notes, empty cells served the first
       valid words.
     - ``adc_range`` at ss_cold gives 0, 24, 1023, 996 (3 LSB) and ``adc10`` at
       ss_cold 2 LSB with 10.30 and 0.95 uA as the first two valid words (commit
       edf2141); range_recovery 2 LSB at both corners and codes10 2 LSB at every corner
       in run H. ``calsrc`` refreshes each kind of cell from empty and judges it.
       ``edges`` runs the second half of the calibration word.
   * - X2
     - The Ib sink copies the Ib source at ibr (about 0.74 V) while the source is used
       on bus_p near 1.6 V at ff_hot. With 24 MOhm of output resistance that is about
       37 nA against the 10 nA of the budget, and the row read the source at vdd/2.
     - serious
     - See the design notes on the Ib source's output resistance.
     - ``calsrc`` reads the Ib source and the Ib sink against it on buses at the P
       sample voltages of 10 and 48 uA, row calsrc_offset (-3.9 to -1.2 nA in run H,
       limit 10). The Ib source's output resistance reaches 1 GOhm only at ss_cold
       (596 MOhm at tt, 20 MOhm at ff_hot at the 10 uA sample), listed as
       ib_source_rout.
   * - X3
     - 39.05 uA converts 7 LSB high at ff_hot while every block row passes. No row
       sees two copies summed into one sample, the park-then-drive sequence, the cells
       on the bus or samples of 48 to 58 uA.
     - serious
     - A bench of one residue cycle as the converter runs it, and the split of
       copiers from cells with ideal Iref and Ib (design notes, code errors at
       ff_hot).
     - ``cycle`` at every corner (row residue_cycle, 159.6 nA at ff_hot in run H, 40.2 nA
       with the copier bias ports of W1); codes10 2 LSB at every corner in run H after
       the 2 pF master gate capacitor.
   * - X4
     - The 6-bit supply ratio was 79.5 % against 80 %, and refsrc drew 123 uA in
       power-down.
     - moderate
     - refsrc's transfer mirror, dump feed and replica feeds are off in power-down,
       and the amplifier loads take the gated biases (design notes, refsrc biases
       left on through the 6-bit power-down).
     - ``adc_power`` at tt, supply_ratio6 75.9 % in run H; the supply current of
       each block is in the README.
   * - X5
     - CI took 283 core-minutes in run G, which misses CI's 120 minutes on a 2-core
       machine.
     - serious
     - make test runs at most four simulations at once (design notes, make test over
       its CPU budget).
     - Run H took 327 core-minutes of make test (283 in run G); not met, listed in
       signoff/pending as ci_cpu with the attempts in the design notes.

Review of the calibration word
------------------------------

The fix of X1 was reviewed before it was built, against the specification, the plan
and the glue, calsrc and phase schedule as changed. The coarse levels of the
calibration word were printed from the schedule and the steering equations applied to
them period by period, and the edge checker's tests were run with the new enable term
removed. No simulation was part of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - The second Ib sink refresh, first planned in periods 16 and 17, overlapped the
       Ib source's use on bus_p in period 16 (odd, pre_n low), so cell a of the Ib
       sink followed bus_p and had one period left to settle.
     - serious
     - The second refresh set runs in periods 13 to 18, the even cycles 6 to 8, where
       the Ib source is free, as in every other word.
     - Unit tests of the schedule (rf3 never with first, pre_n or odd, in any word)
       and of the edge checker, which counts iso_r with iso_n or iso_p as a logic
       error; ``edges`` at every corner.
   * - Y2
     - No gating bench judged a 10-bit first valid word, which after the change is
       the word served by the cells refreshed from empty in the calibration word.
     - serious
     - ``adc10`` converts 39.05 and 0.95 uA as its first two valid words, and 0.95
       and 39.05 uA after 6-bit words.
     - ``adc10`` at every corner.
   * - Y3
     - With the cells on their dumps the copiers ran away through the calibration
       word, doubling J every cycle to the rails, so every preset started the first
       valid word from saturation.
     - moderate
     - The copiers stay parked, and the input and the Ib source on their dumps,
       through the calibration word until the N preset of its period 20.
     - Unit test of the schedule; ``adc10`` and ``adc_range`` at every corner.
   * - Y4
     - cal was low until the first clock edge, so with every coarse input low the Ib
       sink cell sat on bus_n while every copier was parked.
     - minor
     - cal starts high at power-up, as word does. The controller must drive cal high
       while reset is asserted.
     - Phase files of the converter benches; the controller's reset test follows.
   * - Y5
     - The new gating had no check that could fail: the edge checker's tests passed
       with the cal term removed, and ``edges`` held cal high only in a period with
       no cell steering.
     - moderate
     - A unit test with cal high while steering terms are high, with a known answer,
       and ``edges`` starting in period 11 of the calibration word, with its second
       refresh set and both word toggles.
     - ``tests/test_edge_order.py`` fails with the cal term removed; ``edges`` at
       tt, ss_cold and ff_hot gives edge_logic 0 (commit edf2141).
   * - Y6
     - ``adc10`` measured its input pin step at cycle 0 of the 6-bit lead-in word
       instead of a 0.95 uA word.
     - minor
     - The measures moved to cycle 0 of the first 0.95 uA word.
     - ``adc10`` prints input_pin_step_mv at 0.95 uA.

Review of the longer Iref source refresh
----------------------------------------

The four-period rf2 of the calibration word was reviewed after it was drafted and before
it was committed, against the specification, the plan, the glue, calsrc and the phase schedule. The review
read the circuits, ran the unit tests on a copy with three wrong schedules planted, and
ran ``calsrc`` (schematic) at ss_cold, nominal only, with its times shifted by 800 ns
and its reference at 0.5 and 1 pF, on the working tree of the change. It ran no ``adc10``, ``edges``, tt, ff_hot, mismatch or 8 MHz case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Z1
     - After power-up both Iref source cells held 12 % low: refreshed from a gate above
       vdd, they still rang when rf2 ended, so at ss_cold the first valid word read
       39.05 uA as 1023.
     - serious
     - rf2 takes four periods in the calibration word.
     - ``adc10`` at every corner, 39.05 uA first, with a 1 us ramp and 1 and 2 pF sources.
   * - Z2
     - With the reference at 1 pF, ``calsrc`` shifted to the converter's timing gives
       calsrc_empty_gain -0.1016 % (limit 0.1 %), 0.5 pF gives -0.045 %: the pin still
       moves when the empty Iref sink cell's two-period refresh ends.
     - moderate
     - None yet. rf1 keeps two periods; ``calsrc`` keeps the 0.5 pF of the plan, so no
       gating row sees it. A longer rf1 in the calibration word moves the toggle.
     - Listed in signoff/pending as calsrc_pin_1pf.
   * - Z3
     - ``calsrc`` starts its empty P cell at vdd, not from the gate above vdd that the
       converter leaves, so its empty-source rows pass with two periods or four.
     - moderate
     - None yet; ``adc10`` at every corner is the only gate on this case.
     - Listed in signoff/pending as calsrc_empty_state.
   * - Z4
     - Wrong ordinary schedules (rf2 in periods 6 to 8, rf1 in 5 to 7, rf2 in 8 and 9)
       passed every unit test.
     - minor
     - Unit tests: rf1 never with rf2 or rf3, ordinary words at two periods a step, and
       calibration refreshes that end together before each toggle.
     - ``tests/test_phases.py``. The edge checker still takes its expected levels from
       the rf inputs it sees.
   * - Z5
     - At 8 MHz four periods last 500 ns, the time that failed at 4 MHz.
     - minor
     - None; the stretch row gates nothing, and ``adc10_8mhz`` keeps its 0.95 uA first
       word and 200 ns ramp.
     - Not run.
   * - Z6
     - The plan says a refresh settles from empty within its two periods, and gives
       0.5 and 1 pF for the reference and input, where ``adc10`` now uses 1 and 2 pF.
     - minor
     - The project's documents give the exception; the plan is not the project's to
       change.
     - Documentation.

Review of the copier bias hold
------------------------------

The copier bias ports vbpc and vbnc were reviewed in their first version, with the held
nodes taken straight from vbpa and vbna, against the specification, the plan, refsrc,
the glue and the top netlist. The review ran ``cycle`` at ff_hot (also in the glue's
hold order), at ss 85 C 1.62 V and at ff 85 C 1.62 V, ``cycle`` at ss_cold with a
power-down before the word, ``sources`` at ss_cold and ``calsrc`` at ff_hot, each
nominal and against the design before the change. It ran no converter bench and no
power-up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The held nodes reconnect into vbpa after the hold, when vbpa has drifted by
       -5.9 mV, so calsrc_master_p7 at ff_hot goes from -0.178 to -0.271 % and the
       listed ff 85 C high-RC crossing (0.450 %) would grow.
     - moderate
     - The held nodes reconnect into branches of their own, mirrored from the master:
       -0.188 % at ff_hot and -0.458 % at that crossing.
     - ``calsrc`` at every corner; ``make crossings``.
   * - W2
     - With the bench's copier loads on the new ports, source_recovery at ss_cold goes
       from 225.8 to 291.0 ns (limit 400).
     - moderate
     - The same branches: 219.6 ns at ss_cold. ``sources`` puts its copier load
       estimate on vbpc and vbnc.
     - ``sources`` at every corner.
   * - W3
     - residue_cycle still missed at ss_cold (-53.8 nA) and ff_hot (51.5 nA); at
       ss_cold most of it is not the hold.
     - moderate
     - With the branches of their own it gives -48.6 and 40.2 nA. At ss 85 C 1.62 V it
       gives -50.1 nA.
     - ``cycle`` at every corner; ``make crossings``.
   * - W4
     - The first version changed only refsrc and ``cycle``, and signoff refuses a bench
       whose refsrc has other ports than its schematic.
     - minor
     - Every refsrc instance takes the two ports.
     - Every bench.
   * - W5
     - The copy error row was judged only on the copier benches, biased from bench
       units and never held, so P copies driven while the master holds erred by up to
       0.762 %FS unseen.
     - serious
     - ``cycle`` reads those copies 60 ns after sampling ends (copy_hold_p).
     - ``cycle`` at every corner.

Review of the larger N memory capacitor
---------------------------------------

A larger N memory capacitor, proposed for the residue error at the slow corner, was
reviewed before it was kept. The review read the specification, the plan, the design
notes and the change, and ran ``cycle`` at the three signed corners and at the five
crossings, ``copier_n`` at ss_cold, ff_hot and three crossings, ``loop_copier_n`` at
ss_cold and ss -20 C 1.62 V with low res and cap, LVS and DRC of copier_n, and a fit of
the memory gate's settling at ss 85 C 1.62 V, each on the product and on the change, with
the copier pairs extracted and the other blocks on their schematics.
It ran no converter bench, no ``threshold``, ``calsrc`` or ``copier_p``, and stopped the
copy mismatch sweep after 13 of its 30 seeds.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The kit's MIM generator draws no side above 30 um, so 24 by 36 um was drawn as
       24 by 30 um and LVS failed on both capacitors.
     - serious
     - Capacitor sides of at most 30 um; 30 by 30 um was drawn next and passed LVS.
     - ``signoff run signoff/copier_n.toml``, lvs.
   * - V2
     - At ss -20 C 1.62 V with low res and cap the kit's MIM has 1.78 against
       2.23 fF/um2 at ss_cold, and residue_cycle reads -73.8 nA on the product, -66.5 nA
       with 24 by 30 um and -59.8 nA with 30 by 30 um.
     - serious
     - None. The capacitor is not the repair; the crossing is listed as crossing_cycle.
     - ``cycle`` at that crossing.
   * - V3
     - At ff 85 C 1.98 V with high res and cap residue_cycle goes from 48.6 nA on the
       product to 49.9 nA with 24 by 30 um and 51.8 nA with 30 by 30 um, and
       copy_slope_n at ff_hot from -18.0 to -18.5 and -19.9 nA.
     - moderate
     - The change is left out.
     - ``cycle`` at that crossing; ``copier_n`` at ff_hot.
   * - V4
     - The memory gate's settling time constant at 10 uA, ss 85 C 1.62 V, goes from 23.5
       to 24.8 ns to 26.9 to 28.0 ns with 24 by 30 um, past the plan's 25 ns.
     - moderate
     - The change is left out.
     - Fit of the ``copier_n`` transient at that crossing.
   * - V5
     - Held noise falls (11.8 to 13.6 nA rms against 12.7 to 14.7 nA), so the plan's
       reason for 1 to 1.5 pF holds, and the capacitor's comment named a value that the
       layout did not have.
     - minor
     - None needed with the change left out.
     - ``copier_n`` noise estimate.

Findings filed against the converter
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - P regulating loops under 55 degrees at 85 C with refsrc bias and the top netlist's
       bus load; 27 ideal resistors in refsrc, offsrc and calsrc.
     - minor
     - P amplifier loads at 1.9 uA; kit metal-1 probe resistors.
     - ``loop_copier_p_top``; ``make unit``.
   * - F2
     - The README gave no coarse phase schedule, so a schedule it allowed misconverted.
     - moderate
     - Phase table per word type; input source and pin voltage stated.
     - Documentation.
