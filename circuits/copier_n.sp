* NMOS regulated-cascode copier pair

* Copier 1 output is sns, the comparators' sense node.
.subckt copier_n vdd vss iin bus_n bus_p sns vbp idump
+ g1 g1b s1 s1b o1 o1b d1 d1b g2 g2b s2 s2b o2 o2b d2 d2b in inb id idb pd

* copier 1 core
* memory, lvt so vgs stays under 0.85 V at 50 uA, ss and cold
* Two 3 um fingers, as drawn, so that the replicas of refsrc see the same device.
xmem1a x1 mg1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmem1b x1 mg1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascode, weak inversion at 10 uA for a small saturation voltage
xcas1 sns cg1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* regulating amplifier, wide and starved so x sits 0.15 V under the 10 uA memory vgs
xamp1 cg1 xg1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* amplifier gate resistor, pole above 1 GHz; the loop benches inject across it
xrg1 x1 xg1 sky130_fd_pr__res_generic_po w=0.33 l=2
* 2 uA unit load
xld1 cg1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down clamp on the cascode gate
xpd1 cg1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* regulating loop compensation, 73 degrees at 10 uA
xcc1 cg1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* memory capacitor, 1.15 pF plus 0.1 pF of gate for about 15 nA rms held noise
xcm1 mg1 vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* copier 1 gate switch and dummy
* Transmission gate at 1 um, half the first size, to halve its charge. The sampling
* loop keeps 60 degrees at ss and cold.
xgsn1 gs1 g1 mg1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsp1 gs1 g1b mg1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Dummies on the complement. The NMOS dummy is trimmed below half size because the
* switch gives more than half its channel charge to the memory side.
xgdn1 mg1 g1b mg1 vss sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.35 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xgdp1 mg1 g1 mg1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.52 l=0.35 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
* drain-side series resistor, about 150 Ohm; the loop benches break the sampling loop here
xrs1 sns gs1 sky130_fd_pr__res_generic_po w=0.33 l=1

* copier 1 sample, output and dump switches
xsn1 sns s1 bus_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp1 sns s1b bus_n vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xon1 sns o1 bus_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xop1 sns o1b bus_p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdn1 sns d1 dmp1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Standard threshold on the PMOS dump half. An lvt one leaks 60 to 80 nA into sns at ff
* and 85 C, and the leak differs between sampling and output, so the copy moved by 60 nA.
xdp1 sns d1b dmp1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dump diode, P memory size so the idle drain sits at the bus_p voltage
xdd1 dmp1 dmp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* copier 2 core
xmem2a x2 mg2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmem2b x2 mg2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcas2 out2 cg2 x2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xamp2 cg2 xg2 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrg2 x2 xg2 sky130_fd_pr__res_generic_po w=0.33 l=2
xld2 cg2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2 cg2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcc2 cg2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcm2 mg2 vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* copier 2 gate switch and dummy
xgsn2 gs2 g2 mg2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsp2 gs2 g2b mg2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdn2 mg2 g2b mg2 vss sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.35 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xgdp2 mg2 g2 mg2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.52 l=0.35 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
xrs2 out2 gs2 sky130_fd_pr__res_generic_po w=0.33 l=1

* copier 2 sample, output and dump switches
xsn2 out2 s2 bus_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp2 out2 s2b bus_n vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xon2 out2 o2 bus_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xop2 out2 o2b bus_p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdn2 out2 d2 dmp2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdp2 out2 d2b dmp2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdd2 dmp2 dmp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* input switch to bus_n and to its dump
xin_n iin in bus_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_p iin inb bus_n vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xid_n iin id idump vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xid_p iin idb idump vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* input dump diode, memory size so the pin holds its sampling voltage
xidd idump idump vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends copier_n
