* adc10 five DC inputs in 10-bit mode, full scale first after the calibration word, the outer two also right after a 6-bit word
.include ../circuits/cuscycleadc.sp
.include phases/adc10.inc

* supply ramp, then the calibration word right after power-up
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* reference current with its source resistance and capacitance
iref_src 0 iref 20u
rref iref 0 20meg
cref iref 0 1p

* input source with its output resistance and capacitance
rin iin_node 0 20meg
cin iin_node 0 2p
vmi iin_node iin 0

xadc vdd vss iin iref smp_n1 smp_n2 smp_p1 smp_p2 out_n out_p pre_n pre_p first odd cmp pd
+ rf1 rf2 rf3 word cal dp dq cuscycleadc

* controller input load estimate
cdp dp vss 5f
cdq dq vss 5f

* KLU cuts the matrix factor time of these large transients; no noise analysis runs here.
* trtol=1 keeps the registers of the glue from taking a clock edge inside one long step.
* Device bypass skips the idle logic for a third of the CPU time. Against full evaluation it
* moved single codes of adc10 by at most 2 LSB and no worst error by more than 1 LSB.
.option klu trtol=1 bypass=1

.control
set num_threads=1
rusage time
save v(dp) v(dq) v(vdd) v(iin) v(xadc.bus_n) v(xadc.bus_p)
tran 20n 53u
rusage totiter
wrdata decisions.txt v(dp) v(dq) v(vdd)

* input pin step at the cycle 0 sample of the first 0.95 uA word
meas tran pin_dump find v(iin) at=12490n
meas tran pin_sample find v(iin) at=12990n
let pin_step = abs(pin_sample - pin_dump)*1e3
echo "input_pin_step_mv = $&pin_step"
.endc
.end
