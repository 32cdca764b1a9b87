* Offset current source

* N regulating amplifier and cascode
.subckt offsrc_nreg vdd vss out x xa cg vbp pd
xcas out cg x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ MN2 of the N copier
xamp cg xa vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MN3 of the N copier
xload cg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit
xoff cg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off
xcc cg vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, makes cg the dominant pole
.ends offsrc_nreg

* P regulating amplifier and cascode of the Ib source and its mirror input
* The amplifier senses the memory drain through an N follower, so that the drain sits
* vsg of a regular P device less vgs of a low-threshold N device below vdd. That keeps
* the memory and the cascode saturated at the P sample of 10 uA at every corner, where
* an amplifier on the drain itself spends 0.56 V at ss_cold and 0.2 V at ff_hot. The
* mirror input must use the same circuit, or the two memory drains part by up to 0.14 V
* and Ib moves by 3 % at ff_hot.
.subckt offsrc_sreg vdd vss out x xa cg vbn pdb
xcas out cg x vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ long for gain with 0.15 V across it
xfol vdd xa y vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the memory drain 0.22 V (ff_hot) to 0.42 V (ss_cold) below vdd
xfs y vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit
xamp1 cg y vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xamp2 cg y vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload cg vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA unit at twice the length, for gain
xoff cg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off
.ends offsrc_sreg

* Transmission gate
.subckt offsrc_tg a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes 0.5 to 1.6 V
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends offsrc_tg

* Two 5 uA N units
.subckt offsrc_nunits d g vss
x1 d g vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MN1 density at 10 uA, four times its area for the absolute Ib
x2 d g vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends offsrc_nunits

* Two 5 uA P units
.subckt offsrc_punits d g vdd
x1 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MP1 density, four times its area for the absolute Ib
x2 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends offsrc_punits

.subckt offsrc vdd vss vbn vbp pd pdb bus_n bus_p ibr iso_n iso_nb iso_p iso_pb iso_d iso_db
+ iso_r iso_rb

* Feed, five vbp units
xf1 ndo vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp device
xf2 ndo vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf3 ndo vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf4 ndo vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf5 ndo vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N mirror input, a regulated cascode in its sampling state
* The mirror inputs are not pulled off in power-down. They lose their feed and their
* amplifier loads with vbp and vbn and decay slowly, so that the cascode gates start
* near their operating points when power-down ends.
xndu ndx ng vss offsrc_nunits
xndr vdd vss ndo ndx ndxa ndc vbp vss offsrc_nreg
cng ng vss 15f $ wire load estimate

* Copy into the P mirror input, 20 uA for a faster x node
xcpu1 cpx ng vss offsrc_nunits
xcpu2 cpx ng vss offsrc_nunits
xcpr vdd vss pdo cpx cpxa cpc vbp vss offsrc_nreg

* P mirror input
xpdu1 pdx pg vdd offsrc_punits
xpdu2 pdx pg vdd offsrc_punits
xpdr vdd vss pdo pdx pdxa pdc vbn vdd offsrc_sreg
cpg pg vss 15f $ wire load estimate
xpgc pg vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, slows the diode loop below the x node pole

* Ib source, six P units
xsou1 sox pg vdd offsrc_punits
xsou2 sox pg vdd offsrc_punits
xsou3 sox pg vdd offsrc_punits
xsrg vdd vss so sox soxa soc vbn pdb offsrc_sreg
xson so bus_n iso_n iso_nb vdd vss offsrc_tg
xsop so bus_p iso_p iso_pb vdd vss offsrc_tg
xsor so ibr iso_r iso_rb vdd vss offsrc_tg
xsod so sod iso_d iso_db vdd vss offsrc_tg
xsodd sod sod vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dump, N memory device

* Loop probe points
* Each loop runs through one of these resistors in a gate line, where loop_offsrc
* breaks it. They carry no DC current. Each is a metal-1 strap of about 1.2 Ohm, a
* thousand times the probe's own.
rp_ndreg ndx ndxa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_nddiode ndo ng sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_copy cpx cpxa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_pdreg pdx pdxa sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_pddiode pdo pg sky130_fd_pr__res_generic_m1 w=0.14 l=1
rp_source sox soxa sky130_fd_pr__res_generic_m1 w=0.14 l=1
.ends offsrc
