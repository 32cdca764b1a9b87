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
     - ``sources`` bench prints each source's error at the bus voltage of a
       10 uA sample. Exists; the errors meet their targets at tt but not at
       ss_cold and ff_hot, which is listed in signoff/pending.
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
