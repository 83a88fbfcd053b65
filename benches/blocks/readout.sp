readout block testbench

.include build/models/tt.spice
.include cells/readout.spice
.include cells/latch.spice

.param kc = 4
.param phi = 0
.param tclk = {1/4.8meg}
.param ttone = {8*tclk}
.param trise = {3*ttone}
.param tfall = {trise + 4*tclk}
.param tstrobe = {tfall + tclk}
.param toff = 1
.param en_high = 1

vsupply vdd 0 {vdd}
vreadout_supply vdd vdd_readout 0
vio io_level 0 {io_cal}

* vbp as the bias block makes it at the calibrated i_o
ivbp vbp 0 {io_cal}
xvbp_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbp_cap vbp 0 sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
cw_vbp vbp 0 60f

* expander copy stand-in
* The copy current is drawn through a replica of the copy cascode, with the copy device's drain
* junction on its source, so that the load sees the copy's real output node. The current stops
* with en, as the copy does when its cascode gate is pulled down.
bcopy cmid 0 i = {kc*io_cal}*(1 + 0.5*sin(2*pi*600e3*time + {phi}*pi/180))*v(en)/{vdd}
xcopy_junction cmid 0 0 0 sky130_fd_pr__nfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58
xcopy_cascode icopy vcasc cmid 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cw_cmid cmid 0 10f
cw_icopy icopy 0 10f
iprobe icopy 0 dc 0 ac 1

* copy device replica at the same current, for its saturation voltage
bcopy_replica 0 copy_gate i = {kc*io_cal}*(1 + 0.5*sin(2*pi*600e3*time + {phi}*pi/180))
xcopy_replica copy_gate copy_gate 0 0 sky130_fd_pr__nfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58

* cascode bias as the bias block makes it
icasc vdd vcasc {io_cal/2}
xcasc_upper vcasc vcasc casc_mid 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasc_lower casc_mid casc_mid 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* logic, timed as cal_ctrl times it
* sample_r falls at the rising crossing of the copy current and sample_f four clocks later
venable enable_src 0 pwl(0 {vdd*en_high} {toff} {vdd*en_high} {toff + 1n} 0)
vsample_r sample_r_src 0 pulse(0 {vdd} {trise-tclk} 1n 1n {tclk-1n} 1)
vsample_f sample_f_src 0 pulse(0 {vdd} {tfall-tclk} 1n 1n {tclk-1n} 1)
vstrobe strobe_src 0 pulse(0 {vdd} {tstrobe} 1n 1n {tclk-1n} 1)
renable enable_src en 1k
rsample_r sample_r_src sample_r 1k
rsample_f sample_f_src sample_f 1k
rstrobe strobe_src strobe 1k

xdut vdd_readout 0 icopy vr vf sample_r sample_f en vbp readout
xlatch vdd 0 vr vf strobe dec latch

.control
set num_threads=1
* vectors kept across runs are made first, in the constants plot
let swing_peak_mv = 0
let load_dc_v = 0
let load_min_v = 0
let load_max_v = 0
let cascode_vds_min_mv = 0
let cascode_vds_mean_mv = 0
let copy_drain_min_v = 0
let drift_r_mv = 0
let drift_f_mv = 0
let hold_delay_r_ns = 0
let hold_delay_f_ns = 0
let source1_margin_mv = 0
let source2_margin_mv = 0
let source3_margin_mv = 0
let source4_margin_mv = 0
let cascode_margin_mv = 0
let copy_margin_mv = 0
let ref_copy_margin_mv = 0
let ref_mirror_margin_mv = 0
let sampler_ron_r_kohm = 0
let sampler_ron_f_kohm = 0
let phis = vector(5)*5 - 10
let diffs = vector(5)

let j = 0
while j < 5
  let phi = phis[j]
  alterparam phi = $&phi
  reset
  * device parameters over time; reset clears the save list
  save all @m.xdut.xsource1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xsource2.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xdut.xsource3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xsource4.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xdut.xref_copy.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xref_mirror.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xcopy_cascode.msky130_fd_pr__nfet_01v8[vdsat] @m.xcopy_replica.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xdut.xrise_sw_n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xrise_sw_p.msky130_fd_pr__pfet_01v8_lvt[gds]
  save @m.xdut.xfall_sw_n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xfall_sw_p.msky130_fd_pr__pfet_01v8_lvt[gds]
  tran 0.05n 6.3u 0 0.1n
  let supply = v(vdd)[0]
  let io = v(io_level)[0]
  let period = 1/600e3
  let tclk = period/8
  let t_rise = 3*period
  let t_fall = t_rise + 4*tclk
  let t_strobe = t_fall + tclk
  let t_rise_held = t_rise + 60e-9
  let t_fall_held = t_fall + 60e-9
  meas tran held_r find v(vr) at=$&t_strobe
  meas tran held_f find v(vf) at=$&t_strobe
  let diffs[j] = held_r - held_f
  if j = 2
    * swing over the period before the first hold
    let t_swing = t_rise - period
    meas tran load_max max v(icopy) from=$&t_swing to=$&t_rise
    meas tran load_min min v(icopy) from=$&t_swing to=$&t_rise
    meas tran load_mean avg v(icopy) from=$&t_swing to=$&t_rise
    let cascode_vds = v(icopy) - v(cmid)
    meas tran cascode_vds_min min cascode_vds from=$&t_swing to=$&t_rise
    meas tran cascode_vds_mean avg cascode_vds from=$&t_swing to=$&t_rise
    meas tran cmid_min min v(cmid) from=$&t_swing to=$&t_rise

    * saturation margins, vds - vdsat, over the same period
    let margin = v(vdd) - v(icopy) - @m.xdut.xsource1.msky130_fd_pr__pfet_01v8[vdsat]
    meas tran source1_margin min margin from=$&t_swing to=$&t_rise
    let margin = v(vdd) - v(icopy) - @m.xdut.xsource2.msky130_fd_pr__pfet_01v8[vdsat]
    meas tran source2_margin min margin from=$&t_swing to=$&t_rise
    let margin = v(vdd) - v(icopy) - @m.xdut.xsource3.msky130_fd_pr__pfet_01v8[vdsat]
    meas tran source3_margin min margin from=$&t_swing to=$&t_rise
    let margin = v(vdd) - v(icopy) - @m.xdut.xsource4.msky130_fd_pr__pfet_01v8[vdsat]
    meas tran source4_margin min margin from=$&t_swing to=$&t_rise
    let margin = v(icopy) - v(cmid) - @m.xcopy_cascode.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran cascode_margin min margin from=$&t_swing to=$&t_rise
    let margin = v(cmid) - @m.xcopy_replica.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran copy_margin min margin from=$&t_swing to=$&t_rise
    let margin = v(vdd) - v(xdut.ref_top) - @m.xdut.xref_copy.msky130_fd_pr__pfet_01v8[vdsat]
    meas tran ref_copy_margin min margin from=$&t_swing to=$&t_rise
    let margin = v(xdut.source_gate) - @m.xdut.xref_mirror.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran ref_mirror_margin min margin from=$&t_swing to=$&t_rise

    * drift of each hold between its hold and the strobe
    meas tran taken_r find v(vr) at=$&t_rise_held
    meas tran taken_f find v(vf) at=$&t_fall_held
    let t_late = t_strobe - 10e-9
    meas tran before_r find v(vr) at=$&t_late
    meas tran before_f find v(vf) at=$&t_late

    * hold delay, sample edge to the sampling gate
    let half = supply/2
    meas tran hold_delay_r trig v(sample_r) val=$&half fall=1 targ v(xdut.rise) val=$&half fall=1
    meas tran hold_delay_f trig v(sample_f) val=$&half fall=1 targ v(xdut.fall) val=$&half fall=1

    * sampler on-resistance 10 ns before each hold, at the held level
    let t_on_r = t_rise + hold_delay_r - 10e-9
    let t_on_f = t_fall + hold_delay_f - 10e-9
    let gds_switch = @m.xdut.xrise_sw_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xrise_sw_p.msky130_fd_pr__pfet_01v8_lvt[gds]
    meas tran gds_r find gds_switch at=$&t_on_r
    let gds_switch = @m.xdut.xfall_sw_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xfall_sw_p.msky130_fd_pr__pfet_01v8_lvt[gds]
    meas tran gds_f find gds_switch at=$&t_on_f

    let swing_peak_mv = (load_max - load_min)/2*1e3
    let load_dc_v = load_mean
    let load_min_v = load_min
    let load_max_v = load_max
    let cascode_vds_min_mv = cascode_vds_min*1e3
    let cascode_vds_mean_mv = cascode_vds_mean*1e3
    let copy_drain_min_v = cmid_min
    let source1_margin_mv = source1_margin*1e3
    let source2_margin_mv = source2_margin*1e3
    let source3_margin_mv = source3_margin*1e3
    let source4_margin_mv = source4_margin*1e3
    let cascode_margin_mv = cascode_margin*1e3
    let copy_margin_mv = copy_margin*1e3
    let ref_copy_margin_mv = ref_copy_margin*1e3
    let ref_mirror_margin_mv = ref_mirror_margin*1e3
    let drift_r_mv = (before_r - taken_r)*1e3
    let drift_f_mv = (before_f - taken_f)*1e3
    let hold_delay_r_ns = hold_delay_r*1e9
    let hold_delay_f_ns = hold_delay_f*1e9
    let sampler_ron_r_kohm = 1/gds_r/1e3
    let sampler_ron_f_kohm = 1/gds_f/1e3
  end
  let j = j + 1
end

* lock point from a straight-line fit of the held difference against phi
let mean_phi = mean(phis)
let mean_diff = mean(diffs)
let slope = mean((phis - mean_phi)*(diffs - mean_diff))/mean((phis - mean_phi)^2)
let phi_zero_deg = mean_phi - mean_diff/slope
let lock_lag_ns = phi_zero_deg/360/600e3*1e9
let slope_mv_per_deg = slope*1e3
let residual = diffs - (slope*(phis - mean_phi) + mean_diff)
let fit_error_mv = vecmax(abs(residual))*1e3

echo "swing_peak_mv = $&swing_peak_mv"
echo "load_dc_v = $&load_dc_v"
echo "load_min_v = $&load_min_v"
echo "load_max_v = $&load_max_v"
echo "cascode_vds_min_mv = $&cascode_vds_min_mv"
echo "cascode_vds_mean_mv = $&cascode_vds_mean_mv"
echo "copy_drain_min_v = $&copy_drain_min_v"
echo "source1_margin_mv = $&source1_margin_mv"
echo "source2_margin_mv = $&source2_margin_mv"
echo "source3_margin_mv = $&source3_margin_mv"
echo "source4_margin_mv = $&source4_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "copy_margin_mv = $&copy_margin_mv"
echo "ref_copy_margin_mv = $&ref_copy_margin_mv"
echo "ref_mirror_margin_mv = $&ref_mirror_margin_mv"
echo "sampler_ron_r_kohm = $&sampler_ron_r_kohm"
echo "sampler_ron_f_kohm = $&sampler_ron_f_kohm"
echo "drift_r_mv = $&drift_r_mv"
echo "drift_f_mv = $&drift_f_mv"
echo "hold_delay_r_ns = $&hold_delay_r_ns"
echo "hold_delay_f_ns = $&hold_delay_f_ns"
echo "slope_mv_per_deg = $&slope_mv_per_deg"
echo "fit_error_mv = $&fit_error_mv"
echo "phi_zero_deg = $&phi_zero_deg"
echo "lock_lag_ns = $&lock_lag_ns"

* en falling at 1 us: readout supply before and the step on vbp
alterparam phi = 0
alterparam toff = 1e-6
reset
tran 0.1n 4u 0 1n
meas tran vbp_before find v(vbp) at=0.99e-6
let vbp_shift = abs(v(vbp) - vbp_before)
meas tran vbp_step max vbp_shift from=1e-6 to=4e-6
meas tran vbp_end find v(vbp) at=4e-6
meas tran supply_on avg i(vreadout_supply) from=0.5e-6 to=1e-6
let vbp_step_mv = vbp_step*1e3
let vbp_settled_mv = (vbp_end - vbp_before)*1e3
let supply_on_ua = supply_on*1e6

echo "supply_on_ua = $&supply_on_ua"
echo "vbp_step_mv = $&vbp_step_mv"
echo "vbp_settled_mv = $&vbp_settled_mv"

* readout supply with en low
* The operating point, since the copy stand-in's drain keeps charging through the cascode for
* microseconds after en falls, where the expander's own copy has its cascode gate pulled down.
alterparam en_high = 0
reset
op
let supply_off_na = i(vreadout_supply)*1e9
echo "supply_off_na = $&supply_off_na"

* load resistance and the copy node's lag at 600 khz, with en high
alterparam toff = 1
alterparam en_high = 1
reset
op
ac lin 1 1k 1k
let r_load_kohm = mag(v(icopy))/1e3
echo "r_load_kohm = $&r_load_kohm"
ac lin 1 600k 600k
let z = -v(icopy)
let load_lag_deg = -180/pi*atan(imag(z)/real(z))
echo "load_lag_deg = $&load_lag_deg"
.endc

.end
