* loop_refsrc regulating loop gains
.include ../circuits/refsrc.sp

vdd vdd 0 {vdd}
vss vss 0 0

* bench reference, 20 uA with its source impedance, into the pin
iref 0 iref dc 20u
riref iref 0 20meg
ciref iref 0 0.5p

* power-down released
vpd pdc 0 0
rpd pdc pd 100
vpdb pdbc 0 {vdd}
rpdb pdbc pdb 100

* master on its pin with its hold switch closed
vhold holdc 0 0
rhold holdc hold 100
vholdb holdbc 0 {vdd}
rholdb holdbc holdb 100
vrf1 rf1c 0 0
rrf1 rf1c rf1 100
vrf1b rf1bc 0 {vdd}
rrf1b rf1bc rf1b 100

* input dump diode of copier_n; the comparator inputs on the thresholds are left open
xidump idump idump vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

xdut vdd vss iref pd pdb vbn vbp vbpa vbna vbpc vbnc vpin idump th_n25 th_n35 th_p25 th_p35
+ hold holdb rf1 rf1b refsrc

* Loop probes, each across the metal probe resistor of its loop, from the gate side
* (load) to the driving side. The probe branch is switched between 1 mOhm (in use)
* and 1 TOhm (out), so that one loop is broken at a time and the others stay closed.
vprobe_master xdut.ia probe_master dc 0 ac 0
rprobe_master probe_master xdut.md 1t
iprobe_master 0 xdut.md dc 0 ac 0
vprobe_transfer xdut.cg probe_transfer dc 0 ac 0
rprobe_transfer probe_transfer xdut.co 1t
iprobe_transfer 0 xdut.co dc 0 ac 0
vprobe_pdreg xdut.pdxa probe_pdreg dc 0 ac 0
rprobe_pdreg probe_pdreg xdut.pdx 1t
iprobe_pdreg 0 xdut.pdx dc 0 ac 0
vprobe_pddiode xdut.pg probe_pddiode dc 0 ac 0
rprobe_pddiode probe_pddiode xdut.pdo 1t
iprobe_pddiode 0 xdut.pdo dc 0 ac 0
vprobe_ndfeed xdut.nfxa probe_ndfeed dc 0 ac 0
rprobe_ndfeed probe_ndfeed xdut.nfx 1t
iprobe_ndfeed 0 xdut.nfx dc 0 ac 0
vprobe_ndreg xdut.ndxa probe_ndreg dc 0 ac 0
rprobe_ndreg probe_ndreg xdut.ndx 1t
iprobe_ndreg 0 xdut.ndx dc 0 ac 0
vprobe_nddiode xdut.ng probe_nddiode dc 0 ac 0
rprobe_nddiode probe_nddiode xdut.ndo 1t
iprobe_nddiode 0 xdut.ndo dc 0 ac 0
vprobe_feedn25 xdut.fn25xa probe_feedn25 dc 0 ac 0
rprobe_feedn25 probe_feedn25 xdut.fn25x 1t
iprobe_feedn25 0 xdut.fn25x dc 0 ac 0
vprobe_feedn35 xdut.fn35xa probe_feedn35 dc 0 ac 0
rprobe_feedn35 probe_feedn35 xdut.fn35x 1t
iprobe_feedn35 0 xdut.fn35x dc 0 ac 0
vprobe_feedp25 xdut.fp25xa probe_feedp25 dc 0 ac 0
rprobe_feedp25 probe_feedp25 xdut.fp25x 1t
iprobe_feedp25 0 xdut.fp25x dc 0 ac 0
vprobe_feedp35 xdut.fp35xa probe_feedp35 dc 0 ac 0
rprobe_feedp35 probe_feedp35 xdut.fp35x 1t
iprobe_feedp35 0 xdut.fp35x dc 0 ac 0
vprobe_rn25r xdut.rn25xa probe_rn25r dc 0 ac 0
rprobe_rn25r probe_rn25r xdut.rn25x 1t
iprobe_rn25r 0 xdut.rn25x dc 0 ac 0
vprobe_rn25d xdut.rn25g probe_rn25d dc 0 ac 0
rprobe_rn25d probe_rn25d th_n25 1t
iprobe_rn25d 0 th_n25 dc 0 ac 0
vprobe_rn35r xdut.rn35xa probe_rn35r dc 0 ac 0
rprobe_rn35r probe_rn35r xdut.rn35x 1t
iprobe_rn35r 0 xdut.rn35x dc 0 ac 0
vprobe_rn35d xdut.rn35g probe_rn35d dc 0 ac 0
rprobe_rn35d probe_rn35d th_n35 1t
iprobe_rn35d 0 th_n35 dc 0 ac 0
vprobe_rp25r xdut.rp25xa probe_rp25r dc 0 ac 0
rprobe_rp25r probe_rp25r xdut.rp25x 1t
iprobe_rp25r 0 xdut.rp25x dc 0 ac 0
vprobe_rp25d xdut.rp25g probe_rp25d dc 0 ac 0
rprobe_rp25d probe_rp25d th_p25 1t
iprobe_rp25d 0 th_p25 dc 0 ac 0
vprobe_rp35r xdut.rp35xa probe_rp35r dc 0 ac 0
rprobe_rp35r probe_rp35r xdut.rp35x 1t
iprobe_rp35r 0 xdut.rp35x dc 0 ac 0
vprobe_rp35d xdut.rp35g probe_rp35d dc 0 ac 0
rprobe_rp35d probe_rp35d th_p35 1t
iprobe_rp35d 0 th_p35 dc 0 ac 0

.control
set num_threads=1
op
set worst = 1000
set crossings = 0
set open = 0

foreach k master transfer pdreg pddiode ndfeed ndreg nddiode feedn25 feedn35 feedp25 feedp35 rn25r rn25d rn35r rn35d rp25r rp25d rp35r rp35d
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
  if unity > 0
    let unity_mhz = unity/1e6
    echo "ugf_{$k}_mhz = $&unity_mhz"
    echo "pm_{$k}_deg = $&margin"
    let count = $crossings + 1
    set crossings = "$&count"
    let previous = $worst
    if margin < previous
      set worst = "$&margin"
    end
  else
    if vecmax(gain_db) < 0
      echo "* loop $k stays below 0 dB, no margin"
    else
      echo "* loop $k does not fall through 0 dB by 10 GHz, no margin"
      set open = 1
    end
  end
end

if ($crossings > 0) & ($open = 0)
  echo "phase_margin_deg = $worst"
else
  echo "loop_refsrc: a loop has no margin to judge, so no phase_margin_deg"
end
.endc
.end
