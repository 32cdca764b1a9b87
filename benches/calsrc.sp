calsrc refresh from empty after a supply ramp, a second refresh, then each held current against its reference
.include ../circuits/refsrc.sp
.include ../circuits/offsrc.sp
.include ../circuits/calsrc.sp

* Supply ramp from zero with the bench currents present, as in the converter benches
vdd vdd 0 pwl(0 0 200n {vdd})
* Loose node and current tolerances with a tight reltol. Against vntol=1e-8, abstol=1e-14
* and reltol=1e-5 these take a third of the Newton iterations and move no figure by more
* than 0.001 % or 0.3 nA of droop. A vntol of 1e-6, or device bypass, moved the droop
* figure by 5 nA.
.options reltol=3e-5 abstol=1e-13 vntol=1e-7
* KLU cuts the matrix factor time; no noise analysis runs here.
.option klu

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

* Copier cores whose sense nodes give the bus voltages of a sample
* The N core samples 10 uA, the P cores 10 and 48 uA. Their currents start after the
* supply ramp, because a sink into a core without supply would pull its node far below vss.
xcoren vdd 0 coren corenx corenx corenc coren vbp 0 refsrc_ncore
icoren 0 coren dc 0 pwl(0 0 200n 0 400n 10u)
rcoren coren 0 20meg
ccoren coren 0 1p
xcorep vdd 0 corep corepx corepx corepc corep vbn vdd refsrc_pcore
icorep corep 0 dc 0 pwl(0 0 200n 0 400n 10u)
rcorep corep 0 20meg
ccorep corep 0 1p
xcorep48 vdd 0 corep48 corep48x corep48x corep48c corep48 vbn vdd refsrc_pcore
icorep48 corep48 0 dc 0 pwl(0 0 200n 0 400n 48u)
rcorep48 corep48 0 20meg
ccorep48 corep48 0 1p

* Bus voltages, the calibrated cells and offsrc each on buses of their own
* While sample is high, cbus_n and cbus_p sit at the 10 uA sense nodes instead of vdd/2.
* While p10 or p48 is high, obus_p sits at the P sense node of that sample.
vsample sample 0 dc 0 pwl(0n 0 4503n 0 4504n 1 5003n 1 5004n 0)
vp10 p10 0 dc 0 pwl(0n 0 4250n 0 4251n 1 4500n 1 4501n 0)
vp48 p48 0 dc 0 pwl(0n 0 4500n 0 4501n 1 4750n 1 4751n 0)
bcbn cbnb 0 v=v(vdd)/2 + v(sample)*(v(coren) - v(vdd)/2)
vcbn cbns cbnb 0
rcbn cbns cbus_n 10
bcbp cbpb 0 v=v(vdd)/2 + v(sample)*(v(corep) - v(vdd)/2)
vcbp cbps cbpb 0
rcbp cbps cbus_p 10
bobp obpb 0 v=v(vdd)/2 + v(p10)*(v(corep) - v(vdd)/2) + v(p48)*(v(corep48) - v(vdd)/2)
vobp obps obpb 0
robp obps obus_p 10
bobn obns 0 v=v(vdd)/2
robn obns obus_n 10

* Input dump diode of copier_n
xidump idump idump 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Blocks under test
xref vdd 0 iref 0 vdd vbn vbp vbpa vbna vbpc vbnc vrefpin idump vth_n25 vth_n35 vth_p25 vth_p35
+ hold holdb rf1 rf1b refsrc
* The Ib source never goes to bus_n here, so that switch is held open.
xoff vdd 0 vbn vbp 0 vdd obus_n obus_p ibr 0 vdd iso_p iso_pb iso_d iso_db
+ iso_r iso_rb offsrc
xcal vdd 0 vbpa vbna vrefpin iref ibr cbus_n cbus_p word wordb rf1 rf1b rf2 rf2b rf3 rf3b
+ 0 vdd sink_gb sink_gbb 0 vdd src_gb src_gbb 0 vdd ib_gb ib_gbb
+ 0 vdd rso_p rso_pb rso_d rso_db rsi_n rsi_nb 0 vdd rsi_d rsi_db isi_n isi_nb 0 vdd isi_d isi_db
+ calsrc

* Phases
* Every cell sits empty on its dump from the ramp on. Cells b refresh from that state
* from 750 ns (Iref sink, Iref source, Ib sink, two periods of 250 ns each), serve for
* two periods, and refresh again from their held currents from 2750 ns. They serve from
* 4250 ns: the Iref pair at vdd/2 and then at the 10 uA sample, the Ib sink at the 10 uA
* sample and then at vdd/2, and the Iref pair at vdd/2 again for droop. Cells a are
* never refreshed and stay on their dumps. The Ib source is on obus_p except while it
* refreshes a cell, at the P sample of 10 uA from 4250 ns and of 48 uA from 4500 ns.
vhold hold_src 0 dc 0 pwl(0n 0 750n 0 751n {vdd} 1257n {vdd} 1258n 0 2750n 0 2751n {vdd} 3257n {vdd} 3258n 0)
vrf1 rf1_src 0 dc 0 pwl(0n 0 753n 0 754n {vdd} 1253n {vdd} 1254n 0 2753n 0 2754n {vdd} 3253n {vdd} 3254n 0)
vsink_gb sink_gb_src 0 dc 0 pwl(0n 0 757n 0 758n {vdd} 1250n {vdd} 1251n 0 2757n 0 2758n {vdd} 3250n {vdd} 3251n 0)
vrf2 rf2_src 0 dc 0 pwl(0n 0 1257n 0 1258n {vdd} 1753n {vdd} 1754n 0 3257n 0 3258n {vdd} 3753n {vdd} 3754n 0)
vsrc_gb src_gb_src 0 dc 0 pwl(0n 0 1257n 0 1258n {vdd} 1750n {vdd} 1751n 0 3257n 0 3258n {vdd} 3750n {vdd} 3751n 0)
vrf3 rf3_src 0 dc 0 pwl(0n 0 1757n 0 1758n {vdd} 2253n {vdd} 2254n 0 3757n 0 3758n {vdd} 4253n {vdd} 4254n 0)
vib_gb ib_gb_src 0 dc 0 pwl(0n 0 1757n 0 1758n {vdd} 2250n {vdd} 2251n 0 3757n 0 3758n {vdd} 4250n {vdd} 4251n 0)
viso_r iso_r_src 0 dc 0 pwl(0n 0 1757n 0 1758n {vdd} 2253n {vdd} 2254n 0 3757n 0 3758n {vdd} 4253n {vdd} 4254n 0)
vrsi_n rsi_n_src 0 dc 0 pwl(0n 0 2271n 0 2272n {vdd} 2503n {vdd} 2504n 0 4271n 0 4272n {vdd} 4743n {vdd} 4744n 0 5247n 0 5248n {vdd} 5500n {vdd} 5501n 0)
vrso_p rso_p_src 0 dc 0 pwl(0n 0 2271n 0 2272n {vdd} 2503n {vdd} 2504n 0 4271n 0 4272n {vdd} 4743n {vdd} 4744n 0 5247n 0 5248n {vdd} 5500n {vdd} 5501n 0)
visi_n isi_n_src 0 dc 0 pwl(0n 0 2507n 0 2508n {vdd} 2733n {vdd} 2734n 0 4747n 0 4748n {vdd} 5243n {vdd} 5244n 0)
viso_p iso_p_src 0 dc 0 pwl(0n 0 200n {vdd} 1753n {vdd} 1754n 0 2257n 0 2258n {vdd} 3753n {vdd} 3754n 0 4257n 0 4258n {vdd})
viso_d iso_d_src 0 dc 0 pwl(0n 0 1753n 0 1754n {vdd} 1757n {vdd} 1758n 0 2253n 0 2254n {vdd} 2257n {vdd} 2258n 0 3753n 0 3754n {vdd} 3757n {vdd} 3758n 0 4253n 0 4254n {vdd} 4257n {vdd} 4258n 0)
vword word_src 0 dc 0 pwl(0n 0 200n {vdd} 2263n {vdd} 2264n 0 2743n 0 2744n {vdd} 4263n {vdd} 4264n 0)
vrsi_d rsi_d_src 0 dc 0 pwl(0n 0 200n {vdd} 2267n {vdd} 2268n 0 2507n 0 2508n {vdd} 4267n {vdd} 4268n 0 4747n 0 4748n {vdd} 5243n {vdd} 5244n 0)
vrso_d rso_d_src 0 dc 0 pwl(0n 0 200n {vdd} 2267n {vdd} 2268n 0 2507n 0 2508n {vdd} 4267n {vdd} 4268n 0 4747n 0 4748n {vdd} 5243n {vdd} 5244n 0)
visi_d isi_d_src 0 dc 0 pwl(0n 0 200n {vdd} 2503n {vdd} 2504n 0 2737n 0 2738n {vdd} 4743n {vdd} 4744n 0 5247n 0 5248n {vdd})
rhold hold_src hold_in 100
xhold hold_in hold holdb vdd 0 drive
rrf1 rf1_src rf1_in 100
xrf1 rf1_in rf1 rf1b vdd 0 drive
rsink_gb sink_gb_src sink_gb_in 100
xsink_gb sink_gb_in sink_gb sink_gbb vdd 0 drive
rrf2 rf2_src rf2_in 100
xrf2 rf2_in rf2 rf2b vdd 0 drive
rsrc_gb src_gb_src src_gb_in 100
xsrc_gb src_gb_in src_gb src_gbb vdd 0 drive
rrf3 rf3_src rf3_in 100
xrf3 rf3_in rf3 rf3b vdd 0 drive
rib_gb ib_gb_src ib_gb_in 100
xib_gb ib_gb_in ib_gb ib_gbb vdd 0 drive
riso_r iso_r_src iso_r_in 100
xiso_r iso_r_in iso_r iso_rb vdd 0 drive
rrsi_n rsi_n_src rsi_n_in 100
xrsi_n rsi_n_in rsi_n rsi_nb vdd 0 drive
rrso_p rso_p_src rso_p_in 100
xrso_p rso_p_in rso_p rso_pb vdd 0 drive
risi_n isi_n_src isi_n_in 100
xisi_n isi_n_in isi_n isi_nb vdd 0 drive
riso_p iso_p_src iso_p_in 100
xiso_p iso_p_in iso_p iso_pb vdd 0 drive
riso_d iso_d_src iso_d_in 100
xiso_d iso_d_in iso_d iso_db vdd 0 drive
rword word_src word_in 100
xword word_in word wordb vdd 0 drive
rrsi_d rsi_d_src rsi_d_in 100
xrsi_d rsi_d_in rsi_d rsi_db vdd 0 drive
rrso_d rso_d_src rso_d_in 100
xrso_d rso_d_in rso_d rso_db vdd 0 drive
risi_d isi_d_src isi_d_in 100
xisi_d isi_d_in isi_d isi_db vdd 0 drive

.control
set num_threads=1

* Gear steps of at most 2 ns
option method=gear
save i(vcbn) i(vcbp) i(vobp) v(iref) v(obus_p)
tran 1n 5500n 0 2n
rusage time traniter

* Read each figure once; a failed measure leaves its sentinel
let ok = 1
foreach name ib4 ib7 ib9 pin esink esource eibsink sink1 source1 src10 sinkc sourcec src48 ibsinkc ibsink sink3 source3 vp10 vp48
  let $name = -1
end
meas tran esink find i(vcbn) at=2498n
meas tran esource find i(vcbp) at=2498n
meas tran eibsink find i(vcbn) at=2730n
meas tran ib4 find i(vobp) at=2748n
meas tran pin avg v(iref) from=3150n to=3248n
meas tran ib7 find i(vobp) at=3498n
meas tran ib9 find i(vobp) at=3748n
meas tran sink1 find i(vcbn) at=4498n
meas tran source1 find i(vcbp) at=4498n
meas tran src10 find i(vobp) at=4498n
meas tran vp10 find v(obus_p) at=4498n
meas tran sinkc find i(vcbn) at=4740n
meas tran sourcec find i(vcbp) at=4740n
meas tran src48 find i(vobp) at=4748n
meas tran vp48 find v(obus_p) at=4748n
meas tran ibsinkc find i(vcbn) at=4998n
meas tran ibsink find i(vcbn) at=5240n
meas tran sink3 find i(vcbn) at=5498n
meas tran source3 find i(vcbp) at=5498n
foreach name ib4 ib7 ib9 pin esink esource eibsink sink1 source1 src10 sinkc sourcec src48 ibsinkc ibsink sink3 source3 vp10 vp48
  if $name = -1
    echo "measure $name failed"
    let ok = 0
  end
end

if ok = 1
  * Cells refreshed from empty
  let empty_sink = 100*(-esink - 20u)/20u
  let empty_source = 100*(esource + esink)/20u
  let empty_ib10 = (-eibsink - src10)*1e9
  let empty_ib48 = (-eibsink - src48)*1e9
  let empty_ib = empty_ib10
  if abs(empty_ib48) > abs(empty_ib)
    let empty_ib = empty_ib48
  end

  * Cells refreshed from their held currents
  let isink = -sink1
  let isource = source1
  let sink_error = 100*(isink - 20u)/20u
  let source_error = 100*(isource - isink)/20u
  * The Ib sink against the Ib source at the P samples of 10 and 48 uA, the worse
  let ib_error10 = (-ibsink - src10)*1e9
  let ib_error48 = (-ibsink - src48)*1e9
  let ib_error = ib_error10
  if abs(ib_error48) > abs(ib_error)
    let ib_error = ib_error48
  end
  let ib_abs = src10*1e6
  let ib_abs_error = (src10 - 30u)*1e6
  let master7 = 100*(ib7 - ib4)/ib4
  let master9 = 100*(ib9 - ib4)/ib4

  * Scale the change over four periods to the longest hold, 37 periods
  let droop_sink = abs(sink3 - sink1)*1e9*37/4
  let droop_source = abs(source3 - source1)*1e9*37/4
  let droop = droop_sink
  if droop_source > droop
    let droop = droop_source
  end

  * Compare each cell at the 10 uA sample with the same hold at vdd/2
  let sink_compliance = 100*(sink1 - sinkc)/20u
  let source_compliance = 100*(sourcec - source1)/20u
  let ib_compliance = (ibsink - ibsinkc)*1e9
  echo "empty_sink_error_pct = $&empty_sink"
  echo "empty_source_error_pct = $&empty_source"
  echo "empty_ib_error_na = $&empty_ib"
  echo "iref_sink_error_pct = $&sink_error"
  echo "iref_source_error_pct = $&source_error"
  echo "ib_sink_error_na = $&ib_error"
  echo "ib_sink_error_p10_na = $&ib_error10"
  echo "ib_sink_error_p48_na = $&ib_error48"
  echo "ib_source_ua = $&ib_abs"
  echo "bus_p10_v = $&vp10"
  echo "bus_p48_v = $&vp48"
  echo "ib_source_error_ua = $&ib_abs_error"
  echo "iref_pin_refresh_v = $&pin"
  echo "master_p7_pct = $&master7"
  echo "master_p9_pct = $&master9"
  echo "droop_na = $&droop"
  echo "iref_sink_compliance_pct = $&sink_compliance"
  echo "iref_source_compliance_pct = $&source_compliance"
  echo "ib_sink_compliance_na = $&ib_compliance"
end
.endc
.end
