integrator terms against the exponential law
.include build/models/tt.spice
.include cells/integ_lossy.spice
.include cells/integ_lossless.spice

.param vdd=1.8 vstate=0.72
vsupply vdd 0 {vdd}

* bias lines as the bias block makes them, at 1 ua
ibp vbp 0 1u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibn vdd vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcasc vcasc 0 1.1

* states held; the swept gate moves one term
vref vref 0 {vstate}
v1 v1 0 {vstate}
v2 v2 0 {vstate}
vin vin 0 {vstate}
xlossy vdd 0 vin v1 v2 vref vbp vbn vcasc integ_lossy
xlossless vdd 0 vin l2 vref vbp vcasc vbn integ_lossless
vl2 l2 0 {vstate}

.control
save @m.xlossy.xin.msky130_fd_pr__nfet_01v8[id] @m.xlossy.xstate.msky130_fd_pr__nfet_01v8[id] @m.xlossless.xin.msky130_fd_pr__nfet_01v8[id]
dc vin 0.62 0.82 0.0005
let term = @m.xlossy.xin.msky130_fd_pr__nfet_01v8[id]
let slope = deriv(ln(term))
let bias = term[200]
let ratio = term / bias
meas dc slope_bias find slope at=0.72
meas dc lossy_in_low find slope when ratio=0.3
meas dc lossy_in_high find slope when ratio=2.3
let lossy_in_error_pct = 100 * max(abs(lossy_in_low / slope_bias - 1), abs(lossy_in_high / slope_bias - 1))
let n_at_bias = 1 / (slope_bias * 0.025852)
print n_at_bias lossy_in_error_pct
let lterm = @m.xlossless.xin.msky130_fd_pr__nfet_01v8[id]
let lslope = deriv(ln(lterm))
let lratio = lterm / lterm[200]
meas dc lslope_bias find lslope at=0.72
meas dc lossless_in_low find lslope when lratio=0.3
meas dc lossless_in_high find lslope when lratio=2.3
let lossless_in_error_pct = 100 * max(abs(lossless_in_low / lslope_bias - 1), abs(lossless_in_high / lslope_bias - 1))
print lossless_in_error_pct
dc v2 0.62 0.82 0.0005
let sterm = @m.xlossy.xstate.msky130_fd_pr__nfet_01v8[id]
let sslope = deriv(ln(sterm))
let sratio = sterm / sterm[200]
meas dc sslope_bias find sslope at=0.72
meas dc state_low find sslope when sratio=0.3
meas dc state_high find sslope when sratio=2.3
let lossy_state_error_pct = 100 * max(abs(state_low / sslope_bias - 1), abs(state_high / sslope_bias - 1))
print lossy_state_error_pct
.endc
.end
