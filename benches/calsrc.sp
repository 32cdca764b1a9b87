calsrc refresh of one word, then each held current against its reference
.include ../circuits/refsrc.sp
.include ../circuits/offsrc.sp
.include ../circuits/calsrc.sp

vdd vdd 0 {vdd}
.options reltol=1e-5 abstol=1e-14 vntol=1e-8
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

* Copier cores sampling 10 uA, whose sense nodes give the bus voltages of a 10 uA sample
xcoren vdd 0 coren corenx corenx corenc coren vbp 0 refsrc_ncore
icoren 0 coren dc 10u
rcoren coren 0 20meg
ccoren coren 0 1p
xcorep vdd 0 corep corepx corepx corepc corep vbn vdd refsrc_pcore
icorep corep 0 dc 10u
rcorep corep 0 20meg
ccorep corep 0 1p

* Bus voltages, the calibrated cells and offsrc each on buses of their own
* While sample is high, cbus_n and cbus_p sit at the sense nodes of the cores instead of vdd/2.
vsample sample 0 dc 0 pwl(0n 0 2257n 0 2258n 1 2500n 1 2501n 0 2757n 0 2758n 1 3000n 1 3001n 0)
bcbn cbnb 0 v={vdd/2} + v(sample)*(v(coren) - {vdd/2})
vcbn cbns cbnb 0
rcbn cbns cbus_n 10
bcbp cbpb 0 v={vdd/2} + v(sample)*(v(corep) - {vdd/2})
vcbp cbps cbpb 0
rcbp cbps cbus_p 10
vobn obns 0 {vdd/2}
robn obns obus_n 10
vobp obps 0 {vdd/2}
robp obps obus_p 10

* Input dump diode of copier_n
xidump idump idump 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Blocks under test; cells a serve the first word and are never refreshed
xref vdd 0 iref 0 vdd vbn vbp vbpa vbna vrefpin idump vth_n25 vth_n35 vth_p25 vth_p35
+ hold holdb rf1 rf1b refsrc
xoff vdd 0 vbn vbp 0 vdd obus_n obus_p ibr iso_n iso_nb iso_p iso_pb iso_d iso_db
+ iso_r iso_rb offsrc
xcal vdd 0 vbpa vbna vrefpin iref ibr cbus_n cbus_p word wordb rf1 rf1b rf2 rf2b rf3 rf3b
+ 0 vdd sink_gb sink_gbb 0 vdd src_gb src_gbb 0 vdd ib_gb ib_gbb
+ 0 vdd rso_p rso_pb rso_d rso_db rsi_n rsi_nb 0 vdd rsi_d rsi_db isi_n isi_nb 0 vdd isi_d isi_db
+ calsrc

* Phases, periods of 250 ns from 250 ns
* Refresh in the bench periods 1 to 6 with cells b idle, word toggle 10 ns after them,
* then cells b on the buses: Iref sink and source for two periods, Ib sink for two, the
* Iref pair again for droop. The Ib source is on obus_p but in bench periods 5 and 6.
* The first period of the Ib sink and of the second Iref pair runs at the 10 uA sample.
vhold hold_src 0 dc 0 pwl(0n 0 250n 0 251n {vdd} 757n {vdd} 758n 0)
vrf1 rf1_src 0 dc 0 pwl(0n 0 253n 0 254n {vdd} 753n {vdd} 754n 0)
vsink_gb sink_gb_src 0 dc 0 pwl(0n 0 257n 0 258n {vdd} 750n {vdd} 751n 0)
vrf2 rf2_src 0 dc 0 pwl(0n 0 757n 0 758n {vdd} 1253n {vdd} 1254n 0)
vsrc_gb src_gb_src 0 dc 0 pwl(0n 0 757n 0 758n {vdd} 1250n {vdd} 1251n 0)
vrf3 rf3_src 0 dc 0 pwl(0n 0 1257n 0 1258n {vdd} 1753n {vdd} 1754n 0)
vib_gb ib_gb_src 0 dc 0 pwl(0n 0 1257n 0 1258n {vdd} 1750n {vdd} 1751n 0)
viso_r iso_r_src 0 dc 0 pwl(0n 0 1257n 0 1258n {vdd} 1753n {vdd} 1754n 0)
vrsi_n rsi_n_src 0 dc 0 pwl(0n 0 1771n 0 1772n {vdd} 2253n {vdd} 2254n 0 2757n 0 2758n {vdd} 3250n {vdd} 3251n 0)
vrso_p rso_p_src 0 dc 0 pwl(0n 0 1771n 0 1772n {vdd} 2253n {vdd} 2254n 0 2757n 0 2758n {vdd} 3250n {vdd} 3251n 0)
visi_n isi_n_src 0 dc 0 pwl(0n 0 2257n 0 2258n {vdd} 2753n {vdd} 2754n 0)
viso_p iso_p_src 0 dc {vdd} pwl(0n {vdd} 1253n {vdd} 1254n 0 1757n 0 1758n {vdd})
viso_d iso_d_src 0 dc 0 pwl(0n 0 1253n 0 1254n {vdd} 1257n {vdd} 1258n 0 1753n 0 1754n {vdd} 1757n {vdd} 1758n 0)
vword word_src 0 dc {vdd} pwl(0n {vdd} 1763n {vdd} 1764n 0)
vrsi_d rsi_d_src 0 dc {vdd} pwl(0n {vdd} 1767n {vdd} 1768n 0 2257n 0 2258n {vdd} 2753n {vdd} 2754n 0)
vrso_d rso_d_src 0 dc {vdd} pwl(0n {vdd} 1767n {vdd} 1768n 0 2257n 0 2258n {vdd} 2753n {vdd} 2754n 0)
visi_d isi_d_src 0 dc {vdd} pwl(0n {vdd} 2253n {vdd} 2254n 0 2757n 0 2758n {vdd})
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

* Gear steps of at most 1 ns
option method=gear
save i(vcbn) i(vcbp) i(vobp) v(iref)
tran 1n 3250n 0 1n

* Read each figure once; a failed measure leaves its sentinel
let ok = 1
foreach name ib4 ib7 ib9 pin sink1 source1 ibsink ibsource sink3 source3 ibsinkc sinkc sourcec
  let $name = -1
end
meas tran ib4 find i(vobp) at=248n
meas tran ib7 find i(vobp) at=998n
meas tran ib9 find i(vobp) at=1248n
meas tran pin avg v(iref) from=650n to=748n
meas tran sink1 find i(vcbn) at=2248n
meas tran source1 find i(vcbp) at=2248n
meas tran ibsink find i(vcbn) at=2748n
meas tran ibsource find i(vobp) at=2748n
meas tran sink3 find i(vcbn) at=3248n
meas tran source3 find i(vcbp) at=3248n
meas tran ibsinkc find i(vcbn) at=2498n
meas tran sinkc find i(vcbn) at=2998n
meas tran sourcec find i(vcbp) at=2998n
foreach name ib4 ib7 ib9 pin sink1 source1 ibsink ibsource sink3 source3 ibsinkc sinkc sourcec
  if $name = -1
    echo "measure $name failed"
    let ok = 0
  end
end

if ok = 1
  let isink = -sink1
  let isource = source1
  let ibsnk = -ibsink
  let sink_error = 100*(isink - 20u)/20u
  let source_error = 100*(isource - isink)/20u
  let ib_error = (ibsnk - ibsource)*1e9
  let ib_abs = ibsource*1e6
  let ib_abs_error = (ibsource - 30u)*1e6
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
  let sink_compliance = 100*(sink3 - sinkc)/20u
  let source_compliance = 100*(sourcec - source3)/20u
  let ib_compliance = (ibsink - ibsinkc)*1e9
  echo "iref_sink_error_pct = $&sink_error"
  echo "iref_source_error_pct = $&source_error"
  echo "ib_sink_error_na = $&ib_error"
  echo "ib_source_ua = $&ib_abs"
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
