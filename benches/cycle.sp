* Residue cycle of a full-scale word, and the P copy error while the master holds
.include ../circuits/copier_n.sp
.include ../circuits/copier_p.sp
.include ../circuits/refsrc.sp
.include ../circuits/offsrc.sp
.include ../circuits/calsrc.sp
.include phases/cycle.inc

* supply ramp
vdd vdd 0 pwl(0 0 200n {vdd})
vss vss 0 0
vpd pd 0 0
vpdb pdb 0 pwl(0 0 200n {vdd})

* reference current with its source resistance and capacitance
iref_src 0 iref 20u
rref iref 0 20meg
cref iref 0 0.5p

* input source with its output resistance and capacitance
rin iin_node 0 20meg
cin iin_node 0 1p
vmi iin_node iin 0

* reference master and biases
xref vdd vss iref pd pdb vbn vbp vbpa vbna vbpc vbnc vpin idump vth_n25 vth_n35 vth_p25 vth_p35
+ hold holdb rf1 rf1b refsrc

* Copier pairs
* Every block reaches each bus through an ammeter of its own, so that the bench knows
* what each copier sampled and what each source put on the bus.
xcopier_n vdd vss iin bus_n_cn bus_p_cn sns_n vbpc idump
+ n_g1 n_g1b n_s1 n_s1b n_o1 n_o1b n_d1 n_d1b n_g2 n_g2b n_s2 n_s2b n_o2 n_o2b n_d2 n_d2b
+ n_in n_inb n_id n_idb pd copier_n
vmnn bus_n bus_n_cn 0
vmnp bus_p bus_p_cn 0
xcopier_p vdd vss bus_n_cp bus_p_cp sns_p vbnc
+ p_g1 p_g1b p_s1 p_s1b p_o1 p_o1b p_d1 p_d1b p_g2 p_g2b p_s2 p_s2b p_o2 p_o2b p_d2 p_d2b
+ pdb copier_p
vmpn bus_n_cp bus_n 0
vmpp bus_p_cp bus_p 0

* Ib source
xoffsrc vdd vss vbn vbp pd pdb bus_n_os bus_p_os ibr iso_n iso_nb iso_p iso_pb iso_d iso_db
+ iso_r iso_rb offsrc
vmon bus_n_os bus_n 0
vmop bus_p_os bus_p 0

* calibrated cells; cells b are refreshed and serve, cells a refresh during the word
xcalsrc vdd vss vbpa vbna vpin iref ibr bus_n_cs bus_p_cs word wordb rf1 rf1b rf2 rf2b rf3 rf3b
+ sink_ga sink_gab sink_gb sink_gbb src_ga src_gab src_gb src_gbb vss vdd ib_gb ib_gbb
+ rso_n rso_nb rso_p rso_pb rso_d rso_db rsi_n rsi_nb rsi_p rsi_pb rsi_d rsi_db
+ isi_n isi_nb isi_p isi_pb isi_d isi_db calsrc
vmcn bus_n_cs bus_n 0
vmcp bus_p_cs bus_p 0

* The comparators are left out. Strobed on the sense nodes as in the converter, they
* moved both figures by less than 1.5 nA at tt and ff_hot and doubled the CPU time.
* Their off input switches stay as a load estimate.
csns_n sns_n vss 5f
csns_p sns_p vss 5f

* wire load estimate, as in the top netlist
cbus_n bus_n vss 40f
cbus_p bus_p vss 40f
cthreshold_n25 vth_n25 vss 20f
cthreshold_n35 vth_n35 vss 20f
cthreshold_p25 vth_p25 vss 20f
cthreshold_p35 vth_p35 vss 20f

* KLU cuts the matrix factor time; no noise analysis runs here.
.option klu

.control
set num_threads=1

* Gear steps of at most 0.5 ns with trtol=1. With the copier benches' 1 ns steps the
* residue error at ss_cold moved by 5 nA with a probe resistor's value.
option method=gear trtol=1
save i(vmi) i(vmnn) i(vmnp) i(vmpn) i(vmpp) i(vmop) i(vmcp) i(vmcn) v(bus_n) v(bus_p)
tran 0.1n 4500n 0 0.5n

* Read each current once, 1 ns before the edge that ends its period; a failed
* measure keeps its sentinel
let ok = 1
set currents = ( in1 busn1 in2 busn2 ib1 iref1 ib2 iref2 pdrive1 sinks1 pdrive2 sinks2 ndrive jp1 jp2 pout60 )
foreach name $currents
  let $name = -1
end
meas tran in1 find i(vmi) at=2999n
meas tran busn1 find i(vmnn) at=2999n
meas tran in2 find i(vmi) at=3249n
meas tran busn2 find i(vmnn) at=3249n
meas tran ib1 find i(vmop) at=3499n
meas tran iref1 find i(vmcp) at=3499n
meas tran ib2 find i(vmop) at=3749n
meas tran iref2 find i(vmcp) at=3749n
meas tran pdrive1 find i(vmpn) at=3999n
meas tran sinks1 find i(vmcn) at=3999n
meas tran pdrive2 find i(vmpn) at=4249n
meas tran sinks2 find i(vmcn) at=4249n
meas tran ndrive find i(vmnp) at=4499n
meas tran jp1 find i(vmpp) at=3499n
meas tran jp2 find i(vmpp) at=3749n
meas tran pout60 find i(vmpn) at=3811n
foreach name $currents
  if $name = -1
    echo "measure $name failed"
    let ok = 0
  end
end

if ok = 1
  * Cycle 1: each P copier should hold twice the N sample less Ib and Iref
  let sample_n = in1 + busn1 + in2 + busn2
  let ideal_p1 = sample_n - ib1 - iref1
  let ideal_p2 = sample_n - ib2 - iref2
  let error_p = (pdrive1 - ideal_p1 - ideal_p2)/2*1e9

  * Cycle 2, while the master holds: each N copier should hold the P pair's sum less
  * the Ib and Iref sinks, as it sampled them
  let ideal_n1 = pdrive1 + sinks1
  let ideal_n2 = pdrive2 + sinks2
  let error_n = (ndrive - ideal_n1 - ideal_n2)/2*1e9

  * The same P copies as the copier benches read them: each copier's current 1 ns before
  * its gate switch opens, and the pair's output 60 ns after copier 2's gate opens, which
  * falls while the master holds
  let copy_hold = (pout60 - jp1 - jp2)/2
  let copy_hold_na = copy_hold*1e9
  let copy_hold_pct = abs(copy_hold)/40u*100

  let residue_ua = (ideal_p1 + ideal_p2)/2*1e6
  let next_ua = (ideal_n1 + ideal_n2)/2*1e6
  let ib_ua = ib1*1e6
  let iref_ua = iref1*1e6
  let sinks_ua = -sinks1*1e6
  echo "residue_error_na = $&error_p"
  echo "next_residue_error_na = $&error_n"
  echo "copy_hold_error_na = $&copy_hold_na"
  echo "copy_hold_error_pct = $&copy_hold_pct"
  echo "residue_ua = $&residue_ua"
  echo "next_residue_ua = $&next_ua"
  echo "ib_ua = $&ib_ua"
  echo "iref_ua = $&iref_ua"
  echo "sinks_ua = $&sinks_ua"
end
.endc
.end
