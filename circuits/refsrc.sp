* Reference and bias source

* N regulating amplifier and cascode
.subckt refsrc_nreg vdd vss out x xa cg vbp pd
xcas out cg x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ MN2 of the N copier
xamp cg xa vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MN3 of the N copier
xload cg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit
xoff cg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off
xcc cg vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, makes cg the dominant pole
.ends refsrc_nreg

* P regulating amplifier and cascode
.subckt refsrc_preg vdd vss out x xa cg vbn pdb
xcas out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ MP2 of the P copier
xamp1 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ amplifier of the P copier
xamp2 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xload cg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit
xoff cg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off
.ends refsrc_preg

* Transmission gate
.subckt refsrc_tg a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes 0.5 to 1.6 V
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends refsrc_tg

* Four 5 uA N units
.subckt refsrc_nunits d g vss
x1 d g vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long for a low gm/I, which sets the feed error
x2 d g vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
x3 d g vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
x4 d g vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends refsrc_nunits

* Four 5 uA P units
.subckt refsrc_punits d g vdd
x1 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ MP1 type, long for a low gm/I
x2 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
x3 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
x4 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends refsrc_punits

* N copier core replica, memory gate g
.subckt refsrc_ncore vdd vss out x xa cg g vbp pd
* MN1 as drawn, two 3 um fingers
xmema x g vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmemb x g vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreg vdd vss out x xa cg vbp pd refsrc_nreg
xcap g vss sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35 $ 1.2 pF memory
.ends refsrc_ncore

* P regulating amplifier and cascode as drawn in the P copier
.subckt refsrc_preg_drawn vdd vss out x xa cg vbn pdb
* Twelve 4 um cascode fingers and two halves of eight 4 um amplifier fingers. The narrow
* fingers have another threshold voltage than single wide devices, and the amplifier
* sets the memory drain, which is close to the linear region at ff_hot.
xcas1 out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MP2 as drawn
xcas2 out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas3 out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas4 out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas5 out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas6 out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas7 out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas8 out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas9 out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas10 out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas11 out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas12 out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp1 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ amplifier of the P copier as drawn
xamp2 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp3 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp4 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp5 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp6 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp7 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp8 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp9 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp10 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp11 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp12 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp13 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp14 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp15 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp16 cg xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload cg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit
xoff cg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off
.ends refsrc_preg_drawn

* P copier core replica, memory gate g
.subckt refsrc_pcore vdd vss out x xa cg g vbn pdb
* MP1 as drawn, eight 4 um fingers
xmema x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmemb x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmemc x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmemd x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmeme x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmemf x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmemg x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmemh x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreg vdd vss out x xa cg vbn pdb refsrc_preg_drawn
xcap g vdd sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF memory
.ends refsrc_pcore

* Copier bias hold switch with half-size dummies
.subckt refsrc_hold a b hold holdb vdd vss rail
xn a holdb b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, so its charge is a fraction of a mV on 1 pF
xp a hold b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdn b hold b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp b holdb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc b rail sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, returned to the rail that the bias device sits on
.ends refsrc_hold

.subckt refsrc vdd vss iref pd pdb vbn vbp vbpa vbna vbpc vbnc vpin idump vth_n25 vth_n35 vth_p25 vth_p35
+ hold holdb rf1 rf1b

* Pin clamp
* Holds iref near vdd + 0.6 V while the supply ramps, because the bench source would
* otherwise charge the pin far above vdd. A P device is used because the kit diode
* model stalls the simulator there. Its leakage is in the pA range.
xclamp vdd vdd iref vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference for the pin voltage, vdd/9
xrtop vdd vpin vss sky130_fd_pr__res_high_po w=0.35 l=400
xrbot vpin vss vss sky130_fd_pr__res_high_po w=0.35 l=49
xvpinc vpin vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, quiets the reference that the calibrated cells share

* Master amplifier, biased through its own resistor so that it cannot rest at zero
xrt1 vdd t1 vss sky130_fd_pr__res_high_po w=0.35 l=110 $ about 10 uA tail
xa1 oa1 ia t1 t1 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a low source voltage
xb1 oa vpin t1 t1 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xla1 oa1 oa1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ master unit, output sits at vgs of the master
xlb1 oa oa1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The Miller capacitor sits on the amplifier side of the hold switch and returns to the
* master drain, so that neither the pin nor the capacitor moves the held gate.
xcc oa ccz sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF Miller capacitor
xrz ccz md vss sky130_fd_pr__res_high_po w=0.35 l=5 $ zero resistor

* Master hold switch and half-size dummies
* Opens first and closes last around the refresh of an Iref sink cell; its charge moves
* the biases only while the pin is taken, and the closed loop removes it.
xhsn oa holdb mg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.2 kOhm, pole with the gates far above the loop
xhsp oa hold mg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdn mg hold mg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdp mg holdb mg vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Master, 20 uA at the pin
xm1 md mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 5 uA unit
xm2 md mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3 md mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4 md mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpin iref rf1b md vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 mV at 20 uA and 0.2 V
xmgc mg vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, holds the hold switch charge to about a mV
cmg mg vss 10f $ wire load estimate

* Stand-in while the pin is taken
* Five P units feed the drain in place of the pin, and a sixth master unit on the
* amplifier takes the excess, so the amplifier keeps the drain at its own voltage and
* its output near the held gate. Out of hold the feed runs into a dump.
xsf1 sfx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P unit, 25 uA with the others
xsf2 sfx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsf3 sfx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsf4 sfx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsf5 sfx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsfm sfx md rf1 rf1b vdd vss refsrc_tg
xsfd sfx sfd rf1b rf1 vdd vss refsrc_tg
* Cut the dump in power-down, so that the feed stops until the next word's refresh
xsfp sfd sfe pdb pd vdd vss refsrc_tg
xsfdd sfe sfe vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dump, N memory device
xms msd oa vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ master unit, 5 uA at the held gate voltage
xmsw msd rf1 md vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Transfer mirror, drain held at the master drain voltage
xt1 da mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ master unit
xt2 da mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3 da mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt4 da mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtc1 tdo cg da vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA cascode unit
xtc2 tdo cg da vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtc3 tdo cg da vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtc4 tdo cg da vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Open the mirror in power-down, so that pg floats at its held value and every P
* feed restarts from its operating point when power-down ends
xtpd tdo pdo pdb pd vdd vss refsrc_tg

* Transfer amplifier, db against the master drain
* The amplifier senses the always-on vbp branch rather than the transfer mirror, so that
* the shared cascode gate stays regulated while the mirror is open in power-down. Both
* branches are master units under the same cascode at the same current, so da follows db.
xrt2 vdd t2 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ about 10 uA tail
xa2 oa2 md t2 t2 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular vt lifts t2 above the cascode gate
xb2 co db t2 t2 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla2 oa2 oa2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode near the cascode gate voltage
xlb2 co oa2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Always-on vbp, 20 uA into ten units, also for the calibrated cells
* Ten units rather than one give the port a low impedance, so that it settles within
* the recovery time after its load has been held at vdd in power-down.
xb3 db mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb4 db mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb5 db mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb6 db mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbc1 vbpa cg db vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbc2 vbpa cg db vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbc3 vbpa cg db vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbc4 vbpa cg db vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvp1 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp device
xvp2 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvp3 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvp4 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvp5 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvp6 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvp7 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvp8 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvp9 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvp10 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvpc vbpa vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, limits the step when the port reconnects

* Always-on vbn, 20 uA into ten units
xvf1 vbna vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvf2 vbna vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvf3 vbna vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvf4 vbna vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvf5 vbna vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvf6 vbna vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvf7 vbna vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvf8 vbna vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvf9 vbna vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvf10 vbna vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn1 vbna vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbn device
xvn2 vbna vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn3 vbna vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn4 vbna vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn5 vbna vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn6 vbna vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn7 vbna vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn8 vbna vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn9 vbna vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn10 vbna vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvnc vbna vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* Bias ports, forced off in power-down
xgp vbpa vbp pdb pd vdd vss refsrc_tg
xup vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn vbna vbn pdb pd vdd vss refsrc_tg
xdn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Copier bias branches
* The copier amplifier loads take branches of their own, mirrored from the master like
* vbpa and vbna. The held nodes below reconnect into these branches after the hold and
* after power-down, so their charge never reaches vbpa and vbna, which offsrc and the
* calibrated cells share.
xcm1 cbd mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ master unit
xcm2 cbd mg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcc1 vbpl cg cbd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA cascode unit
xcc2 vbpl cg cbd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcp1 vbpl vbpl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp device, 10 uA into five
xcp2 vbpl vbpl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp3 vbpl vbpl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp4 vbpl vbpl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp5 vbpl vbpl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The P amplifier loads run at 1.9 uA, so that the P regulating loops keep 55 degrees at
* 85 C and 1.98 V. Less current slows the P copies at ss_cold.
xcf1 vbnl vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA feed
xcf2 vbnl vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn1 vbnl vbnl vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ vbn device, 2.1 against the loads' 2
xcn2 vbnl vbnl vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78

* Copier bias ports, held while the master holds for an Iref sink refresh
* The held copies then keep their biases while the master's gate and drain move.
xhp vbpl vbph hold holdb vdd vss vdd refsrc_hold
xgpc vbph vbpc pdb pd vdd vss refsrc_tg
xupc vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn vbnl vbnh hold holdb vdd vss vss refsrc_hold
xgnc vbnh vbnc pdb pd vdd vss refsrc_tg
xdnc vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P mirror input, a regulated cascode in its sampling state
* Its cascode gate also drives the input dump source, so both stop in power-down.
xpdu pdx pg vdd refsrc_punits
xpdr vdd vss pdo pdx pdxa pdc vbn pdb refsrc_preg
cpg pg vss 20f $ wire load estimate

* Feed of the N mirror input
* Both cascodes are off in power-down, so ng floats at its held value like pg.
xnfu nfx pg vdd refsrc_punits
xnfr vdd vss ndo nfx nfxa nfc vbn pdb refsrc_preg

* N mirror input
xndu ndx ng vss refsrc_nunits
xndr vdd vss ndo ndx ndxa ndc vbp pd refsrc_nreg
cng ng vss 20f $ wire load estimate

* Input dump source, 10 uA, off in power-down
xid1 idx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P unit
xid2 idx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xidc idump pdc idx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of MP2, so idx sits at pdx

* 25 uA feed of the N replica
xf25u fn25x pg vdd refsrc_punits
xf25a fn25x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf25r vdd vss vth_n25 fn25x fn25xa fn25c vbn pdb refsrc_preg

* 35 uA feed of the N replica
xf35u fn35x pg vdd refsrc_punits
xf35a fn35x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf35b fn35x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf35c fn35x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf35r vdd vss vth_n35 fn35x fn35xa fn35c vbn pdb refsrc_preg

* 25 uA sink of the P replica
xg25u fp25x ng vss refsrc_nunits
xg25a fp25x ng vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xg25r vdd vss vth_p25 fp25x fp25xa fp25c vbp pd refsrc_nreg

* 35 uA sink of the P replica
xg35u fp35x ng vss refsrc_nunits
xg35a fp35x ng vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xg35b fp35x ng vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xg35c fp35x ng vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xg35r vdd vss vth_p35 fp35x fp35xa fp35c vbp pd refsrc_nreg

* Threshold replicas
xrn25 vdd vss vth_n25 rn25x rn25xa rn25c rn25g vbp pd refsrc_ncore
xrn35 vdd vss vth_n35 rn35x rn35xa rn35c rn35g vbp pd refsrc_ncore
xrp25 vdd vss vth_p25 rp25x rp25xa rp25c rp25g vbn pdb refsrc_pcore
xrp35 vdd vss vth_p35 rp35x rp35xa rp35c rp35g vbn pdb refsrc_pcore

* Loop probe points
* Each loop runs through one of these resistors in a gate line, where loop_refsrc
* breaks it. They carry no DC current. Each is a metal-1 strap of about 1.2 Ohm, a
* thousand times the probe's own.
rp_master md ia sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_transfer co cg sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_pdreg pdx pdxa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_pddiode pdo pg sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_ndfeed nfx nfxa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_ndreg ndx ndxa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_nddiode ndo ng sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_feedn25 fn25x fn25xa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_feedn35 fn35x fn35xa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_feedp25 fp25x fp25xa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_feedp35 fp35x fp35xa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_rn25r rn25x rn25xa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_rn25d vth_n25 rn25g sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_rn35r rn35x rn35xa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_rn35d vth_n35 rn35g sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_rp25r rp25x rp25xa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_rp25d vth_p25 rp25g sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_rp35r rp35x rp35xa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_rp35d vth_p35 rp35g sky130_fd_pr__res_generic_m1 w=0.14 l=1
.ends refsrc
