* copier_p copy error, droop and held noise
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

* input dump current, as refsrc gives it
iidump vdd idump 10u
ridump idump vdd 20meg

* input source with its output resistance and capacitance, sinking from bus_p
rin iin_node 0 20meg
cin iin_node 0 1p
vmi bus_p iin_switch 0

* bench input switch, and a dump diode that holds the source between samples
xbin_n iin_switch b_in iin_node 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbin_p iin_switch b_inb iin_node vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbid_n bench_dump b_id iin_node 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbid_p bench_dump b_idb iin_node vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbdd bench_dump bench_dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* idle input pin of the load copier
rpin iin 0 20meg
cpin iin 0 1p

* power-down inputs held off
vpd pd 0 0
vpdb pdb 0 {vdd}

* copier under test, driving out into N copier 1 sampling
xdut vdd vss bus_n_dut bus_p sns_p vbn
+ p_g1 p_g1b p_s1 p_s1b p_o1 p_o1b p_d1 p_d1b p_g2 p_g2b p_s2 p_s2b p_o2 p_o2b p_d2 p_d2b
+ pdb copier_p
vmo bus_n_dut bus_n 0
xload vdd vss iin bus_n bus_p sns_n vbp idump
+ n_g1 n_g1b n_s1 n_s1b n_o1 n_o1b n_d1 n_d1b n_g2 n_g2b n_s2 n_s2b n_o2 n_o2b n_d2 n_d2b
+ n_in n_inb n_id n_idb pd copier_n

.control
set num_threads=1

* Gear integration with trtol=1 and steps of at most 1 ns. With the default trtol the
* slope of the N pair at ff_hot moved by 15 nA between 0.5 and 0.05 ns steps; with
* trtol=1, steps of 1 ns and 0.1 ns agree within 1 nA on the N pair and 7 nA on the P
* pair, in two thirds of the CPU time of the earlier 0.5 ns steps.
option method=gear trtol=1
save i(vmi) i(vmo) v(sns_p) v(bus_n) v(bus_p) v(vdd) v(xdut.mg1) v(xdut.x1) v(xdut.cg1)
tran 0.1n 4.8u 0 1n

* measure each trial: sample ends at the clock edge, output read 60 ns after the gate opens
let period = 250n
let start = 250n
let errors = vector(6)
let levels = vector(6)
let k = 0
let worst = 0
while k < 6
  let edge = start + (2*k + 2)*period
  let tin = edge - 1n
  let tout = edge + 61n
  meas tran iin_k find i(vmi) at=$&tin
  meas tran iout_k find i(vmo) at=$&tout
  let errors[k] = iout_k - iin_k
  let levels[k] = iin_k
  if abs(errors[k]) > worst
    let worst = abs(errors[k])
  end
  unlet iin_k
  unlet iout_k
  let k = k + 1
end

* droop over 750 ns on copier 1 at 50 uA
let edge = start + 14*period
let tfirst = edge + 61n
let tlast = edge + 811n
meas tran hold_first find i(vmo) at=$&tfirst
meas tran hold_last find i(vmo) at=$&tlast
let droop = abs(hold_last - hold_first)*1e9

let copy_error = worst/40u*100
let offset = (errors[2] + errors[3])/2*1e9
let slope1 = (errors[4] - errors[0])*1e9
let slope2 = (errors[5] - errors[1])*1e9
let slope = slope1
if abs(slope2) > abs(slope1)
  let slope = slope2
end
echo "copy_error_pct = $&copy_error"
echo "copy_offset_na = $&offset"
echo "copy_slope_na = $&slope"
echo "droop_na = $&droop"

* held noise estimate: copier 1 sampling, rms memory gate noise times gm
* onoise_total is already the rms voltage over the band.
* Take gm at 30 uA from the three copier 1 samples of the transient.
let v10 = v(xdut.mg1)[0]
meas tran gate10 find v(xdut.mg1) at=749n
meas tran gate30 find v(xdut.mg1) at=1749n
meas tran gate50 find v(xdut.mg1) at=2749n
let slope_low = 20u/(gate10 - gate30)
let slope_high = 20u/(gate30 - gate50)
let gm = slope_low + (slope_high - slope_low)*(gate10 - gate30)/(gate10 - gate50)
set gm_value = "$&gm"
let vsup = v(vdd)[10]
alter vp_g1 dc=$&vsup
alter vp_s1 dc=$&vsup
alter vp_d1 dc=0
alter vb_in dc=$&vsup
alter vb_id dc=0
alter iin_src dc=30u
alter iin_src acmag=1
delete all
noise v(xdut.mg1) iin_src dec 20 10k 10g
let held_noise = $gm_value*onoise_total*1e9
echo "held_noise_na = $&held_noise"
.endc
.end
