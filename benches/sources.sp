refsrc and offsrc bias, Ib source, recovery and start-up
.include ../circuits/refsrc.sp
.include ../circuits/offsrc.sp

vdd vdd 0 {vdd}
* Tighten the tolerances, because the figures resolve 0.01% of 20 uA
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* Control driver, a kit buffer and inverter as in the top level
.subckt drive in out outb vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
xinv in vss vss vdd vdd outb sky130_fd_sc_hd__inv_2
.ends drive

* Bench reference, 20 uA with its source impedance
iref 0 irefs dc 20u
riref irefs 0 20meg
ciref irefs 0 0.5p
vpin irefs iref 0

* Power-down from 0.5 to 2.5 us
vpd pds 0 pwl(0 0 500n 0 501n {vdd} 2500n {vdd} 2501n 0)
rpd pds pdin 100
xpd pdin pd pdb vdd 0 drive

* Master hold and pin switch, the master on its pin throughout
vhold holds 0 0
rhold holds holdin 100
xhold holdin hold holdb vdd 0 drive
vrf1 rf1s 0 0
rrf1 rf1s rf1in 100
xrf1 rf1in rf1 rf1b vdd 0 drive

* Ib source steering, set per run in .control
vison isons 0 0
rison isons isonin 100
xison isonin iso_n iso_nb vdd 0 drive
visop isops 0 0
risop isops isopin 100
xisop isopin iso_p iso_pb vdd 0 drive
visod isods 0 {vdd}
risod isods isodin 100
xisod isodin iso_d iso_db vdd 0 drive
visor isors 0 0
risor isors isorin 100
xisor isorin iso_r iso_rb vdd 0 drive

* Bus voltages
vobn obns 0 {vdd/2}
robn obns obus_n 10
vobp obps 0 {vdd/2}
robp obps obus_p 10
vobr obrs 0 {vdd/2}
robr obrs obus_r 10

* Sources under test, each on a supply ammeter
vddref vdd vddref 0
vddoff vdd vddoff 0
xref vddref 0 iref pd pdb vbn vbp vbpa vbna vbpc vbnc vpin idump vth_n25 vth_n35 vth_p25 vth_p35
+ hold holdb rf1 rf1b refsrc
xoff vddoff 0 vbn vbp pd pdb obus_n obus_p obus_r iso_n iso_nb iso_p iso_pb iso_d iso_db
+ iso_r iso_rb offsrc

* Input dump diode of copier_n
xidump idump idump 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Copier amplifier loads, four units on each of vbpc and vbnc as a load estimate
xlp1 lpd vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 lpd vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp3 lpd vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp4 lpd vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpd lpd lpd 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xln1 lnd vbnc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 lnd vbnc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln3 lnd vbnc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln4 lnd vbnc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnd lnd lnd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* P copier core at 10 uA, whose output voltage sets the compliance point
xcorep vdd 0 corep corepx corepx corepc corep vbn pdb refsrc_pcore
icorep corep 0 dc 10u
rcorep corep 0 20meg
ccorep corep 0 1p

* Start-up copy, on a steady supply until the start-up run ramps it from 0 in 100 us
vramp vddr 0 pwl(0 {vdd} 1 {vdd})
iref_r 0 irefrs dc 20u
riref_r irefrs 0 20meg
ciref_r irefrs 0 0.5p
vpin_r irefrs irefr 0
xref_r vddr 0 irefr 0 vddr vbnr vbpr vbpar vbnar vbpcr vbncr vpinr idumpr thn25r thn35r thp25r thp35r
+ 0 vddr 0 vddr refsrc
xoff_r vddr 0 vbnr vbpr 0 vddr busnr buspr busrr 0 vddr 0 vddr vddr 0 0 vddr offsrc
vidump_r idumpr idumprd 0
xidump_r idumprd idumprd 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
rbusnr busnr 0 1meg
rbuspr buspr 0 1meg
rbusrr busrr 0 1meg

.control
set num_threads=1

* Find the operating point with every source on its dump
op
let vsupply = v(vdd)
set vhigh = $&vsupply
let half = vsupply/2
set vhalf = $&half
let pin = v(iref)
echo "iref_pin_v = $&pin"
let vsource = v(corep) + 0.1
set vsourcec = $&vsource
let headroom_source = vsupply - vsource
echo "r5_source_headroom_v = $&headroom_source"
let th1 = v(vth_n25)
let th2 = v(vth_n35)
let th3 = v(vth_p25)
let th4 = v(vth_p35)
echo "vth_n25_v = $&th1"
echo "vth_n35_v = $&th2"
echo "vth_p25_v = $&th3"
echo "vth_p35_v = $&th4"

* Steer the Ib source to bus_n at mid-range
alter vison dc=$vhigh
alter visod dc=0
op
let ibsrc = i(vobn)
set ibsrcmid = $&ibsrc
let e4 = 100*(ibsrc - 30u)/30u
echo "ib_source_mid_err_pct = $&e4"
let iddref = i(vddref)*1e6
let iddoff = i(vddoff)*1e6
echo "refsrc_idd_ua = $&iddref"
echo "offsrc_idd_ua = $&iddoff"

* Steer the Ib source to bus_p at its compliance point
alter vison dc=0
alter visop dc=$vhigh
alter vobp dc=$vsourcec
op
let ibsrc = i(vobp)
let e4 = 100*(ibsrc - 30u)/30u
echo "ib_source_r5_err_pct = $&e4"

* Steer it into the refresh route at its compliance point
alter visop dc=0
alter visor dc=$vhigh
alter vobr dc=$vsourcec
op
let ibsrc = i(vobr)
let e4 = 100*(ibsrc - 30u)/30u
echo "ib_source_refresh_r5_err_pct = $&e4"

* Return to bus_n at mid-range and run through power-down
alter visor dc=0
alter vison dc=$vhigh
alter vobp dc=$vhalf
alter vobr dc=$vhalf
option reltol=1e-5
tran 1n 3.5u 0 2n
let tfall = 2.5005u

* Read the supply current late in power-down
let iddref = i(vddref)
let iddoff = i(vddoff)
let npd = 0
while time[npd] < 2.4u
  let npd = npd + 1
end
let ipdref = iddref[npd]*1e6
let ipdoff = iddoff[npd]*1e6
echo "refsrc_idd_pd_ua = $&ipdref"
echo "offsrc_idd_pd_ua = $&ipdoff"
* Walk back from the end to the last point outside the 0.05% band
let dev = abs(i(vobn) - $ibsrcmid) - 15n
let n = length(dev) - 1
if dev[n] > 0
  echo "ib_source is not back within 0.05% at the end of the run"
else
  while dev[n] <= 0
    let n = n - 1
  end
  let trec = (time[n] - tfall)*1e9
  echo "recovery_ns = $&trec"
end

* Ramp the start-up copy from 0 V with the reference present throughout
alter @vramp[pwl] = [ 0 0 100u $vhigh 1 $vhigh ]
tran 20n 150u 0 100n uic
* Judge start-up on what the master sets: the pin voltage it regulates and the
* input dump current, a mirror of the master. A dead master leaves the bench source
* charging the pin up to its clamp while the mirrors carry nothing.
let n = length(time) - 1
let vpinr = v(irefr)
let idumpr = i(vidump_r)
let vpin = vpinr[n]
let idump_master = idumpr[n]*1e6
echo "startup_pin_v = $&vpin"
echo "startup_idump_ua = $&idump_master"
.endc
.end
