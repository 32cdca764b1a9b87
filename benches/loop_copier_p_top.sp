* loop_copier_p_top P copier loop gains on the converter's buses
.include ../circuits/copier_n.sp
.include ../circuits/copier_p.sp
.include ../circuits/refsrc.sp
.include ../circuits/offsrc.sp
.include ../circuits/calsrc.sp
.include ../circuits/comparator.sp

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}

* reference current with its source resistance and capacitance
iref_src 0 iref 20u
rref iref 0 20meg
cref iref 0 1p

* input source, on the input dump of copier_n throughout
iin_src 0 iin 39.05u
rin iin 0 20meg
cin iin 0 2p

* bench currents: the N samples on bus_n, and on bus_p a stand-in for the N copies or the
* trim of the P sample
ibench_n 0 bus_n dc 0
ibench_p bus_p 0 dc 0

* Phase driver outputs
* Each control and its complement is a DC source, set per state in the control section.
* The netlist levels are the idle state: every copier and cell on its dump, cells a
* serving, comparators latched as in the second half of a period. The states whose loops
* are measured in the first half of their period have the comparators tracking instead.
vc_n_g1 n_g1 0 0
vn_n_g1 n_g1b 0 {vdd}
vc_n_s1 n_s1 0 0
vn_n_s1 n_s1b 0 {vdd}
vc_n_o1 n_o1 0 0
vn_n_o1 n_o1b 0 {vdd}
vc_n_d1 n_d1 0 {vdd}
vn_n_d1 n_d1b 0 0
vc_n_g2 n_g2 0 0
vn_n_g2 n_g2b 0 {vdd}
vc_n_s2 n_s2 0 0
vn_n_s2 n_s2b 0 {vdd}
vc_n_o2 n_o2 0 0
vn_n_o2 n_o2b 0 {vdd}
vc_n_d2 n_d2 0 {vdd}
vn_n_d2 n_d2b 0 0
vc_n_in n_in 0 0
vn_n_in n_inb 0 {vdd}
vc_n_id n_id 0 {vdd}
vn_n_id n_idb 0 0
vc_p_g1 p_g1 0 0
vn_p_g1 p_g1b 0 {vdd}
vc_p_s1 p_s1 0 0
vn_p_s1 p_s1b 0 {vdd}
vc_p_o1 p_o1 0 0
vn_p_o1 p_o1b 0 {vdd}
vc_p_d1 p_d1 0 {vdd}
vn_p_d1 p_d1b 0 0
vc_p_g2 p_g2 0 0
vn_p_g2 p_g2b 0 {vdd}
vc_p_s2 p_s2 0 0
vn_p_s2 p_s2b 0 {vdd}
vc_p_o2 p_o2 0 0
vn_p_o2 p_o2b 0 {vdd}
vc_p_d2 p_d2 0 {vdd}
vn_p_d2 p_d2b 0 0
vc_iso_n iso_n 0 0
vn_iso_n iso_nb 0 {vdd}
vc_iso_p iso_p 0 0
vn_iso_p iso_pb 0 {vdd}
vc_iso_r iso_r 0 0
vn_iso_r iso_rb 0 {vdd}
vc_iso_d iso_d 0 {vdd}
vn_iso_d iso_db 0 0
vc_isi_n isi_n 0 0
vn_isi_n isi_nb 0 {vdd}
vc_isi_p isi_p 0 0
vn_isi_p isi_pb 0 {vdd}
vc_isi_d isi_d 0 {vdd}
vn_isi_d isi_db 0 0
vc_rsi_n rsi_n 0 0
vn_rsi_n rsi_nb 0 {vdd}
vc_rsi_p rsi_p 0 0
vn_rsi_p rsi_pb 0 {vdd}
vc_rsi_d rsi_d 0 {vdd}
vn_rsi_d rsi_db 0 0
vc_rso_n rso_n 0 0
vn_rso_n rso_nb 0 {vdd}
vc_rso_p rso_p 0 0
vn_rso_p rso_pb 0 {vdd}
vc_rso_d rso_d 0 {vdd}
vn_rso_d rso_db 0 0
vc_rf1 rf1 0 0
vn_rf1 rf1b 0 {vdd}
vc_rf2 rf2 0 0
vn_rf2 rf2b 0 {vdd}
vc_rf3 rf3 0 0
vn_rf3 rf3b 0 {vdd}
vc_word word 0 {vdd}
vn_word wordb 0 0
vc_sink_ga sink_ga 0 0
vn_sink_ga sink_gab 0 {vdd}
vc_sink_gb sink_gb 0 0
vn_sink_gb sink_gbb 0 {vdd}
vc_src_ga src_ga 0 0
vn_src_ga src_gab 0 {vdd}
vc_src_gb src_gb 0 0
vn_src_gb src_gbb 0 {vdd}
vc_ib_ga ib_ga 0 0
vn_ib_ga ib_gab 0 {vdd}
vc_ib_gb ib_gb 0 0
vn_ib_gb ib_gbb 0 {vdd}
vc_hold hold 0 0
vn_hold holdb 0 {vdd}
vc_side side 0 0
vn_side sideb 0 {vdd}
vc_trk trk 0 0
vn_trk trkb 0 {vdd}

* reference master and biases
xrefsrc vdd vss iref pd pdb vbn vbp vbpa vbna vbpc vbnc vpin idump vth_n25 vth_n35 vth_p25 vth_p35
+ hold holdb rf1 rf1b refsrc

* copier pairs
xcopier_n vdd vss iin bus_n_cn bus_p_cn sns_n vbpc idump
+ n_g1 n_g1b n_s1 n_s1b n_o1 n_o1b n_d1 n_d1b n_g2 n_g2b n_s2 n_s2b n_o2 n_o2b n_d2 n_d2b
+ n_in n_inb n_id n_idb pd copier_n
xcopier_p vdd vss bus_n_cp bus_p_cp sns_p vbnc
+ p_g1 p_g1b p_s1 p_s1b p_o1 p_o1b p_d1 p_d1b p_g2 p_g2b p_s2 p_s2b p_o2 p_o2b p_d2 p_d2b
+ pdb copier_p

* Ib source
xoffsrc vdd vss vbn vbp pd pdb bus_n_os bus_p_os ibr iso_n iso_nb iso_p iso_pb iso_d iso_db
+ iso_r iso_rb offsrc

* calibrated cells
xcalsrc vdd vss vbpa vbna vpin iref ibr bus_n_cs bus_p_cs word wordb rf1 rf1b rf2 rf2b rf3 rf3b
+ sink_ga sink_gab sink_gb sink_gbb src_ga src_gab src_gb src_gbb ib_ga ib_gab ib_gb ib_gbb
+ rso_n rso_nb rso_p rso_pb rso_d rso_db rsi_n rsi_nb rsi_p rsi_pb rsi_d rsi_db
+ isi_n isi_nb isi_p isi_pb isi_d isi_db calsrc

* comparators at 35 uA and 25 uA
xcomparator_hi vdd vss sns_n_cmp sns_p_cmp vth_n35 vth_p35 side sideb trk trkb q_hi q_hib comparator
xcomparator_lo vdd vss sns_n_cmp sns_p_cmp vth_n25 vth_p25 side sideb trk trkb q_lo q_lob comparator

* Bus ammeters
* Each block reaches each bus through one of these, so that the bench can print what
* every block puts on the bus (positive into the bus).
vmn_copier_n bus_n_cn bus_n 0
vmp_copier_n bus_p_cn bus_p 0
vmn_copier_p bus_n_cp bus_n 0
vmp_copier_p bus_p_cp bus_p 0
vmn_offsrc bus_n_os bus_n 0
vmp_offsrc bus_p_os bus_p 0
vmn_calsrc bus_n_cs bus_n 0
vmp_calsrc bus_p_cs bus_p 0

* Sense node ammeters
* A tracking comparator passes current between the sense node and its threshold input
* through its latch pair, 18 uA at ff_hot with the sense node parked on its dump, which
* is why the comparators stay latched in every state but the first half of a sample.
* Copier 1 samples the small current left at its sampling voltage along with the bus
* current, so the bench prints it.
vms_n sns_n sns_n_cmp 0
vms_p sns_p sns_p_cmp 0

* wire load estimate, as in the top netlist
cbus_n bus_n vss 40f
cbus_p bus_p vss 40f
cthreshold_n25 vth_n25 vss 20f
cthreshold_n35 vth_n35 vss 20f
cthreshold_p25 vth_p25 vss 20f
cthreshold_p35 vth_p35 vss 20f

* Held gates
* Each gate that the converter holds on its capacitor is tied to the voltage that its own
* sampling or refresh state left, through 1 MOhm, and through 1 TOhm while it is free.
* Through 1 GOhm, as in loop_copier_p, the off switches' leakage left the held gates 1 to
* 2 mV off at tt and moved each N copy by 0.19 uA. 1 MOhm is still a hundred times the
* memory capacitor's impedance at 10 MHz. The master gate and the copier bias holds are
* tied only while the master holds for an Iref sink refresh, because with the pin taken
* the master loop sets no current.
vh_n1 hm_n1 0 0
rh_n1 hm_n1 xcopier_n.mg1 1meg
vh_n2 hm_n2 0 0
rh_n2 hm_n2 xcopier_n.mg2 1meg
vh_p1 hm_p1 0 {vdd}
rh_p1 hm_p1 xcopier_p.mg1 1meg
vh_p2 hm_p2 0 {vdd}
rh_p2 hm_p2 xcopier_p.mg2 1meg
vh_sink_a hm_sink_a 0 0
rh_sink_a hm_sink_a xcalsrc.xsink_a.mg 1meg
vh_sink_b hm_sink_b 0 0
rh_sink_b hm_sink_b xcalsrc.xsink_b.mg 1meg
vh_source_a hm_source_a 0 {vdd}
rh_source_a hm_source_a xcalsrc.xsrc_a.mg 1meg
vh_source_b hm_source_b 0 {vdd}
rh_source_b hm_source_b xcalsrc.xsrc_b.mg 1meg
vh_ib_a hm_ib_a 0 0
rh_ib_a hm_ib_a xcalsrc.xib_a.mg 1meg
vh_ib_b hm_ib_b 0 0
rh_ib_b hm_ib_b xcalsrc.xib_b.mg 1meg
vh_master hm_master 0 0
rh_master hm_master xrefsrc.mg 1t
vh_vbph hm_vbph 0 0
rh_vbph hm_vbph xrefsrc.vbph 1t
vh_vbnh hm_vbnh 0 0
rh_vbnh hm_vbnh xrefsrc.vbnh 1t

* Loop probes, as in loop_copier_p
* Each sits across a series element of the loop: the drain-side resistor ahead of the
* gate switch (sampling loop, so the switch stays inside it) or the amplifier gate
* resistor (regulating loop). The probe branch is switched between 1 mOhm (in use) and
* 1 TOhm (out).
vprobe_s1 xcopier_p.gs1 probe_s1 dc 0 ac 0
rprobe_s1 probe_s1 sns_p 1t
iprobe_s1 0 sns_p dc 0 ac 0
vprobe_s2 xcopier_p.gs2 probe_s2 dc 0 ac 0
rprobe_s2 probe_s2 xcopier_p.out2 1t
iprobe_s2 0 xcopier_p.out2 dc 0 ac 0
vprobe_r1 xcopier_p.xg1 probe_r1 dc 0 ac 0
rprobe_r1 probe_r1 xcopier_p.x1 1t
iprobe_r1 0 xcopier_p.x1 dc 0 ac 0
vprobe_r2 xcopier_p.xg2 probe_r2 dc 0 ac 0
rprobe_r2 probe_r2 xcopier_p.x2 1t
iprobe_r2 0 xcopier_p.x2 dc 0 ac 0

* KLU cuts the run time by a fifth; this deck runs no noise analysis.
.option klu

.control
set num_threads=1
set controls = ( n_g1 n_s1 n_o1 n_d1 n_g2 n_s2 n_o2 n_d2 n_in n_id p_g1 p_s1 p_o1 p_d1 p_g2 p_s2 p_o2 p_d2
+ iso_n iso_p iso_r iso_d isi_n isi_p isi_d rsi_n rsi_p rsi_d rso_n rso_p rso_d
+ rf1 rf2 rf3 word sink_ga sink_gb src_ga src_gb ib_ga ib_gb hold side trk )
set dumps = ( n_d1 n_d2 n_id p_d1 p_d2 iso_d isi_d rsi_d rso_d )
set worst = 1000
set crossings = 0

* find the master gate and copier biases in the idle state
echo "loop_copier_p_top: idle state"
op
let value = v(vdd)
set vsup = "$&value"
let value = v(xrefsrc.mg)
set master_gate = "$&value"
let value = v(xrefsrc.vbph)
set vbph_held = "$&value"
let value = v(xrefsrc.vbnh)
set vbnh_held = "$&value"
alter vh_master dc=$master_gate
alter vh_vbph dc=$vbph_held
alter vh_vbnh dc=$vbnh_held
echo "* idle: master gate $master_gate V, copier biases held at $vbph_held V and $vbnh_held V"

* Refresh cells b with word high and cells a with word low, each Iref sink from the
* pin while the master holds, each Iref source from its sink and each Ib sink from the
* Ib source, in the converter's order. Then preset the P pair from the Ib sink as in
* periods 1 and 2, and find what the Ib source and the serving Iref source give to
* bus_p with a bench sink of 80 uA in place of the N copies.
set states = ( sink_b source_b ib_b sink_a source_a ib_a preset bus )
set index = 0
foreach state $states
  let next = $index + 1
  set index = "$&next"
  set serving = word
  if $index > 3
    set serving = ( )
  end
  if ($index = 1) | ($index = 4)
    set high = ( rf1 hold $serving $dumps )
    if $index = 1
      set high = ( $high sink_gb )
    else
      set high = ( $high sink_ga )
    end
    alter rh_master 1meg
    alter rh_vbph 1meg
    alter rh_vbnh 1meg
  end
  if ($index = 2) | ($index = 5)
    set high = ( rf2 $serving $dumps )
    if $index = 2
      set high = ( $high src_gb )
    else
      set high = ( $high src_ga )
    end
    alter rh_master 1t
    alter rh_vbph 1t
    alter rh_vbnh 1t
  end
  if ($index = 3) | ($index = 6)
    set high = ( rf3 iso_r $serving n_d1 n_d2 n_id p_d1 p_d2 isi_d rsi_d rso_d )
    if $index = 3
      set high = ( $high ib_gb )
    else
      set high = ( $high ib_ga )
    end
  end
  if $index = 7
    set high = ( p_g1 p_s1 p_g2 p_s2 isi_p n_d1 n_d2 n_id iso_d rsi_d rso_d )
  end
  if $index = 8
    set high = ( p_g1 p_s1 p_d2 n_d1 n_d2 n_id iso_p rso_p isi_d rsi_d side trk )
    alter ibench_p dc=80u
  end

  * set the controls of this state
  foreach c $controls
    alter vc_$c dc=0
    alter vn_$c dc=$vsup
  end
  foreach c $high
    alter vc_$c dc=$vsup
    alter vn_$c dc=0
  end

  * free the gates that sample in this state
  set free = ( $state )
  set nodes = ( xcalsrc.xsink_b.mg xcalsrc.xsrc_b.mg xcalsrc.xib_b.mg xcalsrc.xsink_a.mg xcalsrc.xsrc_a.mg xcalsrc.xib_a.mg )
  if $index > 6
    set free = ( p1 p2 )
    set nodes = ( xcopier_p.mg1 xcopier_p.mg2 )
  end
  if $index = 8
    set free = ( p1 )
  end
  foreach g $free
    alter rh_$g 1t
  end

  echo "loop_copier_p_top: $state state"
  op

  * hold each freed gate where this state left it
  set position = 1
  foreach g $free
    if $index < 7
      set position = $index
    end
    let value = v($nodes[$position])
    set gate = "$&value"
    alter vh_$g dc=$gate
    alter rh_$g 1meg
    echo "* $state: gate $g held at $gate V"
    let next = $position + 1
    set position = "$&next"
  end
  if $index = 7
    set preset_gate = "$gate"
  end
end
let ib = i(vmp_offsrc)
let iref = i(vmp_calsrc)
set ib = "$&ib"
set iref = "$&iref"
alter ibench_p dc=0
let ib_ua = ib*1e6
let iref_ua = iref*1e6
echo "* bus_p at the P sample: Ib source $&ib_ua uA, Iref source $&iref_ua uA"

* Each level: N1 and N2 sample J from the bench source on bus_n, with 2J - Ib - Iref at
* the level. Then the P states of the converter for d = +1 with the N copies held:
* P1 samples (period 3, P2 held at its preset), P2 samples (period 4, P1 held on its
* dump), the P pair drives bus_n into N1 (period 13, the Ib sink and the Iref cell of
* the next decision on bus_n), and P1 samples again with P2 held on its dump (period 11).
* A trim state ahead of them finds what P1 samples above the level, mostly the N copies'
* own error, which reaches 0.13 uA each at ff_hot, and the bench sink then puts it on bus_p.
set labels = ( sample_n1 sample_n2 trim sample_p1 sample_p2 drive sample_p1_again )
foreach level 10u 50u
  let target = ($level + $ib + $iref)/2
  set j = "$&target"
  let j_ua = target*1e6
  echo "loop_copier_p_top: level $level, N copies of $&j_ua uA"
  set trim = 0
  set index = 0
  foreach state $labels
    let next = $index + 1
    set index = "$&next"
    set loop_copiers = ( )
    set loop_numbers = ( )
    if $index = 1
      set high = ( n_g1 n_s1 n_d2 n_id p_d1 p_d2 iso_d isi_d rsi_d rso_d )
      set free = ( n1 )
      alter ibench_n dc=$j
      alter ibench_p dc=0
    end
    if $index = 2
      set high = ( n_g2 n_s2 n_d1 n_id p_d1 p_d2 iso_d isi_d rsi_d rso_d )
      set free = ( n2 )
    end
    if ($index = 3) | ($index = 4) | ($index = 7)
      set high = ( n_o1 n_o2 p_g1 p_s1 p_d2 n_id iso_p rso_p isi_d rsi_d side trk )
      set free = ( p1 )
      alter ibench_n dc=0
      alter ibench_p dc=$trim
      alter vh_n1 dc=$n1_gate
      if $index = 4
        set loop_copiers = ( 1 1 )
        set loop_numbers = ( 1 2 )
      end
      if $index = 7
        set loop_copiers = ( 2 )
        set loop_numbers = ( 4 )
      end
      if $index < 5
        alter vh_p2 dc=$preset_gate
      end
    end
    if $index = 5
      set high = ( n_o1 n_o2 p_g2 p_s2 p_d1 n_id iso_p rso_p isi_d rsi_d side )
      set free = ( p2 )
      set loop_copiers = ( 2 2 1 )
      set loop_numbers = ( 1 2 4 )
    end
    if $index = 6
      * the next decision is d = -1 below the 25 uA threshold and d = +1 above 35 uA
      if $level < 30u
        set high = ( p_o1 p_o2 n_g1 n_s1 n_d2 n_id iso_d isi_n rso_n rsi_d trk )
      else
        set high = ( p_o1 p_o2 n_g1 n_s1 n_d2 n_id iso_d isi_n rsi_n rso_d trk )
      end
      set free = ( n1 )
      set loop_copiers = ( 1 2 )
      set loop_numbers = ( 3 3 )
      alter ibench_p dc=0
    end

    * set the controls of this state
    foreach c $controls
      alter vc_$c dc=0
      alter vn_$c dc=$vsup
    end
    foreach c $high
      alter vc_$c dc=$vsup
      alter vn_$c dc=0
    end

    * hold every copier gate but the one that samples
    foreach g n1 n2 p1 p2
      alter rh_$g 1meg
    end
    foreach g $free
      alter rh_$g 1t
    end

    echo "loop_copier_p_top: $state state at $level"
    op

    * keep the gate that sampled, but N1 only from its own sample of J
    if $index = 1
      let value = v(xcopier_n.mg1)
      set n1_gate = "$&value"
      alter vh_n1 dc=$n1_gate
    end
    if $index = 2
      let value = v(xcopier_n.mg2)
      set n2_gate = "$&value"
      alter vh_n2 dc=$n2_gate
    end
    if $index = 4
      let value = v(xcopier_p.mg1)
      set p1_gate = "$&value"
      alter vh_p1 dc=$p1_gate
    end
    if $index = 5
      let value = v(xcopier_p.mg2)
      set p2_gate = "$&value"
      alter vh_p2 dc=$p2_gate
    end

    * put what P1 samples above the level onto bus_p from the bench
    if $index = 3
      let excess = i(vmp_copier_p) + i(vms_p) - $level
      let sink = -excess
      set trim = "$&sink"
      let excess_na = excess*1e9
      echo "* trim at $level: the bench puts $&excess_na nA on bus_p"
    end

    * report what each block puts on the bus
    if $index < 3
      let copier_n_ua = i(vmn_copier_n)*1e6
      let bench_ua = $j*1e6
      echo "* $state at $level: copier_n takes $&copier_n_ua uA of the bench's $&bench_ua uA on bus_n"
    end
    if $index = 6
      let copier_p_ua = i(vmn_copier_p)*1e6
      let copier_n_ua = i(vmn_copier_n)*1e6
      let offsrc_ua = i(vmn_offsrc)*1e6
      let calsrc_ua = i(vmn_calsrc)*1e6
      let bus_v = v(bus_n)
      let idle_bus_v = v(bus_p)
      echo "* $state at $level on bus_n ($&bus_v V): copier_p $&copier_p_ua, copier_n $&copier_n_ua, offsrc $&offsrc_ua, calsrc $&calsrc_ua uA; bus_p floats at $&idle_bus_v V"
    end
    if ($index > 2) & ($index <> 6)
      let copier_p_ua = i(vmp_copier_p)*1e6
      let copier_n_ua = i(vmp_copier_n)*1e6
      let offsrc_ua = i(vmp_offsrc)*1e6
      let calsrc_ua = i(vmp_calsrc)*1e6
      let bench_ua = ($trim)*(-1e6)
      let comparators_ua = -i(vms_p)*1e6
      let sampled_ua = copier_p_ua
      if $index <> 5
        let sampled_ua = copier_p_ua - comparators_ua
      end
      let bus_v = v(bus_p)
      let idle_bus_v = v(bus_n)
      echo "* $state at $level on bus_p ($&bus_v V): copier_p $&copier_p_ua, copier_n $&copier_n_ua, offsrc $&offsrc_ua, calsrc $&calsrc_ua, bench $&bench_ua uA; comparators into sns_p $&comparators_ua uA; sampled $&sampled_ua uA; bus_n floats at $&idle_bus_v V"
    end

    * loops: 1 sampling, 2 regulating while sampling, 3 regulating while driving, 4 regulating on the dump
    set position = 1
    foreach copier $loop_copiers
      set loop = $loop_numbers[$position]
      let next = $position + 1
      set position = "$&next"
      if $loop = 1
        set probe = s$copier
        set drive = sns_p
        if $copier = 2
          set drive = xcopier_p.out2
        end
        set load = xcopier_p.gs$copier
      else
        set probe = r$copier
        set drive = xcopier_p.x$copier
        set load = xcopier_p.xg$copier
      end

      * voltage injection, then current injection, at the same point
      alter rprobe_$probe 1m
      alter vprobe_$probe acmag=1
      ac dec 40 10k 10g
      let tv = -v($drive)/v($load)
      set voltage_plot = $curplot
      alter vprobe_$probe acmag=0
      alter iprobe_$probe acmag=1
      ac dec 40 10k 10g
      set current_plot = $curplot
      alter iprobe_$probe acmag=0
      alter rprobe_$probe 1t
      let ti = -(1 + i(vprobe_$probe))/i(vprobe_$probe)
      let gain = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
      let gain_db = db(gain)
      let phase = 180*cph(gain)/pi

      * a loop with no 0 dB crossing gives no margin
      let top = vecmax(gain_db)
      let bottom = vecmin(gain_db)
      if (top > 0) & (bottom < 0)
        meas ac unity when gain_db=0 fall=1
        meas ac phase_unity find phase at=unity
        let margin = 180 + phase_unity
        let unity_mhz = unity/1e6
        echo "* copier $copier $loop loop at $level: unity $&unity_mhz MHz, margin $&margin deg"
        let count = $crossings + 1
        set crossings = "$&count"
        let previous = $worst
        if margin < previous
          set worst = "$&margin"
        end
      else
        echo "* copier $copier $loop loop at $level: no 0 dB crossing, no margin"
      end
      destroy $voltage_plot $current_plot
    end
  end
end

if $crossings > 0
  echo "phase_margin_deg = $worst"
else
  echo "loop_copier_p_top: no loop crossed 0 dB"
end
.endc
.end
