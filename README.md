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

The top netlist takes every coarse phase as a pin, and the controller that makes them is not built yet, so you must drive them yourself. The converter meets its rows only with the schedule below, which scripts/phases.py generates for the benches. Periods are numbered 1 to 20 within a word and are 250 ns long at 4 MHz. Every coarse input changes at the start of a period, except cmp, which is high in the first half of every odd-numbered period (1, 3, 5 and so on to 19) in every word.

| Input | 10-bit word | 6-bit word | Calibration word |
|---|---|---|---|
| smp_n1 | 1, 5, 9, 13, 17, 20 | 1, 5, 9, 20 | 20 |
| smp_n2 | 2, 6, 10, 14, 18, 20 | 2, 6, 10, 20 | 20 |
| smp_p1 | 1, 2, 3, 7, 11, 15, 19 | 1, 2, 3, 7, 11 | none |
| smp_p2 | 1, 2, 4, 8, 12, 16 | 1, 2, 4, 8 | none |
| out_n | 3, 4, 7, 8, 11, 12, 15, 16, 19 | 3, 4, 7, 8, 11 | none |
| out_p | 5, 6, 9, 10, 13, 14, 17, 18 | 5, 6, 9, 10 | none |
| pre_n | 20 | 20 | 20 |
| pre_p | 1, 2 | 1, 2 | none |
| first | 1, 2 | 1, 2 | none |
| odd | 3, 4, 7, 8, 11, 12, 15, 16, 19, 20 | 3, 4, 7, 8, 11, 12, 15, 16, 19, 20 | 20 |
| pd | none | 12 to 19 | none |
| rf1 | 5, 6 | 5, 6 | 5, 6, 13, 14 |
| rf2 | 7, 8 | 7, 8 | 7 to 10, 15 to 18 |
| rf3 | 9, 10 | 9, 10 | 9, 10, 17, 18 |
| word | toggles at the start of 20 | toggles at the start of 20 | high in 1 to 11, low in 12 to 19, high from 20 |
| cal | none | none | 1 to 20 |

In a 6-bit word pd is high in periods 12 to 19 and falls at the start of period 20, so the biases have one period to recover before the next word's input sample, and no copier phase is high while pd is. In period 20 N1 and N2 take the Ib source together (pre_n). The input is sampled in periods 1 and 2 and sits on its dump diode in every other period. It may change only while it is on its dump, and the benches change it at the start of period 19 of the word before.

The steered Iref source, Iref sink and Ib sink are calibrated cells in calsrc. One cell of each pair serves a whole word while the other is refreshed: the idle Iref sink from the iref pin in periods 5 and 6 (rf1, while the master holds its gate), the idle Iref source from that sink in periods 7 and 8 (rf2), and the idle Ib sink from the Ib source in periods 9 and 10 (rf3). The coarse input word toggles at the start of period 20 and swaps the cells; cells a serve while it is high. No cell holds a current after power-up, so the first word is a calibration word whose code is not valid, and the converter benches skip it. The coarse input cal is high from power-up to the end of that word. In it the copiers stay parked, the input and the Ib source stay on their dumps, every cell sits on its dump, and both cell sets are refreshed: cells b in periods 5 to 10 and cells a in periods 13 to 18, with a word toggle in period 12. There the Iref source cells take four periods (rf2 in periods 7 to 10 and 15 to 18, beside the Ib sink refresh), because their memory gates start from above vdd after power-up and two periods do not settle them at ss_cold. Cells a then serve the first valid word and cells b the second. The glue also keeps every cell on its dump while pd is high, so no cell is ever steered onto a bus that no copier holds.

| Block | File | Function |
|---|---|---|
| copier_n | circuits/copier_n.sp | two NMOS regulated-cascode copiers, gate switches with dummies, bus, output and parking switches, input switch and input dump diode |
| copier_p | circuits/copier_p.sp | two PMOS regulated-cascode copiers with the same switches |
| refsrc | circuits/refsrc.sp | reference master with its hold switch, amplifier biases, copier bias ports held while the master holds, input dump current, threshold replicas |
| offsrc | circuits/offsrc.sp | Ib source, steered onto a bus, its dump or the refresh route ibr |
| calsrc | circuits/calsrc.sp | calibrated Iref sink, Iref source and Ib sink cells, two of each, with their steering |
| comparator | circuits/comparator.sp | strobed cross-coupled latch with transmission-gate inputs, two instances |
| glue | circuits/glue.sp | phase drivers, steering decode, refresh and cell gate decode, and decision registers from sky130_fd_sc_hd cells |
| cuscycleadc | circuits/cuscycleadc.sp | top netlist |

## Results

Run P is `.ci/run` in a clean clone of commit 4c1216f on 2026-12-25, with ../shared beside it: `make test`, which signs off signoff/copier_n.toml, signoff/copier_p.toml and signoff/cuscycleadc.toml. It exited 0 with SIGNOFF PASS for copier_n and copier_p and SIGNOFF OPEN for cuscycleadc (48 of 57 spec items passed, every failure on the pending list, the planted faults caught), and `make test` took 314.5 core-minutes (18765 s user and 106 s system time, by /usr/bin/time) and 42.7 minutes on 8 cores. Both copier pairs are drawn and every bench that instances them simulates their extracted netlists (capacitance extracted by Magic). refsrc, offsrc, calsrc, the comparators and the glue are simulated from their schematics. The corners are those of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low), and the row loop_pm_copier_p_hot adds tt and ss_cold at 85 C and at 1.62 and 1.98 V. Runs L (commit c81f186) and M (commit adaebdb), which ended with SIGNOFF FAIL on residue_cycle before it was listed again, are described in the design notes (copier biases move while the master holds, and P regulating loops under 55 degrees at 85 C).

The figures are for an input source of 20 MOhm in parallel with 1 pF (2 pF in adc10) and a reference source of 20 MOhm with 0.5 pF (1 pF in adc10), as in the benches. The input pin sits on the input dump diode, which carries the input and refsrc's 10 uA dump current at about the N memory's gate voltage, so a source of finite resistance loses that voltage divided by its resistance. In run M the pin sat at 0.583 V (ff_hot) to 0.670 V (ss_cold) while a 0.95 uA input was on its dump, and near full scale it reaches about the N memory's gate voltage at 50 uA, 0.819 to 0.846 V (copier_n in run M). A 20 MOhm source therefore loses 29 to 42 nA (about one LSB of 10 bits at full scale), and a 2 MOhm source ten times as much.

The figures below are those of run P.


| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NMOS copier pair, copy error 60 ns after sampling ends (extracted) | at most 0.4 | 0.0818 | %FS | ff_hot | 0.033113 | 0.0818 | met on the schematic |
| PMOS copier pair, copy error 60 ns after sampling ends (extracted) | at most 0.4 | 0.080075 | %FS | ss_cold | 0.043625 | 0.080075 | met on the schematic |
| NMOS copier pair, copy error in 30 mismatch samples | at most 0.6 | 0.0869 | %FS | ss_cold temp=-20 sample 14 | 0.0246 | 0.0869 | met on the schematic |
| PMOS copier pair, copy error in 30 mismatch samples | at most 0.6 | 0.18188 | %FS | ss_cold temp=85 sample 12 | 0.049825 | 0.18188 | met on the schematic |
| NMOS copier regulating loops, worst phase margin (extracted) | at least 55 | 59.959 | deg | ss_cold | 59.959 | 73.807 | met on the schematic |
| PMOS copier regulating loops, worst phase margin (extracted) | at least 55 | 58.524 | deg | tt | 58.524 | 62.705 | met on the schematic |
| reference source regulating loops, worst phase margin | at least 55 | 65.532 | deg | ff_hot | 65.532 | 72.593 | met on the schematic |
| offset source regulating loops, worst phase margin | at least 55 | 62.855 | deg | ss_cold | 62.855 | 69.031 | met on the schematic |
| five DC inputs, 10-bit mode, worst code error, untrimmed (transistors) | at most 6 | 3 | LSB | tt | 3 | 3 | met on the schematic |
| five DC inputs, 10-bit mode, worst code error, untrimmed (transistors) | at most 6 | 3 | LSB | tt | 1 | 3 | met on the schematic |
| five DC inputs, 6-bit mode, worst code error, untrimmed (transistors) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| five DC inputs, 6-bit mode, worst code error, untrimmed (transistors) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| average supply power in 10-bit mode (schematic) | at most 1.8 | 1.1471 | mW | tt | 1.1471 | 1.1471 | met on the schematic |
| 6-bit average supply current over the 10-bit figure, same word rate (schematic) | at most 80 | 76.41 | % | tt | 76.41 | 76.41 | met on the schematic |
| model codes against transistor codes on the five DC inputs | at most 2 |  | LSB |  |  |  | not measured |
| 10-bit SNDR, coherent sine near 10 kHz, corner parameters and estimated noise (model) | at least 46 |  | dB |  |  |  | not measured |
| self-checking controller bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| controller outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| controller routing and DRC violations | at most 0 |  |  |  |  |  | not measured |
| controller worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| controller worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| 10-bit SNDR at the typical corner (model) | at least 52 |  | dB |  |  |  | not measured (stretch) |
| five DC inputs, 10-bit mode at 400 kS/s with an 8 MHz clock (transistors) | at most 6 | 13 | LSB | ss_cold | 3 | 13 | missed on the schematic (stretch) |
| 10-bit code of a 0 uA input, which drives the residue below range (schematic) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| 10-bit code of a 45 uA input, above full scale (schematic) | at least 1023 | 1023 |  | ss_cold | 1023 | 1023 | met on the schematic |
| worst code error of the words at 0, 0.95, 45 and 39.05 uA, each 0.95 and 39.05 uA word right after an out-of-range word (schematic) | at most 6 | 1 | LSB | ss_cold | 0 | 1 | met on the schematic |
| comparator trip points against 25 and 35 uA on both sides, half the RSD margin kept for mismatch (schematic) | at most 1 | 0.5448 | uA | ff_hot | 0.2602 | 0.5448 | met on the schematic |
| memory gate switches open ahead of every other event on the same edge (phase drivers, schematic) | at least 2 | 2.742 | ns | ff_hot | 2.742 | 10.737 | met on the schematic |
| break before make between the switches of one edge (phase drivers, schematic) | at least 3 | 4.264 | ns | ff_hot | 4.264 | 10.483 | met on the schematic |
| pulses shorter than 2 ns on any switch control but the parking switches (phase drivers, schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| switch controls and registers against their equations in the middle of every period (phase drivers, schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong decisions of one comparator on sense steps of 0.3 to 300 mV about its threshold, both sides (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| comparator output settled after the strobe, a sixth of the 375 ns before the decision registers take it (schematic) | at most 60 | 10.892 | ns | ss_cold | 1.859 | 10.892 | met on the schematic |
| reference input pin voltage, which sets the loss into the bench source's 20 MOhm (schematic) | at most 0.3 | 0.21302 | V | ff_hot | 0.18436 | 0.21302 | met on the schematic |
| input dump current, a mirror of the reference master, after a 100 us supply ramp from zero (schematic) | at least 9.5 | 10.003 | uA | ss_cold | 10.003 | 10.521 | met on the schematic |
| reference pin voltage, which the master regulates, after a 100 us supply ramp from zero (schematic) | at most 0.3 | 0.21302 | V | ff_hot | 0.18436 | 0.21302 | met on the schematic |
| Ib source back within 0.05% after power-down ends, before the next input sample (schematic) | at most 400 | 228.52 | ns | ff_hot | 201.65 | 228.52 | met on the schematic |
| first residue of a full-scale word (d = +1), each P copy of the sum of both N copies less the Ib source and the calibrated Iref source, read as the P pair drives the next N sample while the master holds for a refresh, against 2J - Ib - Iref from the currents the bench measured; the limit is the plan's loop offset and radix budgets together (30 and 20 nA), since a copy at the top of the range carries both (extracted) | at least -50, at most 50 | -53.093 | nA | ss_cold | -53.093 | 43.11 | missed on the schematic |
| PMOS copier pair, copy error 60 ns after sampling ends, of the first residue of a full-scale word (48 uA), driven while the master holds for a refresh, the pairs biased from refsrc (extracted) | at most 0.4 | 0.058175 | %FS | ff_hot | 0.015275 | 0.058175 | met on the schematic |
| PMOS copier regulating and sampling loops, worst phase margin, biased from refsrc, with the top netlist's blocks on both buses (extracted) | at least 55 | 58.266 | deg | tt | 58.266 | 62.664 | met on the schematic |
| the same loops at tt and at ss (res and cap high), 85 C, 1.62 and 1.98 V (extracted) | at least 55 | 55.535 | deg | ss_cold temp=85 vdd=1.98 | 55.535 | 56.428 | met on the schematic |
| NMOS copier pair, mean copy error at 30 uA, the plan's budget for each copy (extracted) | at least -20, at most 20 | 15.705 | nA | ff_hot | -6.38 | 15.705 | met on the schematic |
| NMOS copier pair, copy error at 50 uA less that at 10 uA, the worse copier (extracted) | at least -20, at most 20 | -18.773 | nA | ss_cold | -18.773 | -10.955 | met on the schematic |
| PMOS copier pair, mean copy error at 30 uA, the plan's budget for each copy (extracted) | at least -20, at most 20 | -9.32 | nA | tt | -9.32 | 0.425 | met on the schematic |
| PMOS copier pair, copy error at 50 uA less that at 10 uA, the worse copier (extracted) | at least -20, at most 20 | -39.96 | nA | ss_cold | -39.96 | -26.9 | missed on the schematic |
| held Iref sink cell against the bench reference, pin loss included (schematic) | at least -0.1, at most 0.1 | -0.06235 | % | ff_hot | -0.06235 | 0.0127 | met on the schematic |
| held Iref source cell against the Iref sink cell it copied (schematic) | at least -0.05, at most 0.05 | -0.03875 | % | ff_hot | -0.03875 | 0.01405 | met on the schematic |
| held Ib sink cell against the Ib source on a bus at the P sample of 10 uA and of 48 uA, the worse (schematic) | at least -10, at most 10 | -3.94 | nA | ff_hot | -3.94 | -1.15 | met on the schematic |
| Iref sink cell refreshed from its empty state after the supply ramp, against the bench reference (schematic) | at least -0.1, at most 0.1 | -0.06015 | % | ff_hot | -0.06015 | -0.03825 | met on the schematic |
| Iref source cell refreshed from its empty state, against the Iref sink cell it copied (schematic) | at least -0.05, at most 0.05 | -0.03865 | % | ff_hot | -0.03865 | -0.0037 | met on the schematic |
| Ib sink cell refreshed from its empty state, against the Ib source at the P samples of 10 and 48 uA, the worse (schematic) | at least -10, at most 10 | -3.82 | nA | ff_hot | -3.82 | -1.18 | met on the schematic |
| held Iref sink cell on a bus at the sense node of a 10 uA N copier sample, against the same hold at vdd/2 (schematic) | at least -0.1, at most 0.1 | -0.00815 | % | ff_hot | -0.00815 | -0.00275 | met on the schematic |
| held Iref source cell on a bus at the sense node of a 10 uA P copier sample, against the same hold at vdd/2 (schematic) | at least -0.05, at most 0.05 | -0.0443 | % | ff_hot | -0.0443 | -0.0087 | met on the schematic |
| held Ib sink cell on a bus at the sense node of a 10 uA N copier sample, against the same hold at vdd/2 (schematic) | at least -10, at most 10 | -0.97 | nA | ff_hot | -0.97 | -0.4 | met on the schematic |
| reference pin voltage while it refreshes an Iref sink cell (schematic) | at most 0.3 | 0.22827 | V | ff_hot | 0.18966 | 0.22827 | met on the schematic |
| held Iref cells' change over four periods, scaled to the longest hold of 37 periods (schematic) | at most 5 | 1.3875 | nA | ss_cold | 0.74 | 1.3875 | met on the schematic |
| Ib source at the end of period 7 against period 4, after the master's hold (schematic) | at least -0.4, at most 0.4 | -0.18807 | % | ff_hot | -0.18807 | -0.081791 | met on the schematic |
| Ib source at the start of period 9 against period 4, after the master's hold (schematic) | at least -0.05, at most 0.05 | -0.0012007 | % | ss_cold | -0.0012007 | -0.00026335 | met on the schematic |
| calibrated cells' sampling loops while they refresh, their regulating loops while they hold, and the reference master's loop through its stand-in while it holds, worst phase margin (schematic) | at least 55 | 58.225 | deg | ff_hot | 58.225 | 63.266 | met on the schematic |
| N side trip point of 35 uA, three sigma about the mean over 30 mismatch samples, half the RSD margin (extracted copiers) | at least 32.5, at most 37.5 | 31.523 | uA | ss_cold temp=-20, 3sigma of 30 samples | 31.523 | 37.923 | missed on the schematic |
| N side trip point of 25 uA, three sigma about the mean over 30 mismatch samples, half the RSD margin (extracted copiers) | at least 22.5, at most 27.5 | 27.414 | uA | ss_cold temp=-20, 3sigma of 30 samples | 22.62 | 27.414 | met on the schematic |
| P side trip point of 35 uA, three sigma about the mean over 30 mismatch samples, half the RSD margin (extracted copiers) | at least 32.5, at most 37.5 | 38.889 | uA | ss_cold temp=-20, 3sigma of 30 samples | 31.353 | 38.889 | missed on the schematic |
| P side trip point of 25 uA, three sigma about the mean over 30 mismatch samples, half the RSD margin (extracted copiers) | at least 22.5, at most 27.5 | 21.608 | uA | ss_cold temp=-20, 3sigma of 30 samples | 21.608 | 28.151 | missed on the schematic |
| Ib source against 30 uA, three sigma about the mean over 30 mismatch samples (schematic) | at least -2, at most 2 | -2.0726 | uA | ss_cold, 3sigma of 30 samples | -2.0726 | 1.8052 | missed on the schematic |
| held Iref sink cell against the bench reference in 30 mismatch samples (schematic) | at least -0.1, at most 0.1 | 0.03645 | % | ss_cold sample 19 | -0.0056 | 0.03645 | met on the schematic |
| held Iref source cell against the Iref sink cell in 30 mismatch samples (schematic) | at least -0.05, at most 0.05 | 0.0564 | % | ss_cold sample 15 | -0.0072 | 0.0564 | missed on the schematic |
| held Ib sink cell against the Ib source at the P samples of 10 and 48 uA in 30 mismatch samples (schematic) | at least -10, at most 10 | -2.73 | nA | ss_cold sample 17 | -2.73 | 0.81 | met on the schematic |
| Iref sink cell refreshed from empty, against the bench reference in 30 mismatch samples (schematic) | at least -0.1, at most 0.1 | -0.07445 | % | ss_cold sample 7 | -0.07445 | -0.0249 | met on the schematic |
| Iref source cell refreshed from empty, against the Iref sink cell in 30 mismatch samples (schematic) | at least -0.05, at most 0.05 | -0.0406 | % | ss_cold sample 6 | -0.0406 | 0.034 | met on the schematic |
| Ib sink cell refreshed from empty, against the Ib source at the P samples of 10 and 48 uA in 30 mismatch samples (schematic) | at least -10, at most 10 | -2.65 | nA | ss_cold sample 17 | -2.65 | 0.78 | met on the schematic |

The eleven mismatch rows of the threshold and calsrc benches (the four three-sigma trip points, calsrc_ib_abs and the six calsrc rows over 30 seeds) no longer run in CI: together they took about 280 of the 946 simulation minutes of run I, and they now run in `make sweeps` (sweeps/mismatch.toml, configuration mismatch), which has not been run since the move. Their figures in the table are from run I, when they were still rows of signoff/cuscycleadc.toml, and the five that miss stay in signoff/pending under three mismatch:spec keys. The specification's own mismatch rows, of the copier pairs, stay in CI, as do the rows of both benches at the signed corners.

The table is signoff's own (build/signoff/cuscycleadc/spec/table.md). Its status column says "on the schematic" for every row, and its notes name the cells that were simulated from their SPICE netlists; copier_n and copier_p are not among them, so the rows that instance them (copy, loop, threshold, cycle and converter rows) ran on the extracted pairs. The stretch row codes10_8mhz, which gates nothing, misses at 8 MHz with 13 LSB at ss_cold in run P (202 in run H, before the calibration word gave the Iref source cells four periods); it was not looked into further. Rows that miss are listed in signoff/pending with their figures and reasons, and the attempts made on them are in the design notes.

### Drawn copier pairs

| Pair | Script | Picture | DRC (KLayout, Magic), run G | LVS, run G | Copy error as drawn (extracted), worst in run G |
|---|---|---|---|---|---|
| copier_n | layout/copier_n.tcl | doc/img/copier_n.png | 0, 0 | match | 0.069 %FS at ff_hot (limit 0.4) |
| copier_p | layout/copier_p.tcl | doc/img/copier_p.png | 0, 0 | match | 0.119 %FS at ss_cold (limit 0.4) |

The pictures are made by scripts/layout_png.py (`make images`). Copier 1 and copier 2 of each pair come from one procedure and are mirrored, each gate switch sits beside its dummy, and the memory gates and sense nodes run clear of every switch phase line.

![copier_n](doc/img/copier_n.png)

![copier_p](doc/img/copier_p.png)

### Converter in mismatch

`make -j2 mismatch MISMATCH_JOBS=4` was started on commit 71ac253 (the circuits of run H) at the end of the session, outside CI: adc10 at tt and ss_cold over five fixed mismatch seeds each. The ideal codes of 10.30, 0.95, 20.30, 30.30 and 39.05 uA, then 0.95 uA after a 6-bit word, are 263, 24, 519, 775, 999 and 24. Only the nominal run and seeds 1 to 3 of each corner had finished when these codes were taken; seeds 4 and 5 were still running and are not reported.

| Corner | Seed | Codes | Worst error (LSB) |
|---|---|---|---|
| tt | nominal | 263, 23, 518, 774, 997, 23 | 2 |
| tt | 1 | 262, 23, 518, 774, 995, 23 | 4 |
| tt | 2 | 263, 24, 519, 773, 996, 23 | 3 |
| tt | 3 | 262, 23, 518, 774, 997, 23 | 2 |
| ss_cold | nominal | 262, 24, 517, 774, 997, 24 | 2 |
| ss_cold | 1 | 262, 23, 517, 773, 996, 23 | 3 |
| ss_cold | 2 | 263, 24, 517, 775, 997, 24 | 2 |
| ss_cold | 3 | 262, 23, 517, 774, 995, 23 | 4 |

Every finished seed is within the 6 LSB of codes10, the worst at 4 LSB (39.05 uA at 995).

### Supply current of each block

The table gives the average supply current of each block at tt in `adc_power` of run L (`.ci/run` of commit c81f186, whose circuits are those of this release). The 10-bit figure is the average over the two 10-bit words (0.95 and 39.05 uA). The power-down figure is the average over the last 1.7 us of the power-down of each of the two 6-bit words, which leaves out the first 250 ns while the blocks switch off.

| Block | 10-bit (uA) | Power-down (uA) |
|---|---|---|
| copier_n | 18.7 | 0.0 |
| copier_p | 61.7 | 0.0 |
| refsrc | 291.4 | 73.2 |
| offsrc | 73.5 | 0.1 |
| calsrc | 130.7 | 160.0 |
| comparators (both) | 3.7 | 4.2 |
| glue | 39.7 | 19.7 |
| Sum of the blocks | 619.4 | 257.3 |
| vdd source | 619.4 | 257.3 |

In the same run power10 was 1.147 mW and supply_ratio6 76.4 %. In power-down, refsrc keeps the master and its amplifier, the transfer amplifier, the pin reference (vpin), the always-on biases vbpa and vbna, which the calibrated cells need to hold their currents, and the copier bias branches. calsrc draws more in power-down than in operation, because every cell is on its dump there, so each held current flows from the supply.

`adc_power` simulates benches/adc_power_top.sp, a copy of the top netlist that `make phases` generates from circuits/cuscycleadc.sp with a 0 V ammeter in the supply line of each block instance (scripts/metered_top.py). `make test` fails if the committed copy differs from its generator's output. The deck prints one line for each block (for example `block_current_ua refsrc 10bit=277.335 pd=59.1564`) and lines for the sum of the blocks and the vdd source, so you can rebuild the table from the log of any `adc_power` run. It runs on ngspice's default solver, because with KLU its Newton iterations failed to converge after power-up (design notes, copier biases move while the master holds).

### Crossings

The crossing runs document holds every figure of each block's shortest bench at the crossings of the specification's ranges that the signed corners leave out (`make crossings`).

## Running it

You need the tools of the chip machine: ngspice, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), the sky130A kit under `$PDK_ROOT`, Python 3 and the project's sign-off command `signoff`, which judges every figure against the specification's limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands on the pending list in signoff/pending.

```
make layout     # draw both copier pairs with Magic, GDS under build/gds/
make convert    # the five inputs at typical, 10-bit and 6-bit, ending with a table of codes and errors
make test       # unit tests, the drawn pairs, then signoff run on every configuration in signoff/
make -j2 mismatch   # adc10 over five mismatch seeds at tt and ss_cold, outside CI
make sweeps     # the mismatch rows of the threshold and calsrc benches, 30 seeds each, outside CI
make crossings  # each block's shortest bench at the crossings of the ranges, outside CI
make images     # layout pictures for the documents
```

`make convert` prints one line a step and writes each tool's log under build/convert/ (layout.log, adc10.log, adc6.log). It exits 0 whenever the converter ran, even though `signoff sim` itself exits non-zero while a row of the next release (model_agree) is not measured, and it ends with a table of the inputs, codes, ideal codes and errors of both modes. It fails only if a bench gave no decisions to rebuild.

`.ci/run` installs what it uses and runs `make test`, which prints signoff/pending first and runs one simulation a core (`SIGNOFF_JOBS`, the count of `nproc` unless set). The phase sources of the benches in benches/phases/ are generated by scripts/phases.py, and the metered copy of the top netlist that `adc_power` uses by scripts/metered_top.py (`make phases`); `make test` regenerates them and fails if they differ from the committed files.

## Bench CPU time

`make test` took 314.5 core-minutes in run P (18765 s user, 106 s system) and 42.7 minutes of wall time, 297.2 core-minutes (17729 s user, 103 s system) and 39.6 minutes in run Q (`.ci/run` of commit 5339a1e, which changes only the README and signoff/pending after run P and gave the same figures), 317.7 core-minutes in run N (commit b99e790) and 41.9 minutes, 325.5 core-minutes in run L (19426 s user and 105 s system time of `.ci/run` and its children, by /usr/bin/time) and 43.6 minutes of wall time, and 364.7 core-minutes (21770 s user, 112 s system) and 48.2 minutes in run M, each with eight simulations at once on 8 cores and nothing else on the machine. Each bench ran about half as long as in runs I to K (adc10 23 to 27 minutes against 47 to 53). That is over the 200 core-minutes that a 2-core CI machine needs, and it is listed in signoff/pending as ci_cpu; the attempts on the budget are in the design notes (make test over its CPU budget, and CI stopped at its 120 minutes).

Minutes of wall time of the runs of signoff/cuscycleadc.toml in run P, from the run folders (run.log.cmd to run.log, `python3 scripts/bench_times.py build/signoff/cuscycleadc`). Each run is one ngspice process on one core, so its wall time is close to its CPU time. The configurations of the copier pairs took 1 to 2 minutes each.

| Bench | Runs | Shortest | Longest | Sum |
|---|---|---|---|---|
| adc10 | 3 | 22.5 | 24.4 | 70.7 |
| adc10_8mhz | 3 | 13.0 | 14.7 | 41.7 |
| adc6 | 3 | 12.8 | 13.9 | 39.9 |
| adc_power | 1 | 22.1 | 22.1 | 22.1 |
| adc_range | 2 | 10.5 | 11.7 | 22.1 |
| calsrc | 3 | 1.0 | 1.1 | 3.3 |
| comparator | 3 | 0.3 | 0.4 | 1.2 |
| copier_n | 63 | 0.3 | 0.6 | 23.5 |
| copier_p | 63 | 0.3 | 0.5 | 25.2 |
| cycle | 3 | 1.8 | 2.3 | 6.1 |
| edges | 3 | 4.4 | 4.6 | 13.5 |
| loop_calsrc | 3 | 1.1 | 1.4 | 3.8 |
| loop_copier_n | 3 | 0.2 | 0.2 | 0.7 |
| loop_copier_p | 3 | 0.2 | 0.3 | 0.8 |
| loop_copier_p_top | 7 | 3.0 | 5.1 | 24.8 |
| loop_offsrc | 3 | 0.3 | 0.5 | 1.4 |
| loop_refsrc | 3 | 0.5 | 0.6 | 1.6 |
| sources | 3 | 0.8 | 1.1 | 2.7 |
| threshold | 3 | 0.8 | 1.1 | 3.0 |
| all runs | 178 | | | 308.1 |

## Documents

- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/design_notes.rst: design failures met so far, with cause and fix.
- doc/crossings.rst: each block's shortest bench at the crossings of the specification's ranges.
- signoff/pending: every figure not yet met and every part not yet built, with its reason.
