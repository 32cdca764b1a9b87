refsrc and offsrc output currents, recovery and start-up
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

* Steering controls, set per run in .control
vrson rsons 0 0
rrson rsons rsonin 100
xrson rsonin rso_n rso_nb vdd 0 drive
vrsop rsops 0 0
rrsop rsops rsopin 100
xrsop rsopin rso_p rso_pb vdd 0 drive
vrsod rsods 0 {vdd}
rrsod rsods rsodin 100
xrsod rsodin rso_d rso_db vdd 0 drive
vrsin rsins 0 0
rrsin rsins rsinin 100
xrsin rsinin rsi_n rsi_nb vdd 0 drive
vrsip rsips 0 0
rrsip rsips rsipin 100
xrsip rsipin rsi_p rsi_pb vdd 0 drive
vrsid rsids 0 {vdd}
rrsid rsids rsidin 100
xrsid rsidin rsi_d rsi_db vdd 0 drive
vison isons 0 0
rison isons isonin 100
xison isonin iso_n iso_nb vdd 0 drive
visop isops 0 0
risop isops isopin 100
xisop isopin iso_p iso_pb vdd 0 drive
visod isods 0 {vdd}
risod isods isodin 100
xisod isodin iso_d iso_db vdd 0 drive
visin isins 0 0
risin isins isinin 100
xisin isinin isi_n isi_nb vdd 0 drive
visip isips 0 0
risip isips isipin 100
xisip isipin isi_p isi_pb vdd 0 drive
visid isids 0 {vdd}
risid isids isidin 100
xisid isidin isi_d isi_db vdd 0 drive

* Bus voltages, each output on a bus of its own
vrbn rbns 0 {vdd/2}
rrbn rbns rbus_n 10
vrbp rbps 0 {vdd/2}
rrbp rbps rbus_p 10
vobn obns 0 {vdd/2}
robn obns obus_n 10
vobp obps 0 {vdd/2}
robp obps obus_p 10

* Sources under test, each on a supply ammeter
vddref vdd vddref 0
vddoff vdd vddoff 0
xref vddref 0 iref pd pdb vbn vbp idump vth_n25 vth_n35 vth_p25 vth_p35 rbus_n rbus_p
+ rso_n rso_nb rso_p rso_pb rso_d rso_db rsi_n rsi_nb rsi_p rsi_pb rsi_d rsi_db refsrc
xoff vddoff 0 vbn vbp pd pdb obus_n obus_p iso_n iso_nb iso_p iso_pb iso_d iso_db
+ isi_n isi_nb isi_p isi_pb isi_d isi_db offsrc

* Input dump diode of copier_n
xidump idump idump 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Other bias consumers, four units on each of vbp and vbn as a load estimate
xlp1 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp3 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp4 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpd lpd lpd 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xln1 lnd vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 lnd vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln3 lnd vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln4 lnd vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnd lnd lnd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Copier cores at 10 uA, whose output voltages set the compliance points
xcoren vdd 0 coren corenx corenx corenc coren vbp pd refsrc_ncore
icoren 0 coren dc 10u
rcoren coren 0 20meg
ccoren coren 0 1p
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
xref_r vddr 0 irefr 0 vddr vbnr vbpr idumpr thn25r thn35r thp25r thp35r busnr buspr
+ 0 vddr 0 vddr vddr 0 0 vddr 0 vddr vddr 0 refsrc
xoff_r vddr 0 vbnr vbpr 0 vddr busnr buspr 0 vddr 0 vddr vddr 0 0 vddr 0 vddr vddr 0 offsrc
vidump_r idumpr idumprd 0
xidump_r idumprd idumprd 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
rbusnr busnr 0 1meg
rbuspr buspr 0 1meg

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
let vsink = v(coren) - 0.1
let vsource = v(corep) + 0.1
set vsinkc = $&vsink
set vsourcec = $&vsource
let headroom_source = vsupply - vsource
echo "r5_sink_bus_v = $&vsink"
echo "r5_source_headroom_v = $&headroom_source"
let th1 = v(vth_n25)
let th2 = v(vth_n35)
let th3 = v(vth_p25)
let th4 = v(vth_p35)
echo "vth_n25_v = $&th1"
echo "vth_n35_v = $&th2"
echo "vth_p25_v = $&th3"
echo "vth_p35_v = $&th4"

* Steer the sources to bus_n and the sinks to bus_p at mid-range
alter vrson dc=$vhigh
alter vrsod dc=0
alter vrsip dc=$vhigh
alter vrsid dc=0
alter vison dc=$vhigh
alter visod dc=0
alter visip dc=$vhigh
alter visid dc=0
op
let src = i(vrbn)
let snk = -i(vrbp)
let ibsrc = i(vobn)
let ibsnk = -i(vobp)
set srcmid = $&src
set snkmid = $&snk
set ibsrcmid = $&ibsrc
set ibsnkmid = $&ibsnk
let e1 = 100*(src - 20u)/20u
let e2 = 100*(snk - 20u)/20u
let e3 = 100*(src - snk)/20u
let e4 = 100*(ibsrc - 30u)/30u
let e5 = 100*(ibsnk - 30u)/30u
let e6 = 100*(ibsrc - ibsnk)/30u
echo "iref_source_mid_err_pct = $&e1"
echo "iref_sink_mid_err_pct = $&e2"
echo "iref_source_sink_mid_pct = $&e3"
echo "ib_source_mid_err_pct = $&e4"
echo "ib_sink_mid_err_pct = $&e5"
echo "ib_source_sink_mid_pct = $&e6"
let iddref = i(vddref)*1e6
let iddoff = i(vddoff)*1e6
echo "refsrc_idd_ua = $&iddref"
echo "offsrc_idd_ua = $&iddoff"

* Steer the sources to bus_p and the sinks to bus_n at their compliance points
alter vrson dc=0
alter vrsop dc=$vhigh
alter vrsip dc=0
alter vrsin dc=$vhigh
alter vison dc=0
alter visop dc=$vhigh
alter visip dc=0
alter visin dc=$vhigh
alter vrbp dc=$vsourcec
alter vobp dc=$vsourcec
alter vrbn dc=$vsinkc
alter vobn dc=$vsinkc
op
let src = i(vrbp)
let snk = -i(vrbn)
let ibsrc = i(vobp)
let ibsnk = -i(vobn)
let e1 = 100*(src - 20u)/20u
let e2 = 100*(snk - 20u)/20u
let e3 = 100*(src - snk)/20u
let e4 = 100*(ibsrc - 30u)/30u
let e5 = 100*(ibsnk - 30u)/30u
let e6 = 100*(ibsrc - ibsnk)/30u
echo "iref_source_r5_err_pct = $&e1"
echo "iref_sink_r5_err_pct = $&e2"
echo "iref_source_sink_r5_pct = $&e3"
echo "ib_source_r5_err_pct = $&e4"
echo "ib_sink_r5_err_pct = $&e5"
echo "ib_source_sink_r5_pct = $&e6"

* Return to the mid-range buses and run through power-down
alter vrsop dc=0
alter vrson dc=$vhigh
alter vrsin dc=0
alter vrsip dc=$vhigh
alter visop dc=0
alter vison dc=$vhigh
alter visin dc=0
alter visip dc=$vhigh
alter vrbp dc=$vhalf
alter vobp dc=$vhalf
alter vrbn dc=$vhalf
alter vobn dc=$vhalf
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
let worst = 0
let recovered = 1
foreach out 0 1 2 3
  if $out = 0
    set label = iref_source
    let dev = abs(i(vrbn) - $srcmid) - 10n
  end
  if $out = 1
    set label = iref_sink
    let dev = abs(-i(vrbp) - $snkmid) - 10n
  end
  if $out = 2
    set label = ib_source
    let dev = abs(i(vobn) - $ibsrcmid) - 15n
  end
  if $out = 3
    set label = ib_sink
    let dev = abs(-i(vobp) - $ibsnkmid) - 15n
  end

  * Walk back from the end to the last point outside the band
  let n = length(dev) - 1
  if dev[n] > 0
    let recovered = 0
    echo "$label is not back within 0.05% at the end of the run"
  else
    while dev[n] <= 0
      let n = n - 1
    end
    let trec = (time[n] - tfall)*1e9
    echo "recovery_{$label}_ns = $&trec"
    if trec > worst
      let worst = trec
    end
  end
end
if recovered = 1
  echo "recovery_ns = $&worst"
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
