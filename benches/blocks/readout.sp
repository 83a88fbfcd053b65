readout block bench

.include build/models/tt.spice
.include cells/readout.spice
.param vsupply=1.8
.temp 27

.param kc=4
.param phi=0
.param io=0.95u
.param tclk={1/4.8meg}
.param ttone={8*tclk}
.param trise={2*ttone}
.param tfall={2.5*ttone}

vdd vdd 0 {vsupply}

* filter copy stand-in, current sunk from icopy
iin icopy 0 sin({kc*io} {kc*0.5*io} 600k 0 0 {phi})
ccopy icopy 0 5f

* latch input stand-in
clatch_r vr 0 5f
clatch_f vf 0 5f

* logic, each sample falls at a zero crossing of the sine
ven en 0 {vsupply}
vsample_r sample_r 0 pulse(0 {vsupply} {trise-tclk-1n} 2n 2n {tclk-2n} 1)
vsample_f sample_f 0 pulse(0 {vsupply} {tfall-tclk-1n} 2n 2n {tclk-2n} 1)

xdut vdd 0 icopy vr vf sample_r sample_f en readout

.control
set num_threads=1
let kc = 4
let io = 0.95e-6
let phis = vector(5) - 2
let diffs = vector(5)
let j = 0
while j < 5
  let phi = phis[j]
  alterparam phi = $&phi
  reset
  tran 0.05n 4.6u 0 0.1n
  meas tran held_r find v(vr) at=4.5u
  meas tran held_f find v(vf) at=4.5u
  let d = held_r - held_f
  let diffs[j] = d
  let d_mv = d*1e3
  echo "readout: phi_deg = $&phi vr_minus_vf_mv = $&d_mv"
  if j = 2
    meas tran vmax max v(icopy) from=1.6667u to=3.3333u
    meas tran vmin min v(icopy) from=1.6667u to=3.3333u
    let swing_mv = (vmax - vmin)/2*1e3
    echo "readout: swing_peak_mv = $&swing_mv load_min_v = $&vmin load_max_v = $&vmax"
  end
  let j = j + 1
end

* lag from a straight-line fit of the difference against phi
let mean_phi = mean(phis)
let mean_diff = mean(diffs)
let slope = mean((phis - mean_phi)*(diffs - mean_diff))/mean((phis - mean_phi)^2)
let phi_zero = mean_phi - mean_diff/slope
let lag_ns = phi_zero/360/600e3*1e9
let slope_mv = slope*1e3
echo "readout: slope_mv_per_deg = $&slope_mv phi_zero_deg = $&phi_zero lag_ns = $&lag_ns"

* load resistance
op
let rload = (v(vdd) - v(icopy))/(kc*io)
let rload_k = rload/1e3
echo "readout: r_load_kohm = $&rload_k"
.endc

.end
