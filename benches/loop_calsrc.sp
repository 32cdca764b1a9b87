* loop_calsrc sampling and regulating loop gains
.include ../circuits/refsrc.sp
.include ../circuits/offsrc.sp
.include ../circuits/calsrc.sp

vdd vdd 0 {vdd}
vss vss 0 0

* bench reference, 20 uA with its source impedance
iref 0 iref dc 20u
riref iref 0 20meg
ciref iref 0 0.5p

* bus voltages, the calibrated cells and offsrc each on buses of their own
vcbn cbns 0 {vdd/2}
rcbn cbns cbus_n 10
vcbp cbps 0 {vdd/2}
rcbp cbps cbus_p 10
vobn obns 0 {vdd/2}
robn obns obus_n 10
vobp obps 0 {vdd/2}
robp obps obus_p 10

* input dump diode of copier_n
xidump idump idump vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Controls, each with its complement, set per state in the control section. Cells a
* serve while word is high and are never refreshed; cells b are measured.
vc_hold hold 0 0
vn_hold holdb 0 {vdd}
vc_rf1 rf1 0 0
vn_rf1 rf1b 0 {vdd}
vc_rf2 rf2 0 0
vn_rf2 rf2b 0 {vdd}
vc_rf3 rf3 0 0
vn_rf3 rf3b 0 {vdd}
vc_sink_gb sink_gb 0 0
vn_sink_gb sink_gbb 0 {vdd}
vc_src_gb src_gb 0 0
vn_src_gb src_gbb 0 {vdd}
vc_ib_gb ib_gb 0 0
vn_ib_gb ib_gbb 0 {vdd}
vc_word word 0 {vdd}
vn_word wordb 0 0
vc_rsi_n rsi_n 0 0
vn_rsi_n rsi_nb 0 {vdd}
vc_rsi_d rsi_d 0 {vdd}
vn_rsi_d rsi_db 0 0
vc_rso_p rso_p 0 0
vn_rso_p rso_pb 0 {vdd}
vc_rso_d rso_d 0 {vdd}
vn_rso_d rso_db 0 0
vc_isi_n isi_n 0 0
vn_isi_n isi_nb 0 {vdd}
vc_isi_d isi_d 0 {vdd}
vn_isi_d isi_db 0 0
vc_iso_p iso_p 0 {vdd}
vn_iso_p iso_pb 0 0
vc_iso_r iso_r 0 0
vn_iso_r iso_rb 0 {vdd}

xref vdd vss iref vss vdd vbn vbp vbpa vbna vbpc vbnc vrefpin idump vth_n25 vth_n35 vth_p25 vth_p35
+ hold holdb rf1 rf1b refsrc
xoff vdd vss vbn vbp vss vdd obus_n obus_p ibr vss vdd iso_p iso_pb vss vdd
+ iso_r iso_rb offsrc
xcal vdd vss vbpa vbna vrefpin iref ibr cbus_n cbus_p word wordb rf1 rf1b rf2 rf2b rf3 rf3b
+ vss vdd sink_gb sink_gbb vss vdd src_gb src_gbb vss vdd ib_gb ib_gbb
+ vss vdd rso_p rso_pb rso_d rso_db rsi_n rsi_nb vss vdd rsi_d rsi_db isi_n isi_nb vss vdd isi_d isi_db
+ calsrc

* Held gates, each through 1 GOhm at the voltage its own sampling state left, and
* 1 TOhm while the gate is not held
vh_master hm_master 0 0
rh_master hm_master xref.mg 1t
vh_sink hm_sink 0 0
rh_sink hm_sink xcal.xsink_b.mg 1t
vh_source hm_source 0 0
rh_source hm_source xcal.xsrc_b.mg 1t
vh_ib hm_ib 0 0
rh_ib hm_ib xcal.xib_b.mg 1t

* Loop probes, each across a series element of its loop from the load side to the
* driving side: the probe resistors at the outputs of the Iref sink cell's sampling
* amplifier and at the input of its regulating amplifier, the drain-side resistor
* ahead of the gate switch and the amplifier gate resistor of the other cells, and
* the master's probe resistor. The probe branch is switched between 1 mOhm (in use)
* and 1 TOhm (out).
vprobe_sink_sample xcal.xsink_b.so probe_sink_sample dc 0 ac 0
rprobe_sink_sample probe_sink_sample xcal.xsink_b.sa 1t
iprobe_sink_sample 0 xcal.xsink_b.sa dc 0 ac 0
vprobe_sink_reg xcal.xsink_b.xa probe_sink_reg dc 0 ac 0
rprobe_sink_reg probe_sink_reg xcal.xsink_b.x 1t
iprobe_sink_reg 0 xcal.xsink_b.x dc 0 ac 0
vprobe_source_sample xcal.xsrc_b.gs probe_source_sample dc 0 ac 0
rprobe_source_sample probe_source_sample xcal.src_b 1t
iprobe_source_sample 0 xcal.src_b dc 0 ac 0
vprobe_source_reg xcal.xsrc_b.xg probe_source_reg dc 0 ac 0
rprobe_source_reg probe_source_reg xcal.xsrc_b.x 1t
iprobe_source_reg 0 xcal.xsrc_b.x dc 0 ac 0
vprobe_ib_sample xcal.xib_b.gs probe_ib_sample dc 0 ac 0
rprobe_ib_sample probe_ib_sample xcal.ib_b 1t
iprobe_ib_sample 0 xcal.ib_b dc 0 ac 0
vprobe_ib_reg xcal.xib_b.xg probe_ib_reg dc 0 ac 0
rprobe_ib_reg probe_ib_reg xcal.xib_b.x 1t
iprobe_ib_reg 0 xcal.xib_b.x dc 0 ac 0
vprobe_master xref.ia probe_master dc 0 ac 0
rprobe_master probe_master xref.md 1t
iprobe_master 0 xref.md dc 0 ac 0

.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = "$&vsup"
set worst = 1000
set crossings = 0
set open = 0
set controls = ( hold rf1 rf2 rf3 sink_gb src_gb ib_gb word rsi_n rsi_d rso_p rso_d isi_n isi_d iso_p iso_r )

* States: 1 master on the pin, 2 Iref sink b refreshes from the pin while the master
* holds, 3 Iref source b copies Iref sink b, 4 Ib sink b copies the Ib source,
* 5 cells b on the buses. The first pass finds the held gate voltages, the second
* measures the loops.
foreach pass 1 2
  foreach state 1 2 3 4 5
    set high = ( word rsi_d rso_d isi_d iso_p )
    if $state = 2
      set high = ( hold rf1 sink_gb word rsi_d rso_d isi_d iso_p )
      set probes = ( sink_sample master source_reg ib_reg )
      set names = ( sink_sample master_hold source_idle ib_idle )
    end
    if $state = 3
      set high = ( rf2 src_gb word rsi_d rso_d isi_d iso_p )
      set probes = ( source_sample sink_reg )
      set names = ( source_sample sink_idle )
    end
    if $state = 4
      set high = ( rf3 ib_gb word rsi_d rso_d isi_d iso_r )
      set probes = ( ib_sample )
      set names = ( ib_sample )
    end
    if $state = 5
      set high = ( rsi_n rso_p isi_n iso_p )
      set probes = ( sink_reg source_reg ib_reg )
      set names = ( sink_bus source_bus ib_bus )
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

    * release the gate that samples in this state, hold the others once they have a value
    if $pass = 1
      if $state = 2
        alter rh_master 1g
      end
      if $state = 3
        alter rh_master 1t
        alter rh_sink 1g
      end
      if $state = 4
        alter rh_source 1g
      end
      if $state = 5
        alter rh_ib 1g
      end
    end
    if $pass = 2
      alter rh_master 1t
      alter rh_sink 1g
      alter rh_source 1g
      alter rh_ib 1g
      if $state = 2
        alter rh_master 1g
        alter rh_sink 1t
      end
      if $state = 3
        alter rh_source 1t
      end
      if $state = 4
        alter rh_ib 1t
      end
    end

    * first pass: record the gate that each sampling state leaves
    if $pass = 1
      if $state < 5
        op
      end
      if $state = 1
        let gate = v(xref.mg)
        set master_gate = "$&gate"
        alter vh_master dc=$master_gate
      end
      if $state = 2
        let gate = v(xcal.xsink_b.mg)
        set sink_gate = "$&gate"
        alter vh_sink dc=$sink_gate
      end
      if $state = 3
        let gate = v(xcal.xsrc_b.mg)
        set source_gate = "$&gate"
        alter vh_source dc=$source_gate
      end
      if $state = 4
        let gate = v(xcal.xib_b.mg)
        set ib_gate = "$&gate"
        alter vh_ib dc=$ib_gate
        echo "* held gates: master $master_gate V, Iref sink $sink_gate V, Iref source $source_gate V, Ib sink $ib_gate V"
      end
    end

    * second pass: each loop of this state in turn
    if ($pass = 2) & ($state > 1)
      set index = 1
      foreach k $probes
        set name = $names[$index]
        let next = $index + 1
        set index = "$&next"

        * voltage injection, then current injection, at the same point
        alter rprobe_$k 1m
        alter vprobe_$k acmag=1
        ac dec 20 10 10g
        * the load side sits 1 V above the probe node, the driving side 1 mOhm below it
        let tv = -(v(probe_$k) - 1m*i(vprobe_$k))/(v(probe_$k) + 1)
        set voltage_plot = $curplot
        alter vprobe_$k acmag=0
        alter iprobe_$k acmag=1
        ac dec 20 10 10g
        alter iprobe_$k acmag=0
        alter rprobe_$k 1t
        let ti = -(1 + i(vprobe_$k))/i(vprobe_$k)
        let gain = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
        let gain_db = db(gain)
        let phase = 180*cph(gain)/pi
        let freq = real(frequency)

        * Worst margin over every falling 0 dB crossing of this loop, taken modulo 360
        * degrees. The held master gate floats above the corner of its 1 GOhm anchor,
        * and that adds 180 degrees of phase lead far below the crossing.
        let margin = 1000
        let unity = -1
        let points = length(gain_db)
        let n = 1
        while n < points
          if (gain_db[n-1] >= 0) & (gain_db[n] < 0)
            let fraction = gain_db[n-1]/(gain_db[n-1] - gain_db[n])
            let here = 180 + phase[n-1] + fraction*(phase[n] - phase[n-1])
            while here > 180
              let here = here - 360
            end
            while here <= -180
              let here = here + 360
            end
            if here < margin
              let margin = here
              let unity = 10^(log10(freq[n-1]) + fraction*(log10(freq[n]) - log10(freq[n-1])))
            end
          end
          let n = n + 1
        end

        * a loop with no crossing gives no margin
        if unity > 0
          let unity_mhz = unity/1e6
          echo "ugf_{$name}_mhz = $&unity_mhz"
          echo "pm_{$name}_deg = $&margin"
          let count = $crossings + 1
          set crossings = "$&count"
          let previous = $worst
          if margin < previous
            set worst = "$&margin"
          end
        else
          if vecmax(gain_db) < 0
            echo "* loop $name stays below 0 dB, no margin"
          else
            echo "* loop $name does not fall through 0 dB by 10 GHz, no margin"
            set open = 1
          end
        end
      end
    end
  end
end

if ($crossings > 0) & ($open = 0)
  echo "phase_margin_deg = $worst"
else
  echo "loop_calsrc: a loop has no margin to judge, so no phase_margin_deg"
end
.endc
.end
