cal_ctrl co-simulation smoke test

* Run ngspice in a scratch folder that holds the cal_ctrl_cosim link.
* dec is tied low, or high when ngspice is started with -D dec_high.

.param vdd = 1.8
.param dec_level = 0
.param period = {1 / 4.8e6}

.include ../../benches/cal_ctrl_cosim.spice

vsupply vdd 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
rclock clk_source clk 1k
vreset rst_n 0 pwl(0 0 2u 0 2.001u {vdd})
vdecision dec 0 {dec_level * vdd}

xcal vdd 0 clk rst_n dec code0 code1 code2 code3 code4 code5
+ step0 step1 step2 step3 step4 step5 step6 step7 sample_r sample_f strobe cal_en cal_done
+ cal_ctrl_cosim

.control
if $?dec_high
  alterparam dec_level = 1
  reset
end
tran 2n 60u
meas tran done_time when v(cal_done) = 0.9 rise = 1
meas tran c0 find v(code0) at = 59u
meas tran c1 find v(code1) at = 59u
meas tran c2 find v(code2) at = 59u
meas tran c3 find v(code3) at = 59u
meas tran c4 find v(code4) at = 59u
meas tran c5 find v(code5) at = 59u
let final_code = (c0 gt 0.9) + 2 * (c1 gt 0.9) + 4 * (c2 gt 0.9) + 8 * (c3 gt 0.9) + 16 * (c4 gt 0.9) + 32 * (c5 gt 0.9)
let done_us = done_time * 1e6
echo "cal_done_rise_us = $&done_us"
echo "final_code = $&final_code"
quit
.endc

.end
