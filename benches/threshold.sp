* threshold comparator trip points on both sides
.include ../circuits/copier_n.sp
.include ../circuits/copier_p.sp
.include ../circuits/refsrc.sp
.include ../circuits/comparator.sp

vdd vdd 0 {vdd}
vss vss 0 0

* reference current with its source resistance and capacitance
iref_src 0 iref 20u
rref iref 0 20meg
cref iref 0 0.5p

* static controls: copier 1 of each pair sampling, sources on their dumps
vhigh high_src 0 {vdd}
rhigh high_src high 100
vlow low_src 0 0
rlow low_src low 100

* N input ramp, 22 to 38 uA over 20 us
iin_src 0 iin_node pwl(0 22u 1u 22u 21u 38u)
rin iin_node 0 20meg
cin iin_node 0 1p
vmi_n iin_node iin 0

* P input ramp sinking from bus_p
ip_src ip_node 0 pwl(0 22u 1u 22u 21u 38u)
rip ip_node 0 20meg
cip ip_node 0 1p
vmi_p bus_p ip_node 0

* strobes: track in the first half of each period, sides alternate
vtrk trk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rtrk trk_src trk_in 100
xtrk trk_in vss vss vdd vdd trk sky130_fd_sc_hd__buf_2
xtrkb trk_in vss vss vdd vdd trkb sky130_fd_sc_hd__inv_2
vside side_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rside side_src side_in 100
xside side_in vss vss vdd vdd side sky130_fd_sc_hd__buf_2
xsideb side_in vss vss vdd vdd sideb sky130_fd_sc_hd__inv_2

xref vdd vss iref low high vbn vbp idump vth_n25 vth_n35 vth_p25 vth_p35 bus_n_src bus_p_src
+ low high low high high low low high low high high low refsrc
xcopier_n vdd vss iin bus_n bus_p_n sns_n vbp idump
+ high low high low low high low high low high low high low high high low
+ high low low high low copier_n
xcopier_p vdd vss bus_n_p bus_p sns_p vbn
+ high low high low low high low high low high low high low high high low
+ high copier_p

* source dumps carry the steered currents; keep the unused bus ports on their own nodes
cbus_n_src bus_n_src vss 40f
cbus_p_src bus_p_src vss 40f
cbus_p_n bus_p_n vss 40f
cbus_n_p bus_n_p vss 40f

xhi vdd vss sns_n sns_p vth_n35 vth_p35 side sideb trk trkb q_hi q_hib comparator
xlo vdd vss sns_n sns_p vth_n25 vth_p25 side sideb trk trkb q_lo q_lob comparator

* next stage: a flip-flop input each
xff_hi trk q_hi vss vss vdd vdd ff_hi sky130_fd_sc_hd__dfxtp_1
xff_lo trk q_lo vss vss vdd vdd ff_lo sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(q_hi) v(q_lo) i(vmi_n) i(vmi_p) v(vdd) v(sns_n) v(sns_p) v(vth_n25) v(vth_n35) v(vth_p25) v(vth_p35)
tran 1n 21.1u 0 2n
let supply = v(vdd)[0]
let half = supply/2

* walk the strobes of each side and keep the first decision above each threshold
foreach side 0 1
  foreach comparator hi lo
    let strobe = 4 + $side
    let found = 0
    let previous_current = 0
    while strobe < 84
      let when = 125n + strobe*250n
      let read = when + 60n
      if $side = 0
        meas tran current find i(vmi_n) at=$&when
      else
        meas tran current find i(vmi_p) at=$&when
      end
      meas tran level find v(q_$comparator) at=$&read
      if found = 0
        if level > half
          let trip = (current + previous_current)/2*1e6
          set trip_$comparator$side = "$&trip"
          let found = 1
        end
      end
      let previous_current = current
      unlet current
      unlet level
      let strobe = strobe + 2
    end
    if found = 0
      echo "threshold: comparator $comparator never tripped on side $side"
      quit 1
    end
  end
end

echo "trip_n35_ua = $trip_hi0"
echo "trip_n25_ua = $trip_lo0"
echo "trip_p35_ua = $trip_hi1"
echo "trip_p25_ua = $trip_lo1"
let errors = vector(4)
let errors[0] = abs($trip_hi0 - 35)
let errors[1] = abs($trip_lo0 - 25)
let errors[2] = abs($trip_hi1 - 35)
let errors[3] = abs($trip_lo1 - 25)
let worst = vecmax(errors)
echo "threshold_error_ua = $&worst"
.endc
.end
