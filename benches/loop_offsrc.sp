offsrc regulating loop gains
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
xbias vdd vss iref pd pdb vbn vbp vbpa vbna vpin idump th_n25 th_n35 th_p25 th_p35
+ vss vdd vss vdd refsrc
xidump idump idump vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
vparkn park_n 0 0.7
vparkp park_p 0 1.1

* The cell itself, loops closed, beside its probed core and parked on its dumps
xcell vdd vss vbn vbp pd pdb park_n park_p park_n vss vdd vss vdd vdd vss vss vdd offsrc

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

* Device under test with a probe in every loop
* offsrc_core is offsrc with each loop opened between a pair of ports, which offsrc ties together.
xdut vdd vss vbn vbp pd pdb bus_n bus_p ibr iso_n iso_nb iso_p iso_pb rdump rdumpb
+ iso_r iso_rb d_ndreg l_ndreg d_nddiode l_nddiode d_copy l_copy d_pdreg l_pdreg
+ d_pddiode l_pddiode d_source l_source
+ offsrc_core

* Probes, a 0 V source and a 0 A source at each break
vp_ndreg d_ndreg l_ndreg dc 0 ac 0
ip_ndreg 0 l_ndreg dc 0 ac 0
vp_nddiode d_nddiode l_nddiode dc 0 ac 0
ip_nddiode 0 l_nddiode dc 0 ac 0
vp_copy d_copy l_copy dc 0 ac 0
ip_copy 0 l_copy dc 0 ac 0
vp_pdreg d_pdreg l_pdreg dc 0 ac 0
ip_pdreg 0 l_pdreg dc 0 ac 0
vp_pddiode d_pddiode l_pddiode dc 0 ac 0
ip_pddiode 0 l_pddiode dc 0 ac 0
vp_source d_source l_source dc 0 ac 0
ip_source 0 l_source dc 0 ac 0

.control
set num_threads=1
op
let vdc = v(vdd)
set vhigh = $&vdc
set worst = 1000
set failed = 0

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
    * Inject a voltage, then a current, at the break
    alter vp_$k acmag=1
    ac dec 20 1 10g
    let tv = -v(d_$k)/v(l_$k)
    set vplot = $curplot
    alter vp_$k acmag=0
    alter ip_$k acmag=1
    ac dec 20 1 10g
    alter ip_$k acmag=0
    let ti = -i(vp_$k)/(i(vp_$k) + 1)
    let tvi = {$vplot}.tv
    let gain = (tvi*ti - 1)/(tvi + ti + 2)
    let gaindb = db(gain)
    let phase = 180/pi*cph(gain)
    let freq = real(frequency)

    * Find the first 0 dB crossing
    let ugf = -1
    let pm = -1
    let npts = length(gaindb)
    let n = 1
    while n < npts
      if ugf < 0
        if gaindb[n-1] >= 0
          if gaindb[n] < 0
            let fa = log10(freq[n-1])
            let fb = log10(freq[n])
            let fr = gaindb[n-1]/(gaindb[n-1] - gaindb[n])
            let ugf = 10^(fa + fr*(fb - fa))
            let pm = 180 + phase[n-1] + fr*(phase[n] - phase[n-1])
          end
        end
      end
      let n = n + 1
    end

    * Report this loop
    if ugf < 0
      set failed = 1
      echo "loop $k in case $label never crosses 0 dB"
    else
      let ugfmhz = ugf/1e6
      if $lc = 0
        echo "ugf_{$k}_mhz = $&ugfmhz"
        echo "pm_{$k}_deg = $&pm"
      else
        echo "ugf_{$k}_{$label}_mhz = $&ugfmhz"
        echo "pm_{$k}_{$label}_deg = $&pm"
      end
      if pm < $worst
        set worst = $&pm
      end
    end
  end
end

if $failed = 0
  echo "phase_margin_deg = $worst"
end
.endc
.end
