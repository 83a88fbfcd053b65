sieve-lock start-up from zero state
.include $ROOT/cells/core.spice
.include $ROOT/cells/sieve_lock.spice

.param vdd=1.8 iref_scale=1.0

* supply ramp, every node from zero
vsupply vdd_src 0 pwl(0 0 5u {vdd})
rsupply vdd_src vdd 10
vss vss 0 0

* reference, ramped with the supply
biref 0 iref_src i=1u*iref_scale*(temper+273.15)/300.15*min(time/5u,1)
riref iref_src 0 1g
rirefwire iref_src iref 1k

* quiet input, next stage on its own supply
rin iin 0 1g
cin iin 0 0.5p
vload iout iout_next 0
vnext vdd_next 0 {vdd}
xnext iout_next iout_next vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* reset code, calibration path off
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 vdd 0
vstep0 step0 0 0
vstep1 step1 0 0
vstep2 step2 0 0
vstep3 step3 0 0
vstep4 step4 0 0
vstep5 step5 0 0
vstep6 step6 0 0
vstep7 step7 0 0
vsample_r sample_r 0 0
vsample_f sample_f 0 0
vstrobe strobe 0 0
vcal_en cal_en 0 0

xdut vdd vss iin iout iref code0 code1 code2 code3 code4 code5 step0 step1 step2 step3 step4 step5 step6 step7 sample_r sample_f strobe cal_en dec sieve_lock

.control
set num_threads=1
tran 10n 60u 0 20n uic
meas tran final avg i(vload) from=55u to=60u
let error = abs(i(vload) / final - 1)
meas tran settle_time when error=0.01 fall=last
let settle_us = settle_time * 1e6
print settle_us
.endc
.end
