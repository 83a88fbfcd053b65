tone block bench

.include build/models/tt.spice
.include cells/tone.spice
.param tclk={1/4.8meg}
.param ttone={8*tclk}
.param tstart=1u

* supplies
vtone vdd_tone 0 {vdd}
vbench vdd 0 {vdd}

* bias block stand-in
iref pdiode 0 {io_cal}
xbias_diode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_out bias_out pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias bias_out ibias 0

* logic
ven en 0 {vdd}
vstep0 step0 0 pulse(0 {vdd} {tstart+0*tclk} 2n 2n {tclk-2n} {ttone})
vstep1 step1 0 pulse(0 {vdd} {tstart+1*tclk} 2n 2n {tclk-2n} {ttone})
vstep2 step2 0 pulse(0 {vdd} {tstart+2*tclk} 2n 2n {tclk-2n} {ttone})
vstep3 step3 0 pulse(0 {vdd} {tstart+3*tclk} 2n 2n {tclk-2n} {ttone})
vstep4 step4 0 pulse(0 {vdd} {tstart+4*tclk} 2n 2n {tclk-2n} {ttone})
vstep5 step5 0 pulse(0 {vdd} {tstart+5*tclk} 2n 2n {tclk-2n} {ttone})
vstep6 step6 0 pulse(0 {vdd} {tstart+6*tclk} 2n 2n {tclk-2n} {ttone})
vstep7 step7 0 pulse(0 {vdd} {tstart+7*tclk} 2n 2n {tclk-2n} {ttone})

* filter input stand-in
vtoneout toneout fin 0
iload 0 fin 1u
xload fin fin vlow 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
vlow vlow 0 0.35

xdut vdd_tone 0 ibias step0 step1 step2 step3 step4 step5 step6 step7 en toneout tone

.control
set num_threads=1

* tone, last of six periods
tran 0.1n 11u 0 0.2n
let f = 600e3
let period = 1/f
let tclk = period/8
let t0 = 1e-6 + 5*period
let t1 = t0 + period
let io = i(vibias)
let iout = i(vtoneout)
meas tran io_avg avg io from=$&t0 to=$&t1
let carrier_s = iout*sin(2*pi*f*(time - t0))
let carrier_c = iout*cos(2*pi*f*(time - t0))
meas tran sum_s integ carrier_s from=$&t0 to=$&t1
meas tran sum_c integ carrier_c from=$&t0 to=$&t1
let amplitude = 2*sqrt(sum_s^2 + sum_c^2)/period
let lag_deg = 180/pi*atan(-sum_c/sum_s)
let lag_ns = lag_deg/360*period*1e9
let io_ua = io_avg*1e6
echo "io_ua = $&io_ua"
let ratio = amplitude/io_avg
* 0.5230 for the ideal staircase, which lags the clock's phase by 3.80 deg
echo "fundamental_over_io = $&ratio"
echo "fundamental_lag_deg = $&lag_deg"
echo "fundamental_lag_ns = $&lag_ns"

* step levels and settling
* a step that stays inside the band reads a settling time of zero; the search ends 0.5 ns before
* the next step's edge, so that edge is not read as this step's settling.
* steps 4 to 7 sink what steps 0 to 3 source
compose weights values 4 13 13 6
let k = 0
let worst_level = 0
let worst_settle = 0
while k < 8
  let ta = t0 + k*tclk
  let tb = ta + tclk
  let tm = tb - 50e-9
  meas tran level avg iout from=$&tm to=$&tb
  let half = floor(k/4)
  let ideal = (1 - 2*half)*io_avg*weights[k - 4*half]/26
  let error_pct = 100*(level - ideal)/ideal
  let err = abs(iout - level)/io_avg
  let tw = ta + 1e-9
  let te = tb - 0.5e-9
  let settle = ta
  let settle_fine = ta
  meas tran settle when err=0.01 cross=last from=$&tw to=$&te
  meas tran settle_fine when err=0.005 cross=last from=$&tw to=$&te
  let settle_ns = (settle - ta)*1e9
  let settle_fine_ns = (settle_fine - ta)*1e9
  let level_over_io = level/io_avg
  echo "step = $&k"
  echo "level_over_io = $&level_over_io"
  echo "level_error_pct = $&error_pct"
  echo "settle_ns = $&settle_ns"
  echo "settle_fine_ns = $&settle_fine_ns"
  if abs(error_pct) gt worst_level
    let worst_level = abs(error_pct)
  end
  if settle_ns gt worst_settle
    let worst_settle = settle_ns
  end
  let k = k + 1
end
echo "worst_level_error_pct = $&worst_level"
echo "worst_settle_ns = $&worst_settle"

* off current
alter ven = 0
op
let idd_off = -i(vtone) + i(vibias)
let idd_off_na = idd_off*1e9
echo "off_current_na = $&idd_off_na"
.endc

.end
