refsrc regulating loop gains
.include ../circuits/refsrc.sp

vdd vdd 0 {vdd}
vss vss 0 0

* Bench reference, 20 uA with its source impedance, into the pin
iref 0 iref dc 20u
riref iref 0 20meg
ciref iref 0 0.5p

* Power-down released
vpd pdc 0 0
rpd pdc pd 100
vpdb pdbc 0 {vdd}
rpdb pdbc pdb 100

* Master on its pin with its hold switch closed, so that the master loop runs through the switch
vhold holdc 0 0
rhold holdc hold 100
vholdb holdbc 0 {vdd}
rholdb holdbc holdb 100
vrf1 rf1c 0 0
rrf1 rf1c rf1 100
vrf1b rf1bc 0 {vdd}
rrf1b rf1bc rf1b 100

* Input dump diode of copier_n
xidump idump idump vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Comparator inputs on the thresholds are left open

* The cell itself, loops closed, beside its probed core, on a reference of its own
icell 0 cell_iref dc 20u
ricell cell_iref 0 20meg
cicell cell_iref 0 0.5p
xcell vdd vss cell_iref pd pdb cell_vbn cell_vbp cell_vbpa cell_vbna cell_vpin cell_idump
+ cell_th_n25 cell_th_n35 cell_th_p25 cell_th_p35 hold holdb rf1 rf1b refsrc
xcelldump cell_idump cell_idump vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Device under test with a probe in every loop
* refsrc_core is refsrc with each loop opened between a pair of ports, which refsrc ties together.
xdut vdd vss iref pd pdb vbn vbp vbpa vbna vpin idump d_rn25d d_rn35d d_rp25d d_rp35d
+ hold holdb rf1 rf1b d_master l_master d_transfer l_transfer d_pdreg l_pdreg d_pddiode l_pddiode
+ d_ndfeed l_ndfeed d_ndreg l_ndreg d_nddiode l_nddiode
+ d_feedn25 l_feedn25 d_feedn35 l_feedn35 d_feedp25 l_feedp25 d_feedp35 l_feedp35
+ d_rn25r l_rn25r l_rn25d d_rn35r l_rn35r l_rn35d d_rp25r l_rp25r l_rp25d d_rp35r l_rp35r l_rp35d
+ refsrc_core

* Probes, a 0 V source and a 0 A source at each break
vp_master d_master l_master dc 0 ac 0
ip_master 0 l_master dc 0 ac 0
vp_transfer d_transfer l_transfer dc 0 ac 0
ip_transfer 0 l_transfer dc 0 ac 0
vp_pdreg d_pdreg l_pdreg dc 0 ac 0
ip_pdreg 0 l_pdreg dc 0 ac 0
vp_pddiode d_pddiode l_pddiode dc 0 ac 0
ip_pddiode 0 l_pddiode dc 0 ac 0
vp_ndfeed d_ndfeed l_ndfeed dc 0 ac 0
ip_ndfeed 0 l_ndfeed dc 0 ac 0
vp_ndreg d_ndreg l_ndreg dc 0 ac 0
ip_ndreg 0 l_ndreg dc 0 ac 0
vp_nddiode d_nddiode l_nddiode dc 0 ac 0
ip_nddiode 0 l_nddiode dc 0 ac 0
vp_feedn25 d_feedn25 l_feedn25 dc 0 ac 0
ip_feedn25 0 l_feedn25 dc 0 ac 0
vp_feedn35 d_feedn35 l_feedn35 dc 0 ac 0
ip_feedn35 0 l_feedn35 dc 0 ac 0
vp_feedp25 d_feedp25 l_feedp25 dc 0 ac 0
ip_feedp25 0 l_feedp25 dc 0 ac 0
vp_feedp35 d_feedp35 l_feedp35 dc 0 ac 0
ip_feedp35 0 l_feedp35 dc 0 ac 0
vp_rn25r d_rn25r l_rn25r dc 0 ac 0
ip_rn25r 0 l_rn25r dc 0 ac 0
vp_rn25d d_rn25d l_rn25d dc 0 ac 0
ip_rn25d 0 l_rn25d dc 0 ac 0
vp_rn35r d_rn35r l_rn35r dc 0 ac 0
ip_rn35r 0 l_rn35r dc 0 ac 0
vp_rn35d d_rn35d l_rn35d dc 0 ac 0
ip_rn35d 0 l_rn35d dc 0 ac 0
vp_rp25r d_rp25r l_rp25r dc 0 ac 0
ip_rp25r 0 l_rp25r dc 0 ac 0
vp_rp25d d_rp25d l_rp25d dc 0 ac 0
ip_rp25d 0 l_rp25d dc 0 ac 0
vp_rp35r d_rp35r l_rp35r dc 0 ac 0
ip_rp35r 0 l_rp35r dc 0 ac 0
vp_rp35d d_rp35d l_rp35d dc 0 ac 0
ip_rp35d 0 l_rp35d dc 0 ac 0

.control
set num_threads=1
op
set worst = 1000
set failed = 0

* Measure every loop once
foreach k master transfer pdreg pddiode ndfeed ndreg nddiode feedn25 feedn35 feedp25 feedp35 rn25r rn25d rn35r rn35d rp25r rp25d rp35r rp35d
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
    echo "loop $k never crosses 0 dB"
  else
    let ugfmhz = ugf/1e6
    echo "ugf_{$k}_mhz = $&ugfmhz"
    echo "pm_{$k}_deg = $&pm"
    if pm < $worst
      set worst = $&pm
    end
  end
end

if $failed = 0
  echo "phase_margin_deg = $worst"
end
.endc
.end
