* PMOS regulated-cascode copier pair

* Copier 1 output is sns, the comparators' sense node.
.subckt copier_p vdd vss bus_n bus_p sns vbn
+ g1 g1b s1 s1b o1 o1b d1 d1b g2 g2b s2 s2b o2 o2b d2 d2b pdb

* copier 1 core
* memory, lvt and wide so source-gate stays under 0.85 V at 50 uA, ss and cold
* Eight 4 um fingers, as drawn, so that the replicas of refsrc see the same device.
xmem1a x1 mg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem1b x1 mg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem1c x1 mg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem1d x1 mg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem1e x1 mg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem1f x1 mg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem1g x1 mg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem1h x1 mg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode, wide for a small saturation voltage at 50 uA
xcas1 sns cg1 x1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* regulating amplifier, two halves, starved so x sits 0.15 V inside the 10 uA memory voltage
xampa1 cg1 xg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xampb1 cg1 xg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* amplifier gate resistor, pole above 1 GHz; the loop benches inject across it
xrg1 x1 xg1 sky130_fd_pr__res_generic_po w=0.33 l=2
* unit load, 1.9 uA from vbnc
xld1 cg1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down clamp on the cascode gate
xpd1 cg1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* memory capacitor to vdd, 1.25 pF plus 0.27 pF of gate
xcm1 mg1 vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* copier 1 gate switch and dummy
xgsn1 gs1 g1 mg1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgsp1 gs1 g1b mg1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummies under half size, trimmed on the extracted offset, which the drawn gs coupling raises
xgdn1 mg1 g1b mg1 vss sky130_fd_pr__nfet_01v8_lvt w=0.95 l=0.35 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xgdp1 mg1 g1 mg1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.261 as=0.261 pd=2.38 ps=2.38
* drain-side series resistor, about 150 Ohm; the loop benches break the sampling loop here
xrs1 sns gs1 sky130_fd_pr__res_generic_po w=0.33 l=1

* copier 1 sample, output and dump switches
xsn1 sns s1 bus_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp1 sns s1b bus_p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xon1 sns o1 bus_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xop1 sns o1b bus_n vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdn1 sns d1 dmp1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdp1 sns d1b dmp1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dump diode, N memory size so the idle drain sits at the bus_n voltage
xdd1 dmp1 dmp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* copier 2 core
xmem2a x2 mg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem2b x2 mg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem2c x2 mg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem2d x2 mg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem2e x2 mg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem2f x2 mg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem2g x2 mg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem2h x2 mg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas2 out2 cg2 x2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xampa2 cg2 xg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xampb2 cg2 xg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrg2 x2 xg2 sky130_fd_pr__res_generic_po w=0.33 l=2
xld2 cg2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2 cg2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcm2 mg2 vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* copier 2 gate switch and dummy
xgsn2 gs2 g2 mg2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgsp2 gs2 g2b mg2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdn2 mg2 g2b mg2 vss sky130_fd_pr__nfet_01v8_lvt w=0.95 l=0.35 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xgdp2 mg2 g2 mg2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.261 as=0.261 pd=2.38 ps=2.38
xrs2 out2 gs2 sky130_fd_pr__res_generic_po w=0.33 l=1

* copier 2 sample, output and dump switches
xsn2 out2 s2 bus_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp2 out2 s2b bus_p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xon2 out2 o2 bus_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xop2 out2 o2b bus_n vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdn2 out2 d2 dmp2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdp2 out2 d2b dmp2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdd2 dmp2 dmp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends copier_p
