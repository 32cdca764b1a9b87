* Comparator offset staircase
.include ../circuits/comparator.sp
vdd vdd 0 {vdd}
vsns_n src_sns_n 0 pwl(0 0.643000 160n 0.643000 161n 0.643500 310n 0.643500 311n 0.644000 460n 0.644000 461n 0.644500
+ 610n 0.644500 611n 0.645000 760n 0.645000 761n 0.645500 910n 0.645500 911n 0.646000 1060n 0.646000 1061n 0.646500
+ 1210n 0.646500 1211n 0.647000 1360n 0.647000 1361n 0.647500 1510n 0.647500 1511n 0.648000 1660n 0.648000 1661n 0.648500
+ 1810n 0.648500 1811n 0.649000 1960n 0.649000 1961n 0.649500 2110n 0.649500 2111n 0.650000 2260n 0.650000 2261n 0.650500
+ 2410n 0.650500 2411n 0.651000 2560n 0.651000 2561n 0.651500 2710n 0.651500 2711n 0.652000 2860n 0.652000 2861n 0.652500
+ 3010n 0.652500 3011n 0.653000 3160n 0.653000 3161n 0.653500 3310n 0.653500 3311n 0.654000 3460n 0.654000 3461n 0.654500
+ 3610n 0.654500 3611n 0.655000 3760n 0.655000 3761n 0.655500 3910n 0.655500 3911n 0.656000 4060n 0.656000 4061n 0.656500
+ 4210n 0.656500 4211n 0.657000 4360n 0.657000 4361n 0.650000 4510n 0.650000 4511n 0.650000 4660n 0.650000 4661n 0.650000
+ 4810n 0.650000 4811n 0.650000 4960n 0.650000 4961n 0.650000 5110n 0.650000 5111n 0.650000 5260n 0.650000 5261n 0.650000
+ 5410n 0.650000 5411n 0.650000 5560n 0.650000 5561n 0.650000 5710n 0.650000 5711n 0.650000 5860n 0.650000 5861n 0.650000
+ 6010n 0.650000 6011n 0.650000 6160n 0.650000 6161n 0.650000 6310n 0.650000 6311n 0.650000 6460n 0.650000 6461n 0.650000
+ 6610n 0.650000 6611n 0.650000 6760n 0.650000 6761n 0.650000 6910n 0.650000 6911n 0.650000 7060n 0.650000 7061n 0.650000
+ 7210n 0.650000 7211n 0.650000 7360n 0.650000 7361n 0.650000 7510n 0.650000 7511n 0.650000 7660n 0.650000 7661n 0.650000
+ 7810n 0.650000 7811n 0.650000 7960n 0.650000 7961n 0.650000 8110n 0.650000 8111n 0.650000 8260n 0.650000 8261n 0.650000
+ 8410n 0.650000 8411n 0.650000 8560n 0.650000 8561n 0.650000)
rsns_n src_sns_n sns_n 5k
csns_n sns_n 0 0.2p
vth_n src_th_n 0 0.65
rth_n src_th_n th_n 5k
cth_n th_n 0 0.2p
vsns_p src_sns_p 0 pwl(0 1.200000 160n 1.200000 161n 1.200000 310n 1.200000 311n 1.200000 460n 1.200000 461n 1.200000
+ 610n 1.200000 611n 1.200000 760n 1.200000 761n 1.200000 910n 1.200000 911n 1.200000 1060n 1.200000 1061n 1.200000
+ 1210n 1.200000 1211n 1.200000 1360n 1.200000 1361n 1.200000 1510n 1.200000 1511n 1.200000 1660n 1.200000 1661n 1.200000
+ 1810n 1.200000 1811n 1.200000 1960n 1.200000 1961n 1.200000 2110n 1.200000 2111n 1.200000 2260n 1.200000 2261n 1.200000
+ 2410n 1.200000 2411n 1.200000 2560n 1.200000 2561n 1.200000 2710n 1.200000 2711n 1.200000 2860n 1.200000 2861n 1.200000
+ 3010n 1.200000 3011n 1.200000 3160n 1.200000 3161n 1.200000 3310n 1.200000 3311n 1.200000 3460n 1.200000 3461n 1.200000
+ 3610n 1.200000 3611n 1.200000 3760n 1.200000 3761n 1.200000 3910n 1.200000 3911n 1.200000 4060n 1.200000 4061n 1.200000
+ 4210n 1.200000 4211n 1.200000 4360n 1.200000 4361n 1.207000 4510n 1.207000 4511n 1.206500 4660n 1.206500 4661n 1.206000
+ 4810n 1.206000 4811n 1.205500 4960n 1.205500 4961n 1.205000 5110n 1.205000 5111n 1.204500 5260n 1.204500 5261n 1.204000
+ 5410n 1.204000 5411n 1.203500 5560n 1.203500 5561n 1.203000 5710n 1.203000 5711n 1.202500 5860n 1.202500 5861n 1.202000
+ 6010n 1.202000 6011n 1.201500 6160n 1.201500 6161n 1.201000 6310n 1.201000 6311n 1.200500 6460n 1.200500 6461n 1.200000
+ 6610n 1.200000 6611n 1.199500 6760n 1.199500 6761n 1.199000 6910n 1.199000 6911n 1.198500 7060n 1.198500 7061n 1.198000
+ 7210n 1.198000 7211n 1.197500 7360n 1.197500 7361n 1.197000 7510n 1.197000 7511n 1.196500 7660n 1.196500 7661n 1.196000
+ 7810n 1.196000 7811n 1.195500 7960n 1.195500 7961n 1.195000 8110n 1.195000 8111n 1.194500 8260n 1.194500 8261n 1.194000
+ 8410n 1.194000 8411n 1.193500 8560n 1.193500 8561n 1.193000)
rsns_p src_sns_p sns_p 5k
csns_p sns_p 0 0.2p
vth_p src_th_p 0 1.2
rth_p src_th_p th_p 5k
cth_p th_p 0 0.2p
vtrk trk_source 0 pulse({vdd} 0 110n 1n 1n 39n 150n)
vtrkb trkb_source 0 pulse(0 {vdd} 110n 1n 1n 39n 150n)
vside side_source 0 pulse(0 {vdd} 4355n 1n 1n 10u 20u)
vsideb sideb_source 0 pulse({vdd} 0 4355n 1n 1n 10u 20u)
rtrk trk_source trk_in 100
rtrkb trkb_source trkb_in 100
rside side_source side_in 100
rsideb sideb_source sideb_in 100
xbtrk trk_in 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
xbtrkb trkb_in 0 0 vdd vdd trkb sky130_fd_sc_hd__buf_2
xbside side_in 0 0 vdd vdd side sky130_fd_sc_hd__buf_2
xbsideb sideb_in 0 0 vdd vdd sideb sky130_fd_sc_hd__buf_2
xdut vdd 0 sns_n sns_p th_n th_p side sideb trk trkb q qb comparator
cq q 0 4f
cqb qb 0 4f
.control
set num_threads=1
option trtol=1 reltol=1e-4 vntol=1e-7
save q trk
tran 0.5n 8700n
let half = 0.5*v(trk)[0]
let k = 0
let first_n = 99
let first_p = 99
let flips = 0
let previous = 0
while k lt 58
  let t_sample = 150e-9 * k + 145e-9
  let qv = -1
  meas tran qv find v(q) at=$&t_sample > /dev/null
  if qv gt half
    if k lt 29
      if first_n gt 90
        let first_n = k
      end
    else
      if first_p gt 90
        let first_p = k - 29
      end
    end
  end
  let state = qv gt half
  if (k ne 29) and (state ne previous)
    let flips = flips + 1
  end
  let previous = state
  let k = k + 1
end
let offset_n_mv = (first_n - 14.5) * 0.5
let offset_p_mv = (first_p - 14.5) * 0.5
echo "offset_n_mv = $&offset_n_mv"
echo "offset_p_mv = $&offset_p_mv"
echo "flips = $&flips"
.endc
.end
