source [file join [file dirname [info script]] .. lib sieve.tcl]

set run [sieve::setup review]

# exponential law of the integrator terms
set text [exec -ignorestderr sh -c "cd '$sieve::root' && ngspice -b benches/blocks/exp_law.sp 2>&1"]
foreach name {n_at_bias lossy_in_error_pct lossless_in_error_pct lossy_state_error_pct} {
    sieve::emit $name [sieve::value [sieve::values $text] $name]
}

# lossless integrator phase and stop-band gain, whole circuit at code 27
set deck [sieve::preamble $run "lossless integrator phase and stop-band gain"]
append deck [sieve::top $run] [sieve::held $run 27 0]
append deck "iac 0 iin dc 0 ac 1\n"
append deck [join {
    ".control"
    "op"
    "ac dec 40 10k 10meg"
    "let phase = 180 / pi * cph(v(xdut.xcore.v2) / v(xdut.xcore.v1))"
    "let gain = db(mag(i(vload)))"
    "meas ac gain_10k find gain at=10k"
    "meas ac phase_min min phase from=60k to=6meg"
    "meas ac phase_max max phase from=60k to=6meg"
    "meas ac phase_600k find phase at=600k"
    ".endc"
    ".end"
} \n]
set values [sieve::values [sieve::ngspice $run lossless_phase $deck]]
foreach name {gain_10k phase_min phase_max phase_600k} {
    sieve::emit $name [sieve::value $values $name]
}

# f0 as the geometric mean of the -3 db points, with the readout copy on and off,
# core alone with its input switch closed
set iref [sieve::iref [dict get $run temp] [dict get $run iref_scale]]
set shift {}
foreach copy_on {0 1} {
    set deck [sieve::preamble $run "core f0 with the readout copy at $copy_on"]
    append deck [join [list \
        "vsupply vdd 0 [dict get $run vdd]" \
        "iio vbp 0 dc [expr {$iref * (0.65 + 27 / 90.0)}]" \
        "xbias vdd 0 vbp vref vbn vcasc itone bias" \
        "vinput_off input_off 0 0" \
        "vcopy_on copy_on 0 [expr {$copy_on ? [dict get $run vdd] : 0}]" \
        "xcore vdd 0 iin v0 iout icopy vref vbp vbn vcasc input_off copy_on core" \
        "xreadout vdd 0 icopy vr vf 0 0 copy_on vbp readout" \
        "rin iin 0 1g" \
        "cin iin 0 0.5p" \
        "iac 0 iin dc 0 ac 1" \
        "vload iout iout_next 0" \
        "vnext vdd_next 0 [dict get $run vdd]" \
        "xnext iout_next iout_next vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58" \
        ".control" "op" "ac lin 3000 250k 1.45meg" "let gain = db(mag(i(vload)))" "meas ac peak max gain" \
        "let edge = peak - 3.0103" "meas ac low when gain=edge rise=1" "meas ac high when gain=edge fall=last" ".endc" ".end"] \n]
    set values [sieve::values [sieve::ngspice $run copy_$copy_on $deck]]
    lappend shift [expr {sqrt([sieve::value $values low] * [sieve::value $values high])}]
}
sieve::emit copy_shift_pct [expr {([lindex $shift 1] - [lindex $shift 0]) / [lindex $shift 0] * 100}]
