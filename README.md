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

The steered Iref source, Iref sink and Ib sink are calibrated cells in calsrc. One cell of each pair serves a whole word while the other is refreshed: the idle Iref sink from the iref pin in periods 5 and 6 (rf1, while the master holds its gate), the idle Iref source from that sink in periods 7 and 8 (rf2), and the idle Ib sink from the Ib source in periods 9 and 10 (rf3). The coarse input word toggles at the start of period 20 and swaps the cells; cells a serve while it is high. No cell holds a current after power-up, so the first word is a calibration word whose code is not valid, and the converter benches skip it.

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

The figures below come from two kinds of run, each named in the last column. Every figure is from the schematic (no block is drawn yet), at the corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 85 C). Run A is `signoff run signoff/cuscycleadc.toml` in a clean clone of commit 1ef5c6f on 2026-12-23, with the reference and offset sources of that commit. Run B is `signoff sim` of one bench at tt on commit 11e6955, which carries the final reference and offset sources.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| copy_error_n, NMOS copy error 60 ns after sampling | at most 0.4 %FS | 0.217 %FS | ff_hot | A |
| copy_error_p, PMOS copy error | at most 0.4 %FS | 0.070 %FS | ss_cold | A |
| copy_mismatch_n, 30 samples at 1.62 V, ss, -20 and 85 C | at most 0.6 %FS | 0.253 %FS | -20 C, sample 4 | A |
| copy_mismatch_p | at most 0.6 %FS | 0.171 %FS | -20 C, sample 3 | A |
| loop_pm_copier_n | at least 55 deg | 71.4 deg | ff_hot | A |
| loop_pm_copier_p | at least 55 deg | 60.3 deg | ff_hot | A |
| loop_pm_refsrc | at least 55 deg | 67.1 deg | ff_hot | A |
| loop_pm_offsrc | at least 55 deg | 64.9 deg | ff_hot | A |
| codes10, five inputs, 10-bit | at most 6 LSB | 3 LSB | tt | A |
| codes10 at tt, final sources | at most 6 LSB | 1 LSB (codes 23, 263, 519, 775, 999) | tt | B |
| codes6, five inputs, 6-bit | at most 1 LSB | 1 LSB | ss_cold | A |
| power10 | at most 1.8 mW | 0.873 mW | tt | A |
| power10, final sources | at most 1.8 mW | 0.913 mW | tt | B |
| supply_ratio6 | at most 80 % | 70.7 % | tt | A |
| supply_ratio6, final sources | at most 80 % | 71.8 % | tt | B |
| threshold_systematic (own row) | at most 1 uA | 0.36 uA | ff_hot | A |
| codes10_8mhz (stretch) | at most 6 LSB | 4 LSB | ff_hot | A |
| model_agree, sndr10, ctrl_* | | not built | | pending |

The copier benches also print, at tt in run A: copy offset 19 nA (N) and 4 nA (P), copy slope -21 nA (both), droop over 750 ns 1.9 nA (N) and 0.05 nA (P), and held-current noise 14.5 nA (N) and 15.5 nA (P) rms. The noise figures are estimates from `.noise`, the rms memory gate voltage in the sampling state times the memory gm, because ngspice has no periodic noise analysis.

Rows of the project's own, from run C (`signoff sim` of one bench at each corner on commit 11e6955):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| edge_gate_lead | at least 2 ns | 3.77 ns | 6.50 ns | 2.75 ns |
| edge_break | at least 3 ns | 5.40 ns | 9.31 ns | 3.83 ns |
| edge_glitches | 0 | 0 | 0 | 0 |
| edge_logic | 0 | 0 | 10 (pending) | 0 |
| iref_pin | at most 0.3 V | 0.200 V | 0.181 V | 0.209 V |
| master_startup, after a 100 us ramp | at least 19.5 uA | 19.99 uA | 19.99 uA | 19.99 uA |
| source_recovery after power-down | at most 400 ns | 211 ns | 200 ns | 225 ns |

The closing delay of the phase drivers (coarse edge to the last switch closing) is 13.8 ns at tt and 24.4 ns at ss_cold in the same runs.

Run D is `signoff sim` of one bench at tt on commit 02718da, with the calibrated cells of calsrc (as in commit 1f904b9) in the top netlist, each bench on one core. The cells still hold an Iref sink about 1 % low, which sets the gain error of the codes.

| Bench | Figures at tt | CPU minutes |
|---|---|---|
| adc10 | codes 23, 264, 523, 781, 1007 for 0.95 to 39.05 uA, 1007 for 39.05 uA after a 6-bit word; worst 8 LSB (codes10 misses 6) | 23.0 |
| adc6 | codes 1, 16, 32, 49, 63; worst 1 LSB | 17.4 |
| adc10_8mhz | codes 25, 266, 524, 782, 1008; worst 9 LSB | 18.4 |
| adc_power | power10 1.13 mW, supply_ratio6 81.6 % (misses 80 %) | 13.7 |
| calsrc | Iref sink -0.97 % (misses 0.1 %), source against sink -0.010 %, Ib sink against source 0.44 nA, pin 0.205 V, droop 9.9 nA (misses 5 nA), master 0.003 % at period 7 | 1.1 |
| edges | gate lead 4.72 ns, break 4.89 ns, no glitch, no logic error | 5.8 |
| sources | pin 0.204 V, start-up 10.05 uA and 0.204 V, Ib source recovery 197 ns | 0.5 |
| loop_refsrc | 68.9 deg worst, master loop through its hold switch 81.7 deg | 0.8 |
| loop_offsrc | 67.8 deg worst, Ib source into the refresh route 70.9 deg | 0.4 |
| threshold | 0.26 uA worst | 0.9 |

Each converter bench now converts a calibration word first, so adc10 runs eight words; at 23 minutes it is more than three times the 7 minutes of review finding R9.

Rows that are not met, and parts that are not built, are listed in signoff/pending.

## Running it

You need the tools of the chip machine: ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 and the project's sign-off command `signoff`, which judges every figure against the specification's limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands on the pending list in signoff/pending.

```
make convert    # the five inputs at typical, 10-bit and 6-bit, with codes and errors
make test       # unit tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs what it uses and runs `make test`. The phase sources of the benches in benches/phases/ are generated by scripts/phases.py (`make phases`); `make test` regenerates them and fails if they differ from the committed files.

## Bench CPU time

Minutes of wall time of each run in run A, with all eight cores busy, so close to its CPU time on one core.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| adc10 | 9.7 | 7.8 | 7.1 |
| adc6 | 9.6 | 7.0 | 6.3 |
| adc10_8mhz | 9.4 | 6.7 | 5.8 |
| adc_power | 7.7 | | |
| copier_n, copier_p (each mismatch sample about the same) | 1.4 to 1.5 | 1.3 to 1.5 | 1.3 to 1.5 |
| loop_copier_n, loop_copier_p | 0.2 | 0.2 | 0.1 |
| loop_refsrc | 1.4 | 1.5 | 1.2 |
| loop_offsrc | 0.5 | 0.6 | 0.4 |
| threshold | 1.5 | 1.5 | 1.4 |

Design review finding R9 allows 7 minutes for each whole-converter transient on one core. The converter benches miss it by up to 2.7 minutes, because every bench that contains the phase drivers needs `trtol=1` (see doc/design_notes.rst). The whole of run A took 35 minutes on 8 cores.

## Documents

- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/design_notes.rst: design failures met so far, with cause and fix.
- signoff/pending: every figure not yet met and every part not yet built, with its reason.
