* Comparator testbench
.include ../circuits/comparator.sp

vdd vdd 0 {vdd}

* Sense and threshold inputs through the copier node impedance
vsns_n src_sns_n 0 pwl(0 0.655 310n 0.655 311n 0.651 560n 0.651 561n 0.6503 810n 0.6503 811n 0.645
+ 1060n 0.645 1061n 0.649 1310n 0.649 1311n 0.6497 1560n 0.6497 1561n 0.551
+ 1810n 0.551 1811n 0.849 2060n 0.849 2061n 0.65)
rsns_n src_sns_n sns_n 5k
csns_n sns_n 0 0.2p
vth_n src_th_n 0 pwl(0 0.65 1560n 0.65 1561n 0.55 1810n 0.55 1811n 0.85 2060n 0.85 2061n 0.65)
rth_n src_th_n th_n 5k
cth_n th_n 0 0.2p
vsns_p src_sns_p 0 pwl(0 1.2 2060n 1.2 2061n 1.195 2310n 1.195 2311n 1.199 2560n 1.199 2561n 1.1997
+ 2810n 1.1997 2811n 1.205 3060n 1.205 3061n 1.201 3310n 1.201 3311n 1.2003
+ 3560n 1.2003 3561n {vdd-0.85-0.001} 3810n {vdd-0.85-0.001} 3811n {vdd-0.4+0.001})
rsns_p src_sns_p sns_p 5k
csns_p sns_p 0 0.2p
vth_p src_th_p 0 pwl(0 1.2 3560n 1.2 3561n {vdd-0.85} 3810n {vdd-0.85} 3811n {vdd-0.4})
rth_p src_th_p th_p 5k
cth_p th_p 0 0.2p

* Strobe, side select and register clock through kit buffers
vtrk trk_source 0 pulse({vdd} 0 125n 1n 1n 124n 250n)
vtrkb trkb_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
vside side_source 0 pulse(0 {vdd} 2010n 1n 1n 10u 20u)
vsideb sideb_source 0 pulse({vdd} 0 2010n 1n 1n 10u 20u)
vclk clk_source 0 pulse(0 {vdd} 240n 1n 1n 4n 250n)
rtrk trk_source trk_in 100
rtrkb trkb_source trkb_in 100
rside side_source side_in 100
rsideb sideb_source sideb_in 100
rclk clk_source clk_in 100
xbtrk trk_in 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
xbtrkb trkb_in 0 0 vdd vdd trkb sky130_fd_sc_hd__buf_2
xbside side_in 0 0 vdd vdd side sky130_fd_sc_hd__buf_2
xbsideb sideb_in 0 0 vdd vdd sideb sky130_fd_sc_hd__buf_2
xbclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Supply the comparator through its own ammeter
vsupply_dut vdd vdd_dut 0
xdut vdd_dut 0 sns_n sns_p th_n th_p side sideb trk trkb q qb comparator

* Register loads, wire load estimate on each output
xregq clk q 0 0 vdd vdd q_reg sky130_fd_sc_hd__dfxtp_1
xregqb clk qb 0 0 vdd vdd qb_reg sky130_fd_sc_hd__dfxtp_1
cq q 0 4f
cqb qb 0 4f

.control
set num_threads=1
save vdd trk vsupply_dut#branch q qb q_reg qb_reg sns_n th_n sns_p th_p src_sns_n src_th_n src_sns_p src_th_p
* Tighten the tolerances. At the default reltol the integration error decides inputs
* below about 2 mV on the N side.
option trtol=1 reltol=1e-4 vntol=1e-7
tran 0.5n 4u

let half = 0.5 * v(vdd)[0]
let steps = vector(16)
let steps[0] = 0.005
let steps[1] = 0.001
let steps[2] = 0.0003
let steps[3] = -0.005
let steps[4] = -0.001
let steps[5] = -0.0003
let steps[6] = 0.001
let steps[7] = -0.001
let steps[8] = 0.005
let steps[9] = 0.001
let steps[10] = 0.0003
let steps[11] = -0.005
let steps[12] = -0.001
let steps[13] = -0.0003
let steps[14] = 0.001
let steps[15] = -0.001
let drop_sns_n = v(src_sns_n) - v(sns_n)
let drop_th_n = v(src_th_n) - v(th_n)
let drop_sns_p = v(src_sns_p) - v(sns_p)
let drop_th_p = v(src_th_p) - v(th_p)

let wrong = 0
let failed = 0
let decision_worst = 0
let kick_worst = 0
let track_kick_worst = 0
let leak_worst = 0
let idle_worst = 0

* Check every strobe
let k = 0
while k lt 16
  let step = steps[k]
  if k lt 8
    set side = N
    set sense = sns_n
    set threshold = th_n
  else
    set side = P
    set sense = sns_p
    set threshold = th_p
  end

  * Find the strobe edge at the comparator pin
  let t_from = 250e-9 * k + 100e-9
  let t_strobe = -1
  meas tran t_strobe when v(trk)=$&half fall=1 td=$&t_from > /dev/null
  if t_strobe lt 0
    let failed = failed + 1
    let k = k + 1
    continue
  end

  * Sample the outputs early and late in the latch phase
  let t_early = t_strobe + 20e-9
  let t_late = t_strobe + 120e-9
  let t_register = t_strobe + 122e-9
  let q_early = -10
  let qb_early = -10
  let q_late = -10
  let qb_late = -10
  let q_registered = -10
  let qb_registered = -10
  meas tran q_early find v(q) at=$&t_early > /dev/null
  meas tran qb_early find v(qb) at=$&t_early > /dev/null
  meas tran q_late find v(q) at=$&t_late > /dev/null
  meas tran qb_late find v(qb) at=$&t_late > /dev/null
  meas tran q_registered find v(q_reg) at=$&t_register > /dev/null
  meas tran qb_registered find v(qb_reg) at=$&t_register > /dev/null
  if q_early lt -5 or qb_early lt -5 or q_late lt -5 or qb_late lt -5 or q_registered lt -5 or qb_registered lt -5
    let failed = failed + 1
  end

  * Compare the decision with the sign of the input
  let expected = step gt 0
  let correct = 1
  let states = vector(6)
  let states[0] = q_early gt half
  let states[1] = qb_early lt half
  let states[2] = q_late gt half
  let states[3] = qb_late lt half
  let states[4] = q_registered gt half
  let states[5] = qb_registered lt half
  let mismatches = mean(states ne expected)
  if mismatches gt 0
    let correct = 0
  end
  if correct eq 0
    let wrong = wrong + 1
  end

  * Time the rising output
  let t_decision = -1
  if expected
    meas tran t_decision when v(q)=$&half rise=1 td=$&t_strobe > /dev/null
  else
    meas tran t_decision when v(qb)=$&half rise=1 td=$&t_strobe > /dev/null
  end
  let decision = t_decision - t_strobe
  if t_decision lt 0
    let failed = failed + 1
  else
    if (correct eq 1) and (decision gt decision_worst)
      let decision_worst = decision
    end
  end

  * Measure the kickback left 100 ns after the strobe
  let t_settled = t_strobe - 1e-9
  let t_kick = t_strobe + 100e-9
  let sense_settled = -10
  let threshold_settled = -10
  meas tran sense_settled find v($sense) at=$&t_settled > /dev/null
  meas tran threshold_settled find v($threshold) at=$&t_settled > /dev/null
  let sense_high = -10
  let sense_low = -10
  let threshold_high = -10
  let threshold_low = -10
  meas tran sense_high max v($sense) from=$&t_kick to=$&t_late > /dev/null
  meas tran sense_low min v($sense) from=$&t_kick to=$&t_late > /dev/null
  meas tran threshold_high max v($threshold) from=$&t_kick to=$&t_late > /dev/null
  meas tran threshold_low min v($threshold) from=$&t_kick to=$&t_late > /dev/null
  if sense_settled lt -5 or threshold_settled lt -5 or sense_high lt -5 or sense_low lt -5
    let failed = failed + 1
  end
  if threshold_high lt -5 or threshold_low lt -5
    let failed = failed + 1
  end
  let kick = abs(sense_high - sense_settled)
  if abs(sense_low - sense_settled) gt kick
    let kick = abs(sense_low - sense_settled)
  end
  if abs(threshold_high - threshold_settled) gt kick
    let kick = abs(threshold_high - threshold_settled)
  end
  if abs(threshold_low - threshold_settled) gt kick
    let kick = abs(threshold_low - threshold_settled)
  end
  if kick gt kick_worst
    let kick_worst = kick
  end

  * Measure the input currents at the end of track and of latch
  let t_track = t_strobe - 20e-9
  let drops = vector(4)
  let drops[0] = 10
  let drops[1] = 10
  let drops[2] = 10
  let drops[3] = 10
  let drop_track = 10
  let drop_latch = 10
  meas tran drop_track avg drop_$sense from=$&t_track to=$&t_settled > /dev/null
  meas tran drop_latch avg drop_$sense from=$&t_kick to=$&t_late > /dev/null
  let drops[0] = drop_track
  let drops[1] = drop_latch
  let drop_track = 10
  let drop_latch = 10
  meas tran drop_track avg drop_$threshold from=$&t_track to=$&t_settled > /dev/null
  meas tran drop_latch avg drop_$threshold from=$&t_kick to=$&t_late > /dev/null
  let drops[2] = drop_track
  let drops[3] = drop_latch
  if vecmax(abs(drops)) gt 5
    let failed = failed + 1
  end
  let leak = vecmax(abs(drops)) / 5e3
  if leak gt leak_worst
    let leak_worst = leak
  end

  * Measure the supply current at the end of track and of latch
  let idle_track = 1
  let idle_latch = 1
  meas tran idle_track avg vsupply_dut#branch from=$&t_track to=$&t_settled > /dev/null
  meas tran idle_latch avg vsupply_dut#branch from=$&t_kick to=$&t_late > /dev/null
  if abs(idle_track) gt 0.5 or abs(idle_latch) gt 0.5
    let failed = failed + 1
  end
  if abs(idle_track) gt idle_worst
    let idle_worst = abs(idle_track)
  end
  if abs(idle_latch) gt idle_worst
    let idle_worst = abs(idle_latch)
  end

  * Measure the disturbance when track starts
  let track_kick = 0
  if k gt 0
    let t_start = 250e-9 * k
    let t_start_end = t_start + 55e-9
    let track_high = 10
    let track_low = 10
    meas tran track_high max drop_$sense from=$&t_start to=$&t_start_end > /dev/null
    meas tran track_low min drop_$sense from=$&t_start to=$&t_start_end > /dev/null
    if abs(track_high) gt 5 or abs(track_low) gt 5
      let failed = failed + 1
    end
    let track_kick = abs(track_high)
    if abs(track_low) gt track_kick
      let track_kick = abs(track_low)
    end
    if track_kick gt track_kick_worst
      let track_kick_worst = track_kick
    end
  end

  * Report the strobe
  let step_mv = step * 1e3
  let decision_report = decision * 1e9
  let kick_report = kick * 1e3
  let track_kick_report = track_kick * 1e3
  let q_state = q_late gt half
  echo "strobe $&k side $side: step $&step_mv mV, q $&q_state, correct $&correct, decision $&decision_report ns, kickback $&kick_report mV, track start $&track_kick_report mV"
  let k = k + 1
end

* Print the figures only when every measure held
if failed gt 0
  echo "comparator bench: $&failed measures failed, no figures printed"
else
  let decision_ns = decision_worst * 1e9
  let kickback_mv = kick_worst * 1e3
  let track_kick_mv = track_kick_worst * 1e3
  let leak_na = leak_worst * 1e9
  echo "decisions_wrong = $&wrong"
  echo "decision_ns = $&decision_ns"
  echo "kickback_mv = $&kickback_mv"
  echo "track_kick_mv = $&track_kick_mv"
  let idle_na = idle_worst * 1e9
  echo "leak_na = $&leak_na"
  echo "idle_na = $&idle_na"
end
.endc

.end
