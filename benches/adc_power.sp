* adc_power supply power in 10-bit and 6-bit mode
.include adc_power_top.sp
.include phases/adc_power.inc

* supply ramp and a calibration word; only this source counts towards power
vdd vdd 0 pwl(0 0 200n {vdd})
vss vss 0 0

* reference current with its source resistance and capacitance
iref_src 0 iref 20u
rref iref 0 20meg
cref iref 0 0.5p

* input source with its output resistance and capacitance
rin iin_node 0 20meg
cin iin_node 0 1p
vmi iin_node iin 0

xadc vdd vss iin iref smp_n1 smp_n2 smp_p1 smp_p2 out_n out_p pre_n pre_p first odd cmp pd
+ rf1 rf2 rf3 word cal dp dq cuscycleadc_metered

* controller input load estimate
cdp dp vss 5f
cdq dq vss 5f

* The default solver is kept here. With KLU, the ammeters of this netlist and the copier
* bias branches of refsrc, Newton took over 40 iterations a time point after power-up.
* trtol=1 keeps the registers of the glue from taking a clock edge inside one long step.
* Device bypass skips the idle logic for a third of the CPU time. Against full evaluation it
* moved single codes of adc10 by at most 2 LSB and no worst error by more than 1 LSB.
.option trtol=1 bypass=1

.control
set num_threads=1
rusage time
save i(vdd) v(vdd) v(dp) v(dq)
save i(v.xadc.vmeter_copier_n) i(v.xadc.vmeter_copier_p) i(v.xadc.vmeter_refsrc)
save i(v.xadc.vmeter_offsrc) i(v.xadc.vmeter_calsrc) i(v.xadc.vmeter_comparator_hi)
save i(v.xadc.vmeter_comparator_lo) i(v.xadc.vmeter_glue)
tran 20n 27.5u
rusage totiter

* average supply current of each word after the calibration word, 5 us from its first clock edge
let supply = v(vdd)[length(v(vdd)) - 1]
meas tran current10_low avg i(vdd) from=7u to=12u
meas tran current10_high avg i(vdd) from=12u to=17u
meas tran current6_low avg i(vdd) from=17u to=22u
meas tran current6_high avg i(vdd) from=22u to=27u

* supply current flows out of the source's positive node
let power10_low = -current10_low*supply*1e3
let power10_high = -current10_high*supply*1e3
let power10 = power10_low
if power10_high > power10
  let power10 = power10_high
end
let ratio_low = current6_low/current10_low*100
let ratio_high = current6_high/current10_high*100
let ratio = ratio_low
if ratio_high > ratio
  let ratio = ratio_high
end
echo "power10_mw = $&power10"
echo "supply_ratio_pct = $&ratio"
echo "* 10-bit power $&power10_low mW at 0.95 uA, $&power10_high mW at 39.05 uA"
echo "* 6-bit over 10-bit supply current $&ratio_low % at 0.95 uA, $&ratio_high % at 39.05 uA"

* Supply current of each block
* Average over both 10-bit words, and over the last 1.7 us of each 6-bit power-down,
* which leaves out the first 250 ns while the blocks switch off.
let block_copier_n = i(v.xadc.vmeter_copier_n)
let block_copier_p = i(v.xadc.vmeter_copier_p)
let block_refsrc = i(v.xadc.vmeter_refsrc)
let block_offsrc = i(v.xadc.vmeter_offsrc)
let block_calsrc = i(v.xadc.vmeter_calsrc)
let block_comparators = i(v.xadc.vmeter_comparator_hi) + i(v.xadc.vmeter_comparator_lo)
let block_glue = i(v.xadc.vmeter_glue)
let block_sum = block_copier_n + block_copier_p + block_refsrc + block_offsrc + block_calsrc + block_comparators + block_glue
let block_vdd = -i(vdd)
foreach block copier_n copier_p refsrc offsrc calsrc comparators glue sum vdd
  unlet on10 pd_first pd_second
  meas tran on10 avg block_$block from=7u to=17u
  meas tran pd_first avg block_$block from=20u to=21.7u
  meas tran pd_second avg block_$block from=25u to=26.7u
  let ua10 = on10*1e6
  let uapd = (pd_first + pd_second)/2*1e6
  echo "block_current_ua $block 10bit=$&ua10 pd=$&uapd"
end
.endc
.end
