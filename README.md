# cuscycleadc

cuscycleadc is a current-input cyclic analog-to-digital converter for SKY130 (sky130A). It converts 0 to 40 uA to a 10-bit word at 200 kS/s from a 4 MHz clock, or to a 6-bit word at the same rate, after which its copiers, sources and amplifier biases are powered down until the next word. It is built from switched-current copiers with regulated cascodes, in the two-pair architecture of Wang and Wey ("A 12-b, 100ns/bit, 1.9-mW CMOS Switched-Current Cyclic A/D Converter", IEEE Transactions on Circuits and Systems II, vol. 46, 1999), with redundant signed-digit (RSD) correction, so comparator errors up to a quarter of the reference current are corrected digitally. Nothing is trimmed.

## Block diagram

```
                         iref (20 uA from the chip)
                          |
                       refsrc --- vbn vbp, idump, vth_n25 vth_n35 vth_p25 vth_p35 ----+
                          | master, gate held while a cell takes the pin               |
                          v                                                            v
                       calsrc: Iref sink, Iref source and Ib sink     comparator hi (35 uA), lo (25 uA)
                          |    cells, two of each; Ib refresh         sense sns of N1 or P1
                          |    from offsrc through ibr                          | q_hi, q_lo
                          v                                                     v
   iin --> copier_n <-- bus_n <-- copier_p drives out          glue: phase drivers, steering,
           N1, N2         ^                                    refresh decode, decision
             | drives out +-- offsrc (Ib), calsrc (Iref, Ib)   registers dp, dq
             v                                                 (sky130_fd_sc_hd cells)
           bus_p --> copier_p                                            ^ coarse phases
             ^        P1, P2
             +-- offsrc (Ib), calsrc (Iref, Ib)
```

A word takes 20 clock periods: the input sample (cycle 0) and nine residue cycles of two periods each. The pair that samples alternates every cycle, copier 1 in the first period and copier 2 in the second, while the other pair holds the residue and drives twice its current onto the sampling bus. The offset source (Ib, 30 uA) and the reference source (Iref, 20 uA) are steered onto the sampling bus by the registered decision of the previous cycle.

The steered Iref source, Iref sink and Ib sink are calibrated cells in calsrc. One cell of each pair serves a whole word while the other is refreshed: the idle Iref sink from the iref pin in periods 5 and 6 (rf1, while the master holds its gate), the idle Iref source from that sink in periods 7 and 8 (rf2), and the idle Ib sink from the Ib source in periods 9 and 10 (rf3). The coarse input word toggles at the start of period 20 and swaps the cells; cells a serve while it is high. No cell holds a current after power-up, so the first word is a calibration word whose code is not valid, and the converter benches skip it. The coarse input cal is high from power-up to the end of that word. In it the copiers stay parked, the input and the Ib source stay on their dumps, every cell sits on its dump, and both cell sets are refreshed: cells b in periods 5 to 10 and cells a in periods 13 to 18, with a word toggle in period 12. Cells a then serve the first valid word and cells b the second. The glue also keeps every cell on its dump while pd is high, so no cell is ever steered onto a bus that no copier holds.

| Block | File | Function |
|---|---|---|
| copier_n | circuits/copier_n.sp | two NMOS regulated-cascode copiers, gate switches with dummies, bus, output and parking switches, input switch and input dump diode |
| copier_p | circuits/copier_p.sp | two PMOS regulated-cascode copiers with the same switches |
| refsrc | circuits/refsrc.sp | reference master with its hold switch, amplifier biases, input dump current, threshold replicas |
| offsrc | circuits/offsrc.sp | Ib source, steered onto a bus, its dump or the refresh route ibr |
| calsrc | circuits/calsrc.sp | calibrated Iref sink, Iref source and Ib sink cells, two of each, with their steering |
| comparator | circuits/comparator.sp | strobed cross-coupled latch with transmission-gate inputs, two instances |
| glue | circuits/glue.sp | phase drivers, steering decode, refresh and cell gate decode, and decision registers from sky130_fd_sc_hd cells |
| cuscycleadc | circuits/cuscycleadc.sp | top netlist |

## Results

Run G is `.ci/run` in a clean clone of commit 1cdba32 on 2026-12-23, with ../shared beside it: `make test`, which signs off signoff/copier_n.toml, signoff/copier_p.toml and signoff/cuscycleadc.toml. It exited 0 with SIGNOFF PASS for copier_n and copier_p and SIGNOFF OPEN for cuscycleadc (41 of 56 spec items passed, every failure on the pending list, the planted faults caught). Both copier pairs are drawn and every bench that instances them simulates their extracted netlists (capacitance extracted by Magic). refsrc, offsrc, calsrc, the comparators and the glue are simulated from their schematics. The corners are those of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NMOS copier pair, copy error 60 ns after sampling ends (extracted) | at most 0.4 | 0.081225 | %FS | ff_hot | 0.032997 | 0.081225 | met on the schematic |
| PMOS copier pair, copy error 60 ns after sampling ends (extracted) | at most 0.4 | 0.074575 | %FS | ss_cold | 0.041225 | 0.074575 | met on the schematic |
| NMOS copier pair, copy error in 30 mismatch samples | at most 0.6 | 0.08625 | %FS | ss_cold temp=-20 sample 14 | 0.025175 | 0.08625 | met on the schematic |
| PMOS copier pair, copy error in 30 mismatch samples | at most 0.6 | 0.182 | %FS | ss_cold temp=85 sample 12 | 0.047475 | 0.182 | met on the schematic |
| NMOS copier regulating loops, worst phase margin (extracted) | at least 55 | 59.959 | deg | ss_cold | 59.959 | 73.807 | met on the schematic |
| PMOS copier regulating loops, worst phase margin (extracted) | at least 55 | 57.636 | deg | tt | 57.636 | 61.908 | met on the schematic |
| reference source regulating loops, worst phase margin | at least 55 | 65.538 | deg | ff_hot | 65.538 | 72.532 | met on the schematic |
| offset source regulating loops, worst phase margin | at least 55 | 63.729 | deg | ff_hot | 63.729 | 71.394 | met on the schematic |
| five DC inputs, 10-bit mode, worst code error, untrimmed (transistors) | at most 6 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| five DC inputs, 10-bit mode, worst code error, untrimmed (transistors) | at most 6 | 7 | LSB | ff_hot | 1 | 7 | missed on the schematic |
| five DC inputs, 6-bit mode, worst code error, untrimmed (transistors) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| five DC inputs, 6-bit mode, worst code error, untrimmed (transistors) | at most 1 | 1 | LSB | ff_hot | 0 | 1 | met on the schematic |
| average supply power in 10-bit mode (schematic) | at most 1.8 | 1.1084 | mW | tt | 1.1084 | 1.1084 | met on the schematic |
| 6-bit average supply current over the 10-bit figure, same word rate (schematic) | at most 80 | 79.512 | % | tt | 79.512 | 79.512 | met on the schematic |
| model codes against transistor codes on the five DC inputs | at most 2 |  | LSB |  |  |  | not measured |
| 10-bit SNDR, coherent sine near 10 kHz, corner parameters and estimated noise (model) | at least 46 |  | dB |  |  |  | not measured |
| self-checking controller bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| controller outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| controller routing and DRC violations | at most 0 |  |  |  |  |  | not measured |
| controller worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| controller worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| 10-bit SNDR at the typical corner (model) | at least 52 |  | dB |  |  |  | not measured (stretch) |
| five DC inputs, 10-bit mode at 400 kS/s with an 8 MHz clock (transistors) | at most 6 | 60 | LSB | ss_cold | 37 | 60 | missed on the schematic (stretch) |
| comparator trip points against 25 and 35 uA on both sides, half the RSD margin kept for mismatch (schematic) | at most 1 | 0.2761 | uA | ss_cold | 0.2591 | 0.2761 | met on the schematic |
| memory gate switches open ahead of every other event on the same edge (phase drivers, schematic) | at least 2 | 2.742 | ns | ff_hot | 2.742 | 10.737 | met on the schematic |
| break before make between the switches of one edge (phase drivers, schematic) | at least 3 | 4.265 | ns | ff_hot | 4.265 | 10.507 | met on the schematic |
| pulses shorter than 2 ns on any switch control but the parking switches (phase drivers, schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| switch controls and registers against their equations in the middle of every period (phase drivers, schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| reference input pin voltage, which sets the loss into the bench source's 20 MOhm (schematic) | at most 0.3 | 0.21302 | V | ff_hot | 0.18436 | 0.21302 | met on the schematic |
| input dump current, a mirror of the reference master, after a 100 us supply ramp from zero (schematic) | at least 9.5 | 9.998 | uA | ss_cold | 9.998 | 10.515 | met on the schematic |
| reference pin voltage, which the master regulates, after a 100 us supply ramp from zero (schematic) | at most 0.3 | 0.21302 | V | ff_hot | 0.18436 | 0.21302 | met on the schematic |
| Ib source back within 0.05% after power-down ends, before the next input sample (schematic) | at most 400 | 231.02 | ns | ff_hot | 197.32 | 231.02 | met on the schematic |
| 10-bit code of a 0 uA input, which drives the residue below range (schematic) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| 10-bit code of a 45 uA input, above full scale (schematic) | at least 1023 | 1023 |  | ss_cold | 1023 | 1023 | met on the schematic |
| worst code error of the words at 0, 0.95, 45 and 39.05 uA, each 0.95 and 39.05 uA word right after an out-of-range word (schematic) | at most 6 | 24 | LSB | ss_cold | 7 | 24 | missed on the schematic |
| NMOS copier pair, mean copy error at 30 uA, the plan's budget for each copy (extracted) | at least -20, at most 20 | 15.93 | nA | ff_hot | -6.625 | 15.93 | met on the schematic |
| NMOS copier pair, copy error at 50 uA less that at 10 uA, the worse copier (extracted) | at least -20, at most 20 | -17.627 | nA | ss_cold | -17.627 | -10.909 | met on the schematic |
| PMOS copier pair, mean copy error at 30 uA, the plan's budget for each copy (extracted) | at least -20, at most 20 | -9.405 | nA | tt | -9.405 | -2.055 | met on the schematic |
| PMOS copier pair, copy error at 50 uA less that at 10 uA, the worse copier (extracted) | at least -20, at most 20 | -38.41 | nA | tt | -38.41 | -29.01 | missed on the schematic |
| N side trip point of 35 uA, three sigma about the mean over 30 mismatch samples, half the RSD margin (extracted copiers) | at least 32.5, at most 37.5 | 31.867 | uA | ss_cold temp=-20, 3sigma of 30 samples | 31.867 | 38.005 | missed on the schematic |
| N side trip point of 25 uA, three sigma about the mean over 30 mismatch samples, half the RSD margin (extracted copiers) | at least 22.5, at most 27.5 | 22.423 | uA | ss_cold temp=-20, 3sigma of 30 samples | 22.423 | 27.452 | missed on the schematic |
| P side trip point of 35 uA, three sigma about the mean over 30 mismatch samples, half the RSD margin (extracted copiers) | at least 32.5, at most 37.5 | 38.609 | uA | ss_cold temp=-20, 3sigma of 30 samples | 32.22 | 38.609 | missed on the schematic |
| P side trip point of 25 uA, three sigma about the mean over 30 mismatch samples, half the RSD margin (extracted copiers) | at least 22.5, at most 27.5 | 27.715 | uA | ss_cold temp=-20, 3sigma of 30 samples | 22.578 | 27.715 | missed on the schematic |
| held Iref sink cell against the bench reference, pin loss included (schematic) | at least -0.1, at most 0.1 | -0.06405 | % | ff_hot | -0.06405 | -0.03935 | met on the schematic |
| held Iref source cell against the Iref sink cell it copied (schematic) | at least -0.05, at most 0.05 | -0.03615 | % | ff_hot | -0.03615 | 0.013 | met on the schematic |
| held Ib sink cell against the Ib source (schematic) | at least -10, at most 10 | 3.25 | nA | ff_hot | -3.2 | 3.25 | met on the schematic |
| held Iref sink cell on a bus at the sense node of a 10 uA N copier sample, against the same hold at vdd/2 (schematic) | at least -0.1, at most 0.1 | -0.00875 | % | ff_hot | -0.00875 | -0.00205 | met on the schematic |
| held Iref source cell on a bus at the sense node of a 10 uA P copier sample, against the same hold at vdd/2 (schematic) | at least -0.05, at most 0.05 | -0.04465 | % | ff_hot | -0.04465 | -0.0089 | met on the schematic |
| held Ib sink cell on a bus at the sense node of a 10 uA N copier sample, against the same hold at vdd/2 (schematic) | at least -10, at most 10 | -0.95 | nA | ff_hot | -0.95 | -0.37 | met on the schematic |
| reference pin voltage while it refreshes an Iref sink cell (schematic) | at most 0.3 | 0.22809 | V | ff_hot | 0.18934 | 0.22809 | met on the schematic |
| held Iref cells' change over four periods, scaled to the longest hold of 37 periods (schematic) | at most 5 | 3.885 | nA | ff_hot | 2.1275 | 3.885 | met on the schematic |
| Ib source at the end of period 7 against period 4, after the master's hold (schematic) | at least -0.4, at most 0.4 | -0.20802 | % | ff_hot | -0.20802 | -0.093778 | met on the schematic |
| Ib source at the start of period 9 against period 4, after the master's hold (schematic) | at least -0.05, at most 0.05 | -0.0013684 | % | ss_cold | -0.0013684 | -0.00039793 | met on the schematic |
| calibrated cells' sampling loops while they refresh, their regulating loops while they hold, and the reference master's loop through its stand-in while it holds, worst phase margin (schematic) | at least 55 | 57.696 | deg | tt | 57.696 | 62.717 | met on the schematic |
| Ib source against 30 uA, three sigma about the mean over 30 mismatch samples (schematic) | at least -2, at most 2 | -2.987 | uA | ss_cold, 3sigma of 30 samples | -2.987 | 2.8305 | missed on the schematic |
| held Iref sink cell against the bench reference in 30 mismatch samples (schematic) | at least -0.1, at most 0.1 | -0.0653 | % | ss_cold sample 13 | -0.0653 | -0.01805 | met on the schematic |
| held Iref source cell against the Iref sink cell in 30 mismatch samples (schematic) | at least -0.05, at most 0.05 | 0.04715 | % | ss_cold sample 21 | -0.011 | 0.04715 | met on the schematic |
| held Ib sink cell against the Ib source in 30 mismatch samples (schematic) | at least -10, at most 10 | -2.95 | nA | ss_cold sample 12 | -2.95 | 0.14 | met on the schematic |

The table is signoff's own (build/signoff/cuscycleadc/spec/table.md). Its status column says "on the schematic" for every row, and its notes name the cells that were simulated from their SPICE netlists; copier_n and copier_p are not among them, so the rows that instance them (copy, loop, threshold and converter rows) ran on the extracted pairs. The stretch row codes10_8mhz, which gates nothing, misses by far at 8 MHz (60 LSB at ss_cold). Rows that miss are listed in signoff/pending with their figures and reasons, and the attempts made on them are in the design notes.

### Drawn copier pairs

| Pair | Script | Picture | DRC (KLayout, Magic), run G | LVS, run G | Copy error as drawn (extracted), worst in run G |
|---|---|---|---|---|---|
| copier_n | layout/copier_n.tcl | doc/img/copier_n.png | 0, 0 | match | 0.069 %FS at ff_hot (limit 0.4) |
| copier_p | layout/copier_p.tcl | doc/img/copier_p.png | 0, 0 | match | 0.119 %FS at ss_cold (limit 0.4) |

The pictures are made by scripts/layout_png.py (`make images`). Copier 1 and copier 2 of each pair come from one procedure and are mirrored, each gate switch sits beside its dummy, and the memory gates and sense nodes run clear of every switch phase line.

![copier_n](doc/img/copier_n.png)

![copier_p](doc/img/copier_p.png)

### Converter in mismatch

`make -j2 mismatch MISMATCH_JOBS=3` on the circuits of commit 35a75b5 (those of run E) ran adc10 at tt and ss_cold over five fixed mismatch seeds each, outside CI. The ideal codes are 24, 263, 519, 775, 999 and 999. Release 1, whose steered currents were mirrors, gave 19, 78 and 14 LSB over three seeds at tt.

| Corner | Seed | Codes for 0.95, 10.30, 20.30, 30.30, 39.05 uA, then 39.05 uA after a 6-bit word | Worst error (LSB) |
|---|---|---|---|
| tt | nominal | 23, 262, 518, 774, 998, 998 | 1 |
| tt | 1 | 23, 262, 518, 774, 998, 998 | 1 |
| tt | 2 | 23, 262, 518, 774, 998, 998 | 1 |
| tt | 3 | 23, 262, 518, 774, 998, 998 | 1 |
| tt | 4 | 23, 262, 518, 774, 998, 998 | 1 |
| tt | 5 | 23, 262, 517, 773, 997, 997 | 2 |
| ss_cold | nominal | 20, 261, 517, 773, 996, 996 | 4 |
| ss_cold | 1 | 20, 261, 518, 773, 997, 997 | 4 |
| ss_cold | 2 | 18, 261, 518, 773, 997, 997 | 6 |
| ss_cold | 3 | 20, 262, 517, 773, 996, 996 | 4 |
| ss_cold | 4 | 23, 262, 518, 773, 997, 997 | 2 |
| ss_cold | 5 | 23, 261, 517, 773, 996, 996 | 3 |

Every seed is within the 6 LSB of codes10. The worst, seed 2 at ss_cold, is at the limit: 0.95 uA converts to 18 instead of 24. `make mismatch` has not been run again on the circuits of run G, in which the calibrated cells, refsrc's mirror units and the copier_n dummies have changed.

### Supply current of each block

The table gives the average supply current of each block at tt in `adc_power` (`signoff sim signoff/cuscycleadc.toml adc_power --corner tt --samples 0` on commit 1de3980, copier pairs extracted, the other blocks on their schematics). The 10-bit figure is the average over the two 10-bit words (0.95 and 39.05 uA). The power-down figure is the average over the last 1.7 us of the power-down of each of the two 6-bit words, which leaves out the first 250 ns while the blocks switch off.

| Block | 10-bit (uA) | Power-down (uA) |
|---|---|---|
| copier_n | 19.4 | 0.0 |
| copier_p | 59.6 | 0.0 |
| refsrc | 277.5 | 59.2 |
| offsrc | 68.3 | 0.1 |
| calsrc | 122.0 | 129.5 |
| comparators (both) | 3.7 | 4.2 |
| glue | 39.6 | 19.9 |
| Sum of the blocks | 590.0 | 212.8 |
| vdd source | 590.0 | 212.8 |

In the same run power10 was 1.113 mW and supply_ratio6 75.7 %. In power-down, refsrc keeps the master and its amplifier, the transfer amplifier, the pin reference (vpin) and the always-on biases vbpa and vbna, which the calibrated cells need to hold their currents. calsrc draws more in power-down than in operation, because every cell is steered to its dump, so each held current flows from the supply.

`adc_power` simulates benches/adc_power_top.sp, a copy of the top netlist that `make phases` generates from circuits/cuscycleadc.sp with a 0 V ammeter in the supply line of each block instance (scripts/metered_top.py). `make test` fails if the committed copy differs from its generator's output, so the copy always matches the top netlist. The deck prints one line for each block (for example `block_current_ua refsrc 10bit=277.478 pd=59.154`) and lines for the sum of the blocks and the vdd source, so you can rebuild the table from the log of any `adc_power` run. The ammeters and the eight saved currents leave the run's cost unchanged (153468 Newton iterations on commit be5cacb, 153524 on commit 1de3980).

### Crossings

The crossing runs document holds every figure of each block's shortest bench at the crossings of the specification's ranges that the signed corners leave out (`make crossings`).

## Running it

You need the tools of the chip machine: ngspice, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), the sky130A kit under `$PDK_ROOT`, Python 3 and the project's sign-off command `signoff`, which judges every figure against the specification's limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands on the pending list in signoff/pending.

```
make layout     # draw both copier pairs with Magic, GDS under build/gds/
make convert    # the five inputs at typical, 10-bit and 6-bit, ending with a table of codes and errors
make test       # unit tests, the drawn pairs, then signoff run on every configuration in signoff/
make -j2 mismatch   # adc10 over five mismatch seeds at tt and ss_cold, outside CI
make crossings  # each block's shortest bench at the crossings of the ranges, outside CI
make images     # layout pictures for the documents
```

`make convert` prints one line a step and writes each tool's log under build/convert/ (layout.log, adc10.log, adc6.log). It exits 0 whenever the converter ran, even though `signoff sim` itself exits non-zero while a row of the next release (model_agree) is not measured, and it ends with a table of the inputs, codes, ideal codes and errors of both modes. It fails only if a bench gave no decisions to rebuild.

`.ci/run` installs what it uses and runs `make test`, which runs at most four simulations at once (`SIGNOFF_JOBS`, fewer on a machine with fewer cores). The phase sources of the benches in benches/phases/ are generated by scripts/phases.py, and the metered copy of the top netlist that `adc_power` uses by scripts/metered_top.py (`make phases`); `make test` regenerates them and fails if they differ from the committed files.

## Bench CPU time

`make test` in run G took 283 core-minutes (16861 s user and 111 s system time of `.ci/run` and its children, by /usr/bin/time) and 37 minutes of wall time on 8 cores. That is over the 200 core-minutes that a 2-core CI machine needs (design review finding V7) and is listed in signoff/pending as ci_cpu. Run F (commit 9613bc5, the same day) took 251 core-minutes. Between the two runs the copier benches moved to 1 ns steps with trtol=1, about a third less CPU a run, and the glue gained one delay stage for the register clock; the benches whose circuits barely changed (loop_copier_p, for example, 14 and 12 s in run F against 17 and 16 s in run G) also ran 20 to 30 % longer in run G, so part of the rise comes from the machine. The attempts on the budget are in the design notes (make test over its CPU budget).

Minutes of wall time of each run of signoff/cuscycleadc.toml in run G, from the run folders (run.log.cmd to run.log). The machine ran 8 simulations on its 8 cores, so each figure is above the run's CPU time on one free core. On a free core, adc10 takes about 8 CPU minutes, adc6 about 6.6, adc_range about 6.1, adc_power about 5.8, edges about 1.8, threshold about 0.65, calsrc about 0.45 and a copier bench about 0.3 (signoff sim, 2026-12-23). The configurations of the copier pairs took 1 to 2 minutes each.

| Bench | tt | ss_cold | ff_hot | mismatch samples (ss_cold) | Sum |
|---|---|---|---|---|---|
| adc10 | 15.3 | 16.0 | 15.3 |  | 47 |
| adc10_8mhz | 12.1 | 10.6 | 9.9 |  | 33 |
| adc6 | 11.0 | 11.8 | 11.2 |  | 34 |
| adc_power | 10.8 |  |  |  | 11 |
| adc_range |  | 8.6 | 7.8 |  | 16 |
| calsrc | 0.6 | 0.5 | 0.5 | 30 runs, 0.50 each | 16 |
| copier_n | 0.4 | 0.5 | 0.4 | 60 runs, 0.37 each | 24 |
| copier_p | 0.4 | 0.4 | 0.5 | 60 runs, 0.36 each | 23 |
| edges | 2.6 | 2.6 | 2.8 |  | 8 |
| loop_calsrc | 1.0 | 0.8 | 0.8 |  | 3 |
| loop_copier_n | 0.3 | 0.3 | 0.3 |  | 1 |
| loop_copier_p | 0.3 | 0.3 | 0.3 |  | 1 |
| loop_offsrc | 0.4 | 0.5 | 0.3 |  | 1 |
| loop_refsrc | 0.5 | 0.6 | 0.4 |  | 2 |
| sources | 0.7 | 0.8 | 0.5 |  | 2 |
| threshold | 0.9 | 1.0 | 0.9 | 60 runs, 0.90 each | 57 |
| all runs of signoff/cuscycleadc.toml | | | | | 277 |

The residue cycle bench (cycle), which came after run G, takes about 1.2 CPU minutes a run at each of the three corners (66 to 70 s of user time for `signoff sim`, extraction of both pairs included).

## Documents

- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/design_notes.rst: design failures met so far, with cause and fix.
- doc/crossings.rst: each block's shortest bench at the crossings of the specification's ranges.
- signoff/pending: every figure not yet met and every part not yet built, with its reason.
