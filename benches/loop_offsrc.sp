* loop_offsrc regulating loop gains
.include ../circuits/refsrc.sp
.include ../circuits/offsrc.sp
.include ../circuits/calsrc.sp

vdd vdd 0 {vdd}
vss vss 0 0

* Bench reference, 20 uA with its source impedance
iref 0 iref dc 20u
riref iref 0 20meg
ciref iref 0 0.5p

* Power-down released
vpd pdc 0 0
rpd pdc pd 100
vpdb pdbc 0 {vdd}
rpdb pdbc pdb 100

* Steering controls, altered per load case
vson sonc 0 {vdd}
rson sonc iso_n 100
vsonb sonbc 0 0
rsonb sonbc iso_nb 100
vsop sopc 0 0
rsop sopc iso_p 100
vsopb sopbc 0 {vdd}
rsopb sopbc iso_pb 100
vsor sorc 0 0
rsor sorc iso_r 100
vsorb sorbc 0 {vdd}
rsorb sorbc iso_rb 100
vdump dumpc 0 0
rdump dumpc rdump 100
vdumpb dumpbc 0 {vdd}
rdumpb dumpbc rdumpb 100

* Bias from refsrc, with its sources parked on the dumps
xbias vdd vss iref pd pdb vbn vbp vbpa vbna vbpc vbnc vpin idump th_n25 th_n35 th_p25 th_p35
+ vss vdd vss vdd refsrc
xidump idump idump vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Bus loads, copier cores in their sampling state
xloadn vdd vss bus_n lnx lnx lnc bus_n vbp pd refsrc_ncore
xloadp vdd vss bus_p lpx lpx lpc bus_p vbn pdb refsrc_pcore
inbus 0 bus_n dc -20u
rnbus bus_n 0 20meg
cnbus bus_n 0 1p
ipbus bus_p 0 dc -20u
rpbus bus_p 0 20meg
cpbus bus_p 0 1p
cbusw_n bus_n 0 50f $ wire load estimate
cbusw_p bus_p 0 50f $ wire load estimate

* Refresh route load, an Ib sink cell of calsrc sampling through its two switches
xroute ibr route vdd vss vdd vss calsrc_tg
xselect route cell vdd vss vdd vss calsrc_tg
xibsink vdd vss cell vbpa vdd vss calsrc_nsink

xdut vdd vss vbn vbp pd pdb bus_n bus_p ibr iso_n iso_nb iso_p iso_pb rdump rdumpb
+ iso_r iso_rb offsrc

* Loop probes, each across the metal probe resistor of its loop, from the gate side
* (load) to the driving side. The probe branch is switched between 1 mOhm (in use)
* and 1 TOhm (out), so that one loop is broken at a time and the others stay closed.
vprobe_ndreg xdut.ndxa probe_ndreg dc 0 ac 0
rprobe_ndreg probe_ndreg xdut.ndx 1t
iprobe_ndreg 0 xdut.ndx dc 0 ac 0
vprobe_nddiode xdut.ng probe_nddiode dc 0 ac 0
rprobe_nddiode probe_nddiode xdut.ndo 1t
iprobe_nddiode 0 xdut.ndo dc 0 ac 0
vprobe_copy xdut.cpxa probe_copy dc 0 ac 0
rprobe_copy probe_copy xdut.cpx 1t
iprobe_copy 0 xdut.cpx dc 0 ac 0
vprobe_pdreg xdut.pdxa probe_pdreg dc 0 ac 0
rprobe_pdreg probe_pdreg xdut.pdx 1t
iprobe_pdreg 0 xdut.pdx dc 0 ac 0
vprobe_pddiode xdut.pg probe_pddiode dc 0 ac 0
rprobe_pddiode probe_pddiode xdut.pdo 1t
iprobe_pddiode 0 xdut.pdo dc 0 ac 0
vprobe_source xdut.soxa probe_source dc 0 ac 0
rprobe_source probe_source xdut.sox 1t
iprobe_source 0 xdut.sox dc 0 ac 0

.control
set num_threads=1
op
let vdc = v(vdd)
set vhigh = $&vdc
set worst = 1000
set crossings = 0
set open = 0

* Measure every internal loop once, then the output loop with each bus and load and
* into the refresh route
foreach lc 0 1 2 3 4 5
  set loops = ( source )
  let jload = 10u
  if $lc = 0
    set label = internal
    set loops = ( ndreg nddiode copy pdreg pddiode )
  end
  if $lc = 1
    set label = busn10
  end
  if $lc = 2
    set label = busn50
    let jload = 50u
  end
  if $lc = 3
    set label = busp10
  end
  if $lc = 4
    set label = busp50
    let jload = 50u
  end
  if $lc = 5
    set label = refresh
  end

  * Steer the source to bus_n, bus_p or the refresh route
  let inb = jload - 30u
  let ipb = jload
  if $lc >= 3
    alter vson dc=0
    alter vsonb dc=$vhigh
    alter vsop dc=$vhigh
    alter vsopb dc=0
    let inb = jload
    let ipb = jload + 30u
  end
  if $lc = 5
    alter vsop dc=0
    alter vsopb dc=$vhigh
    alter vsor dc=$vhigh
    alter vsorb dc=0
    let ipb = jload
  end

  * Balance each bus so that its load core carries jload
  alter inbus dc=$&inb
  alter ipbus dc=$&ipb

  foreach k $loops
    * voltage injection, then current injection, at the same point
    alter rprobe_$k 1m
    alter vprobe_$k acmag=1
    ac dec 20 1 10g
    * the load side sits 1 V above the probe node, the driving side 1 mOhm below it
    let tv = -(v(probe_$k) - 1m*i(vprobe_$k))/(v(probe_$k) + 1)
    set voltage_plot = $curplot
    alter vprobe_$k acmag=0
    alter iprobe_$k acmag=1
    ac dec 20 1 10g
    alter iprobe_$k acmag=0
    alter rprobe_$k 1t
    let ti = -(1 + i(vprobe_$k))/i(vprobe_$k)
    let gain = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
    let gain_db = db(gain)
    let phase = 180*cph(gain)/pi
    let freq = real(frequency)

    * worst margin over every falling 0 dB crossing of this loop
    let margin = 1000
    let unity = -1
    let points = length(gain_db)
    let n = 1
    while n < points
      if (gain_db[n-1] >= 0) & (gain_db[n] < 0)
        let fraction = gain_db[n-1]/(gain_db[n-1] - gain_db[n])
        let here = 180 + phase[n-1] + fraction*(phase[n] - phase[n-1])
        if here < margin
          let margin = here
          let unity = 10^(log10(freq[n-1]) + fraction*(log10(freq[n]) - log10(freq[n-1])))
        end
      end
      let n = n + 1
    end

    * a loop with no crossing gives no margin
    if $lc = 0
      set name = $k
    else
      set name = "{$k}_{$label}"
    end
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

if ($crossings > 0) & ($open = 0)
  echo "phase_margin_deg = $worst"
else
  echo "loop_offsrc: a loop has no margin to judge, so no phase_margin_deg"
end
.endc
.end
