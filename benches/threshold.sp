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

* static controls: copier 1 of each pair sampling, master on its pin
vhigh high_src 0 {vdd}
rhigh high_src high 100
vlow low_src 0 0
rlow low_src low 100

* N input ramp, 20 to 40 uA over 6.25 us, 0.8 uA a period
iin_src 0 iin_node pwl(0 20u 0.5u 20u 6.75u 40u)
rin iin_node 0 20meg
cin iin_node 0 1p
vmi_n iin_node iin 0

* P input ramp sinking from bus_p
ip_src ip_node 0 pwl(0 20u 0.5u 20u 6.75u 40u)
rip ip_node 0 20meg
cip ip_node 0 1p
vmi_p bus_p ip_node 0

* strobes: track in the first half of each period
vtrk trk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rtrk trk_src trk_in 100
xtrk trk_in vss vss vdd vdd trk sky130_fd_sc_hd__buf_2
xtrkb trk_in vss vss vdd vdd trkb sky130_fd_sc_hd__inv_2

xref vdd vss iref low high vbn vbp vbpa vbna vbpc vbnc vpin idump vth_n25 vth_n35 vth_p25 vth_p35
+ low high low high refsrc
xcopier_n vdd vss iin bus_n bus_p_n sns_n vbpc idump
+ high low high low low high low high low high low high low high high low
+ high low low high low copier_n
xcopier_p vdd vss bus_n_p bus_p sns_p vbnc
+ high low high low low high low high low high low high low high high low
+ high copier_p

* keep the unused bus ports on their own nodes
cbus_p_n bus_p_n vss 40f
cbus_n_p bus_n_p vss 40f

* A pair of comparators for each side, strobed every period. Each sense node carries
* two comparators as in the converter, and both sides are read at once.
xhi0 vdd vss sns_n sns_p vth_n35 vth_p35 low high trk trkb q_hi0 q_hib0 comparator
xlo0 vdd vss sns_n sns_p vth_n25 vth_p25 low high trk trkb q_lo0 q_lob0 comparator
xhi1 vdd vss sns_n sns_p vth_n35 vth_p35 high low trk trkb q_hi1 q_hib1 comparator
xlo1 vdd vss sns_n sns_p vth_n25 vth_p25 high low trk trkb q_lo1 q_lob1 comparator

* next stage: the input of a decision register, an inverter gate each
xload_hi0 q_hi0 vss vss vdd vdd load_hi0 sky130_fd_sc_hd__inv_1
xload_lo0 q_lo0 vss vss vdd vdd load_lo0 sky130_fd_sc_hd__inv_1
xload_hi1 q_hi1 vss vss vdd vdd load_hi1 sky130_fd_sc_hd__inv_1
xload_lo1 q_lo1 vss vss vdd vdd load_lo1 sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* KLU cuts the factor time, and this bench runs no noise analysis. Gear steps, because
* trapezoidal steps of 1 to 10 ns move the trip points by up to 1.2 uA; gear steps of
* 2 and 5 ns agree within 1 nA.
option klu method=gear
save v(q_hi0) v(q_lo0) v(q_hi1) v(q_lo1) i(vmi_n) i(vmi_p) v(vdd) v(sns_n) v(sns_p) v(vth_n25) v(vth_n35) v(vth_p25) v(vth_p35)
tran 1n 7u 0 5n
let supply = v(vdd)[0]
let half = supply/2

* walk the strobes of each side and keep the first decision above each threshold
foreach side 0 1
  foreach comparator hi lo
    let strobe = 2
    let found = 0
    let previous_current = 0
    while strobe < 28
      let when = 125n + strobe*250n
      let read = when + 60n
      if $side = 0
        meas tran current find i(vmi_n) at=$&when
      else
        meas tran current find i(vmi_p) at=$&when
      end
      meas tran level find v(q_$comparator$side) at=$&read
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
      let strobe = strobe + 1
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
