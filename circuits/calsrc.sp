* Calibrated reference and offset current cells

* P-input amplifier, output follows plus
.subckt calsrc_amp vdd vss plus minus out vb
xtail1 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit
xtail2 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplus dn plus t vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long regular vt lifts t, so the output reaches the cascode gate from a 0.12 V input
xminus out minus t vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode dn dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
xmirror out dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends calsrc_amp

* Fast P-input amplifier for the sampling loop, output follows plus
* The pair runs in strong inversion, so that the tail current slews the memory and the
* Miller capacitor several times faster than a weak-inversion pair of the same gm would.
.subckt calsrc_fastamp vdd vss plus minus out vb offa offb
xtail1 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit, 20 uA lets an empty cell settle before its switch opens at ss_cold
xtail2 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail7 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail8 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail9 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail10 t vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplus dn plus t vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L of 4, about 0.28 V overdrive at 10 uA
xminus out minus t vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold keeps the plus device saturated at ff, 85 C and 1.62 V
xmirror out dn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Pull the mirror gate and the tail node down while the amplifier is off. A floating
* mirror gate decays for microseconds, and the mirror draws that current from the node
* the output is parked on; the off tail still leaks 2 nA at 85 C into the output.
xoffa dn offa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffb dn offb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xofta t offa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoftb t offb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends calsrc_fastamp

* Transmission gate
.subckt calsrc_tg a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes 0.2 to 1.6 V
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends calsrc_tg

* Iref sink cell, sampled through its cascode from the pin
.subckt calsrc_isink vdd vss out pin vpin xref vbpa sel selb path pathb g gb

* memory and regulated cascode
* The regulating amplifier holds the memory drain at xref while the cell samples and while
* it holds, so the drain does not move across the switch-over and no offset between two
* amplifiers enters the held current.
xmem x mg vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ near weak inversion, saturated at 0.13 V
xcas out cg x vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ weak inversion at 20 uA, carries it with 70 mV across
xhold vdd vss xref xa cg vbpa calsrc_amp
rp_hold x xa sky130_fd_pr__res_generic_m1 w=0.14 l=1 $ loop probe point, carries no DC current
xcg cg vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, dominant pole of the regulating loop
xcm mg vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF memory, plus 0.8 pF of gate

* sampling amplifier, on only while the cell refreshes
* It holds the cascode drain at the pin reference through the gate switch. Idle, it is
* switched off and parked on the memory drain, so that it puts no current into that node.
xsample vdd vss out vpin sa sb pathb selb calsrc_fastamp
rp_sample sa so sky130_fd_pr__res_generic_m1 w=0.14 l=1 $ loop probe point, carries no DC current
xsbp vbpa path sbm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbs sbm sel sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbup sb path vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsbus sb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparka so pathb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkb so selb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Miller network, on the cascode drain only while the cell refreshes
* Left on, it would load the bus with 3 pF whenever the cell drives out.
xcc so cz sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF Miller capacitor, under 3 MHz against the memory pole near 10 MHz
xrz cz cr vss sky130_fd_pr__res_high_po w=0.35 l=2 $ zero resistor with the switches, about 1/gm of the memory
xccs cr sel crm vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular vt, off with 1.5 V across it at 85 C
xccp crm path out vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tie the open network to vss. Left floating, its plate ends below vss when the cell
* stops sampling and recharges through junctions, and that current reaches the memory
* drain through the capacitor and the parked amplifier.
xcrs cr selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcrp crm pathb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate switch and dummy
* N alone at the fixed gate voltage of 0.5 V. Low threshold keeps its pole with the
* memory above 10 MHz at ss and cold; off, its gate sits 0.1 V below the parked side.
xgs so g mg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgd mg gb mg vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.17 as=0.17 pd=1.74 ps=1.74 $ a sixth over half, centred between ss_cold and ff_hot

* pin switch onto the cascode drain
xpin pin sel out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 V, N alone has the drive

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
xcm mg vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF memory, three times the copier's against feedthrough and droop

* gate switch and half-size dummy
* N alone at the fixed gate voltage of 0.7 V. Low threshold, because a regular one
* barely turns on at ss and cold; off, its gate sits 0.7 V below the held node.
xgs gs g mg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgd mg gb mg vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.6 ps=1.6
xrs out gs sky130_fd_pr__res_generic_po w=0.33 l=1

cout out vss 15f
.ends calsrc_nsink

* P cell sampled at its drain, as copier_p
.subckt calsrc_psource vdd vss out vbna g gb
xmem x mg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ twice MP1, stays saturated with 0.2 V across it at ff_hot
xcas out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ long for gain at 0.15 V, wide for the bus at ss_cold
xampa cg xg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ amplifier of the P copier
xampb cg xg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrg x xg sky130_fd_pr__res_generic_po w=0.33 l=2
xld cg vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit, always on
xcm mg vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF memory to vdd

* gate switch and dummy
* P alone at the fixed gate voltage, about 0.6 V below vdd, and long for low leakage.
* Low threshold, because a regular one barely turns on at ss and cold; off, its gate
* sits at vdd, 0.6 V above the held node.
xgs gs gb mg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgd mg g mg vdd sky130_fd_pr__pfet_01v8_lvt w=0.97 l=0.5 ad=0.28 as=0.28 pd=2.52 ps=2.52 $ 3 % under half, for the 11 nA a half-size dummy leaves at ff_hot
xrs out gs sky130_fd_pr__res_generic_po w=0.33 l=1

cout out vss 15f
.ends calsrc_psource

.subckt calsrc vdd vss vbpa vbna vpin iref ibr bus_n bus_p word wordb
+ rf1 rf1b rf2 rf2b rf3 rf3b sink_ga sink_gab sink_gb sink_gbb src_ga src_gab src_gb src_gbb
+ ib_ga ib_gab ib_gb ib_gbb rso_n rso_nb rso_p rso_pb rso_d rso_db
+ rsi_n rsi_nb rsi_p rsi_pb rsi_d rsi_db isi_n isi_nb isi_p isi_pb isi_d isi_db

* Memory drain reference of the Iref sink cells, vdd/15
xrtop vdd xref vss sky130_fd_pr__res_high_po w=0.35 l=420
xrbot xref vss vss sky130_fd_pr__res_high_po w=0.35 l=30
xrefc xref vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* Iref sink cells; a serves while word is high, b while it is low
xpath iref rf1 pin vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series with the cell switch, 20 mV at 20 uA
xsink_a vdd vss sink_a pin vpin xref vbpa wordb word rf1 rf1b sink_ga sink_gab calsrc_isink
xsink_b vdd vss sink_b pin vpin xref vbpa word wordb rf1 rf1b sink_gb sink_gbb calsrc_isink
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
* The dump is also off while a cell refreshes from the pin, whose output is then the pin.
xsipk si_idle sipm rf2b rf2 vdd vss calsrc_tg
xsipr sipm sip rf1b rf1 vdd vss calsrc_tg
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
