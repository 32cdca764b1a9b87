* loop_copier_p regulating and sampling loop gains
.include ../circuits/copier_n.sp
.include ../circuits/copier_p.sp
.include phases/copier_p.inc

vdd vdd 0 {vdd}
vss vss 0 0

* amplifier biases from bench currents, 2 uA for the N amplifiers and 1.9 uA for the P, as refsrc gives
xbiasp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibiasp vbp 0 2u
rbiasp vbp 0 20meg
xbiasn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibiasn vdd vbn 1.9u
rbiasn vbn vdd 20meg
iidump vdd idump 10u
ridump idump vdd 20meg

* input source with its output resistance and capacitance, sinking from bus_p
rin iin_node 0 20meg
cin iin_node 0 1p
vmi bus_p iin_switch 0
xbin_n iin_switch b_in iin_node 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbin_p iin_switch b_inb iin_node vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbid_n bench_dump b_id iin_node 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbid_p bench_dump b_idb iin_node vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbdd bench_dump bench_dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* idle input pin of the load copier
rpin iin 0 20meg
cpin iin 0 1p

vpd pd 0 0
vpdb pdb 0 {vdd}

xdut vdd vss bus_n bus_p sns_p vbn
+ p_g1 p_g1b p_s1 p_s1b p_o1 p_o1b p_d1 p_d1b p_g2 p_g2b p_s2 p_s2b p_o2 p_o2b p_d2 p_d2b
+ pdb copier_p
xload vdd vss iin bus_n bus_p sns_n vbp idump
+ n_g1 n_g1b n_s1 n_s1b n_o1 n_o1b n_d1 n_d1b n_g2 n_g2b n_s2 n_s2b n_o2 n_o2b n_d2 n_d2b
+ n_in n_inb n_id n_idb pd copier_n

* Loop probes, each across a series element of the loop: the drain-side resistor
* ahead of the gate switch (sampling loop, so the switch stays inside it) or the
* amplifier gate resistor (regulating loop). The probe branch is switched between
* 1 mOhm (in use) and 1 TOhm (out).
vprobe_s1 xdut.gs1 probe_s1 dc 0 ac 0
rprobe_s1 probe_s1 sns_p 1t
iprobe_s1 0 sns_p dc 0 ac 0
vprobe_s2 xdut.gs2 probe_s2 dc 0 ac 0
rprobe_s2 probe_s2 xdut.out2 1t
iprobe_s2 0 xdut.out2 dc 0 ac 0
vprobe_r1 xdut.xg1 probe_r1 dc 0 ac 0
rprobe_r1 probe_r1 xdut.x1 1t
iprobe_r1 0 xdut.x1 dc 0 ac 0
vprobe_r2 xdut.xg2 probe_r2 dc 0 ac 0
rprobe_r2 probe_r2 xdut.x2 1t
iprobe_r2 0 xdut.x2 dc 0 ac 0

* held gate voltages for the hold states, through 1 GOhm
vhold1 hold1 0 dc 0
rhold1 hold1 xdut.mg1 1t
vhold2 hold2 0 dc 0
rhold2 hold2 xdut.mg2 1t

.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = "$&vsup"
set worst = 1000
set crossings = 0

foreach copier 1 2
  foreach level 10u 50u
    * sampling state of this copier, the other on its dump
    alter vp_g$copier dc=$vsup
    alter vp_s$copier dc=$vsup
    alter vp_o$copier dc=0
    alter vp_d$copier dc=0
    alter vb_in dc=$vsup
    alter vb_id dc=0
    alter vn_g1 dc=0
    alter vn_s1 dc=0
    alter vn_d1 dc=$vsup
    alter rhold$copier 1t
    alter iin_src dc=$level
    op
    let gate = v(xdut.mg$copier)
    set gate = "$&gate"

    * loops: 1 sampling, 2 regulating while sampling, 3 regulating in hold, 4 regulating on the dump
    foreach loop 1 2 3 4
      if $loop = 3
        * hold the sampled value and drive it out into N copier 1 sampling
        alter vhold$copier dc=$gate
        alter rhold$copier 1g
        alter vp_g$copier dc=0
        alter vp_s$copier dc=0
        alter vp_o$copier dc=$vsup
        alter vb_in dc=0
        alter vb_id dc=$vsup
        alter vn_g1 dc=$vsup
        alter vn_s1 dc=$vsup
        alter vn_d1 dc=0
      end
      if $loop = 4
        * hold the sampled value on the dump diode
        alter vp_o$copier dc=0
        alter vp_d$copier dc=$vsup
        alter vn_g1 dc=0
        alter vn_s1 dc=0
        alter vn_d1 dc=$vsup
      end
      if $loop = 1
        set probe = s$copier
        set drive = sns_p
        if $copier = 2
          set drive = xdut.out2
        end
        set load = xdut.gs$copier
      else
        set probe = r$copier
        set drive = xdut.x$copier
        set load = xdut.xg$copier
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
        unlet unity
        unlet phase_unity
        unlet margin
      else
        echo "* copier $copier $loop loop at $level: no 0 dB crossing, no margin"
      end
    end
    alter rhold$copier 1t
  end
end
if $crossings > 0
  echo "phase_margin_deg = $worst"
else
  echo "loop_copier_p: no loop crossed 0 dB"
end
.endc
.end
