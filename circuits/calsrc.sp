* Calibrated reference and offset current cells

* P-input amplifier, output follows plus
.subckt calsrc_amp vdd vss plus minus out vb
xtail1 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit
xtail2 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplus dn plus t vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ regular vt lifts t above the cascode gate; large against offset
xminus out minus t vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode dn dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against offset
xmirror out dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends calsrc_amp

* Fast P-input amplifier for the sampling loop, output follows plus
* The pair runs in strong inversion, so that the tail current slews the Miller capacitor
* several times faster than a weak-inversion pair of the same gm would.
.subckt calsrc_fastamp vdd vss plus minus out vb
xtail1 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit
xtail2 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplus dn plus t vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L of 2, about 0.25 V overdrive at 4 uA
xminus out minus t vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode dn dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror out dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends calsrc_fastamp

* Transmission gate
.subckt calsrc_tg a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes 0.2 to 1.6 V
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends calsrc_tg

* Iref sink cell, sampled at its memory drain from the pin
.subckt calsrc_isink vdd vss out pin vpin vbpa sel selb path pathb g gb

* memory and regulated cascode
* Memory drain at the pin voltage; W/L of 24 keeps it saturated at 0.18 V, ss and cold.
xmem x mg vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcas out cg x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion at 20 uA, drain down to 0.35 V
xhold vdd vss vpin x cg vbpa calsrc_amp
xcg cg vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, dominant pole of the regulating loop; slews back in 20 ns
xcm mg vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF memory, plus 0.8 pF of gate

* Sampling amplifier
* It holds the memory drain at the pin reference through the gate switch, as the master
* holds its pin, so the memory drain voltage is the same in sampling and in hold.
xsample vdd vss x vpin so vbpa calsrc_fastamp
xcc so cz sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.85 pF Miller capacitor, 6 MHz with the memory pole at 10 MHz
xrz cz x vss sky130_fd_pr__res_high_po w=0.35 l=2.8 $ 2.5 kOhm, about 1/gm of the memory

* gate switch and half-size dummies
xgsn so g mg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pole with the memory at 25 MHz
xgsp so gb mg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdn mg gb mg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdp mg g mg vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Park the amplifier output on the memory drain while the cell holds. Left open-loop it
* drifts for microseconds and couples through the open gate switch into the memory. The
* park follows the pin path, 3 ns after the gate switch has opened.
xparka so pathb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkb so selb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pin switch, and cascode held off while the pin feeds the memory drain
* The cascode gate is held at its source rather than at vss, so that it has less far
* to go back when the pin is released and the memory drain sags for less time.
xpin pin sel x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 V, N alone has the drive
xoffa cg path coff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffb coff sel x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimate
cx x vss 20f
cout out vss 15f
.ends calsrc_isink

* N cell sampled at its drain, as copier_n
.subckt calsrc_nsink vdd vss out vbpa g gb
xmem x mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MN1 of the N copier
xcas out cg x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ MN2 of the N copier
xamp cg xg vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MN3 of the N copier
xrg x xg sky130_fd_pr__res_generic_po w=0.33 l=2
xld cg vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit, always on
xcc cg vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as copier_n
xcm mg vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, twice the copier's for a third of its feedthrough

* gate switch and half-size dummies
xgsn gs g mg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgsp gs gb mg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdn mg gb mg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdp mg g mg vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs out gs sky130_fd_pr__res_generic_po w=0.33 l=1

cout out vss 15f
.ends calsrc_nsink

* P cell sampled at its drain, as copier_p
.subckt calsrc_psource vdd vss out vbna g gb
xmem x mg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ MP1 of the P copier
xcas out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ MP2 of the P copier
xampa cg xg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ amplifier of the P copier
xampb cg xg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrg x xg sky130_fd_pr__res_generic_po w=0.33 l=2
xld cg vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit, always on
xcm mg vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF memory to vdd

* gate switch and half-size dummies
xgsn gs g mg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgsp gs gb mg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdn mg gb mg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdp mg g mg vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs out gs sky130_fd_pr__res_generic_po w=0.33 l=1

cout out vss 15f
.ends calsrc_psource

.subckt calsrc vdd vss vbpa vbna vpin iref ibr bus_n bus_p word wordb
+ rf1 rf1b rf2 rf2b rf3 rf3b sink_ga sink_gab sink_gb sink_gbb src_ga src_gab src_gb src_gbb
+ ib_ga ib_gab ib_gb ib_gbb rso_n rso_nb rso_p rso_pb rso_d rso_db
+ rsi_n rsi_nb rsi_p rsi_pb rsi_d rsi_db isi_n isi_nb isi_p isi_pb isi_d isi_db

* Iref sink cells; a serves while word is high, b while it is low
xpath iref rf1 pin vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series with the cell switch, 20 mV at 20 uA
xsink_a vdd vss sink_a pin vpin vbpa wordb word rf1 rf1b sink_ga sink_gab calsrc_isink
xsink_b vdd vss sink_b pin vpin vbpa word wordb rf1 rf1b sink_gb sink_gbb calsrc_isink
xsink_as sink_a si word wordb vdd vss calsrc_tg
xsink_ai sink_a si_idle wordb word vdd vss calsrc_tg
xsink_bs sink_b si wordb word vdd vss calsrc_tg
xsink_bi sink_b si_idle word wordb vdd vss calsrc_tg

* Iref sink steering
xsin si bus_n rsi_n rsi_nb vdd vss calsrc_tg
xsip si bus_p rsi_p rsi_pb vdd vss calsrc_tg
xsid si sid rsi_d rsi_db vdd vss calsrc_tg
* N followers from vdd are the N cells' dumps rather than P diodes, so that an idle
* dump node stays well below vdd and the off P switches do not leak.
xsidd vdd vdd sid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ N memory device

* idle Iref sink into the idle Iref source, else on its dump
xsirf si_idle so_idle rf2 rf2b vdd vss calsrc_tg
xsipk si_idle sip rf2b rf2 vdd vss calsrc_tg
xsipd vdd vdd sip vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ N memory device

* Iref source cells
xsrc_a vdd vss src_a vbna src_ga src_gab calsrc_psource
xsrc_b vdd vss src_b vbna src_gb src_gbb calsrc_psource
xsrc_as src_a so word wordb vdd vss calsrc_tg
xsrc_ai src_a so_idle wordb word vdd vss calsrc_tg
xsrc_bs src_b so wordb word vdd vss calsrc_tg
xsrc_bi src_b so_idle word wordb vdd vss calsrc_tg

* Iref source steering
xson so bus_n rso_n rso_nb vdd vss calsrc_tg
xsop so bus_p rso_p rso_pb vdd vss calsrc_tg
xsod so sod rso_d rso_db vdd vss calsrc_tg
xsodd sod sod vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dump, N memory device

* idle Iref source dump
xsopk so_idle sop rf2b rf2 vdd vss calsrc_tg
xsopd sop sop vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ N memory device

* Ib sink cells
xib_a vdd vss ib_a vbpa ib_ga ib_gab calsrc_nsink
xib_b vdd vss ib_b vbpa ib_gb ib_gbb calsrc_nsink
xib_as ib_a bi word wordb vdd vss calsrc_tg
xib_ai ib_a bi_idle wordb word vdd vss calsrc_tg
xib_bs ib_b bi wordb word vdd vss calsrc_tg
xib_bi ib_b bi_idle word wordb vdd vss calsrc_tg

* Ib sink steering
xbin bi bus_n isi_n isi_nb vdd vss calsrc_tg
xbip bi bus_p isi_p isi_pb vdd vss calsrc_tg
xbid bi bid isi_d isi_db vdd vss calsrc_tg
xbidd vdd vdd bid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ N memory device

* Ib source into the idle Ib sink, else that cell on its dump
xbirf ibr bi_idle rf3 rf3b vdd vss calsrc_tg
xbipk bi_idle bip rf3b rf3 vdd vss calsrc_tg
xbipd vdd vdd bip vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ N memory device

* wire load estimate
cpin pin vss 20f
csi si vss 20f
cso so vss 20f
cbi bi vss 20f
.ends calsrc
