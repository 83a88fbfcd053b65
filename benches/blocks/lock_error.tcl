source [file join [file dirname [info script]] .. lib sieve.tcl]

# arguments: [code state_file], a code and the calibrated_state.txt of an earlier calibration;
# without them the bench calibrates first
set run [sieve::setup blocks/lock_error]
set started [clock seconds]
set frequency 600e3
set tick [expr {1.0 / 4.8e6}]
set slot 32
set slots 3
set vdd [dict get $run vdd]

# sample and strobe ticks of a slot, as cal_ctrl sets them
set rtl [sieve::read_file [file join $sieve::root rtl cal_ctrl.sv]]
# The sample pulses are decoded on the rising edge and retimed on the falling edge, half a
# tick later.
foreach {name register delay} {sample_r rise_due 0.5 sample_f fall_due 0.5 strobe strobe 0} {
    if {![regexp "$register <= \[^;\]*index\\\[4:0\\\] == 5'd(\\d+);" $rtl -> at]} {
        error "no tick for $name in cal_ctrl"
    }
    if {$delay && ![regexp "negedge gated_clk\[^;\]*;\[^\}\]*$name <= $register;" $rtl]} {
        error "$name is not retimed on the falling edge in cal_ctrl"
    }
    set ticks($name) [expr {$at + $delay}]
}

if {[llength $argv] >= 2} {
    set code [lindex $argv 0]
    set state [sieve::nodeset [sieve::read_file [lindex $argv 1]]]
} else {
    set calibration [sieve::calibrate $run]
    set code [dict get $calibration code]
    set state [dict get $calibration state]
    sieve::emit calibrated_code $code
    sieve::emit calibration_minutes [expr {([clock seconds] - $started) / 60.0}]
}
set next [expr {$code < 63 ? $code + 1 : $code - 1}]

# the top with ammeters on the tone's output and the copy, and the tone either as drawn or
# replaced by an ideal sine current of given mean, amplitude and lag into v0
proc probed {run tone} {
    set text [sieve::read_file [dict get $run netlist]]
    if {[catch {sieve::subcircuit $text sieve_lock} block]} {
        set block [sieve::subcircuit [sieve::read_file [file join $sieve::root cells sieve_lock.spice]] sieve_lock]
    }
    set lines {}
    foreach line [split $block \n] {
        if {[regexp -nocase {^\.subckt\s+sieve_lock\s} $line]} {
            regsub -nocase {sieve_lock} $line sieve_lock_probed line
        } elseif {[regexp -nocase {^xcore\s} $line]} {
            if {![regsub {^(xcore(\s+\S+){5}\s+)icopy\s} $line {\1icopy_core } line]} {
                error "the core's copy pin moved"
            }
            lappend lines "vcopy icopy_core icopy 0"
        } elseif {[regexp -nocase {^xtone\s} $line]} {
            if {![regsub {\sv0(\s+tone)$} $line { tone_out\1} line]} {
                error "the tone's output pin moved"
            }
            if {$tone eq "stepped"} {
                lappend lines "vtone tone_out v0 0"
            } else {
                lassign $tone mean amplitude lag level reference
                # the drawn tone still draws its bias, into a source at v0's mean level
                lappend lines "vtone tone_out 0 dc $level"
                lappend lines "btone 0 v0 i = $mean + $amplitude * sin(2 * pi * $::frequency * (time - $reference) - $lag * pi / 180)"
            }
        }
        lappend lines $line
    }
    set top [sieve::top $run]
    if {![regsub -line {^(xdut .*) sieve_lock$} $top {\1 sieve_lock_probed} top]} {
        error "no instance of sieve_lock in the bench's top"
    }
    return [join $lines \n]\n$top
}

# small-signal phases at a held code: the signal at iin with cal_en low, and the tone's
# entry at v0 with cal_en high
proc phases {run code state} {
    global frequency
    set deck [sieve::preamble $run "sieve-lock lock phases, code $code"]
    append deck [probed $run stepped] [sieve::held $run $code 0] $state
    append deck "iac 0 iin dc 0 ac 1\n"
    append deck [join [list \
        ".control" \
        "op" \
        "ac lin 3000 250k 1.45meg" \
        "let gain = db(mag(i(vload)))" \
        "let out_phase = 180 / pi * cph(i(vload))" \
        "let v0_phase = 180 / pi * cph(v(xdut.v0))" \
        "let gain_slope = deriv(gain)" \
        "meas ac peak max gain" \
        "let edge = peak - 3.0103" \
        "meas ac low when gain=edge rise=1" \
        "meas ac high when gain=edge fall=last" \
        "meas ac centre when gain_slope=0 cross=1" \
        "meas ac out_at_peak find out_phase at=\$&centre" \
        "meas ac out_at_tone find out_phase at=$frequency" \
        "meas ac v0_at_tone find v0_phase at=$frequency" \
        "print [sieve::probe]" \
        ".endc" ".end"] \n]\n
    set signal [sieve::ngspice $run phases_signal_$code $deck]
    set result [sieve::peak $signal "code $code"]
    set values [sieve::values $signal]
    foreach name {centre out_at_peak out_at_tone v0_at_tone} {
        dict set result $name [sieve::value $values $name]
    }
    dict set result draw [sieve::value $values [sieve::probe]]

    set deck [sieve::preamble $run "sieve-lock tone path phases, code $code"]
    append deck [probed $run stepped] [sieve::held $run $code 1] $state
    append deck "iac 0 xdut.v0 dc 0 ac 1\n"
    append deck [join [list \
        ".control" \
        "op" \
        "ac lin 1 $frequency $frequency" \
        "let v0_cal = 180 / pi * ph(v(xdut.v0))" \
        "let copy_cal = 180 / pi * ph(i(v.xdut.vcopy))" \
        "let load_cal = 180 / pi * ph(v(xdut.icopy))" \
        "print v0_cal copy_cal load_cal" \
        "print [sieve::probe]" \
        ".endc" ".end"] \n]\n
    set values [sieve::values [sieve::ngspice $run phases_tone_$code $deck]]
    foreach name {v0_cal copy_cal load_cal} {
        dict set result $name [sieve::value $values $name]
    }
    sieve::same_draw [list [dict get $result draw] [sieve::value $values [sieve::probe]]]
    return $result
}

# the whole circuit at a held code, with the tone, samplers and strobe driven as cal_ctrl
# drives them, from the calibrated state; the held difference at each strobe, and the
# fundamentals of the tone, the copy and the load over the two periods before the last hold
proc held {run code state tone label} {
    global tick slot slots ticks frequency vdd
    set deck [sieve::preamble $run "sieve-lock held difference, code $code, $label"]
    append deck [probed $run $tone]
    append deck [join [sieve::code_sources $vdd $code] \n]\n
    append deck "vsupply vdd 0 $vdd\nvcal_en cal_en 0 $vdd\n"
    # The bridges of cal_ctrl start every edge on the clock and take 2 ns, so the sources do
    # the same, and the reference of every phase is the middle of an edge.
    set edge 2e-9
    for {set step 0} {$step < 8} {incr step} {
        append deck "vstep$step step$step 0 pulse(0 $vdd [expr {$step * $tick}] $edge $edge [expr {$tick - $edge}] [expr {8 * $tick}])\n"
    }
    foreach name {sample_r sample_f strobe} {
        append deck "v$name $name 0 pulse(0 $vdd [expr {$ticks($name) * $tick}] $edge $edge [expr {$tick - $edge}] [expr {$slot * $tick}])\n"
    }
    append deck $state
    # the calibration transient's own settings
    append deck ".option reltol=1e-3 klu\n"
    set last [expr {($slots - 1) * $slot * $tick}]
    set from [expr {$last + ($ticks(sample_r) + 1 - 16) * $tick + $edge / 2}]
    append deck ".control\n"
    append deck "tran 1n [expr {$slots * $slot * $tick}] 0 2n\n"
    for {set index 0} {$index < $slots} {incr index} {
        set at [expr {($index * $slot + $ticks(strobe)) * $tick}]
        append deck "meas tran vr_$index find v(xdut.vr) at=$at\nmeas tran vf_$index find v(xdut.vf) at=$at\n"
    }
    append deck [sieve::fundamental i(v.xdut.vtone) tone $from 2 $frequency]
    append deck [sieve::fundamental i(v.xdut.vcopy) copy $from 2 $frequency]
    append deck [sieve::fundamental v(xdut.icopy) load $from 2 $frequency]
    append deck [sieve::fundamental v(xdut.v0) v0 $from 2 $frequency]
    set half [expr {$vdd / 2}]
    append deck "meas tran hold_r trig v(sample_r) val=$half fall=$slots targ v(xdut.xreadout.rise) val=$half fall=$slots\n"
    append deck "meas tran hold_f trig v(sample_f) val=$half fall=$slots targ v(xdut.xreadout.fall) val=$half fall=$slots\n"
    # the instant at which the load last had the held level, from the middle of the sample edge;
    # a common charge-injection step moves the two in opposite ways, so their mean is kept
    foreach {name held} {sample_r vr sample_f vf} {
        set edge_at [expr {$last + $ticks($name) * $tick + $tick + $edge / 2}]
        set end [expr {$edge_at + 200e-9}]
        set at [expr {$last + $ticks(strobe) * $tick}]
        append deck "meas tran level_$held find v(xdut.$held) at=$at\n"
        append deck "meas tran when_$held when v(xdut.icopy)=\$&level_$held cross=last from=[expr {$edge_at - 100e-9}] to=$end\n"
        append deck "let taken_$held = when_$held - $edge_at\nprint taken_$held\n"
    }
    append deck "print [sieve::probe]\n.endc\n.end\n"
    set values [sieve::values [sieve::ngspice $run held_${label}_$code $deck 60]]

    set result [dict create draw [sieve::value $values [sieve::probe]] from $from]
    set differences {}
    for {set index 0} {$index < $slots} {incr index} {
        lappend differences [expr {[sieve::value $values vr_$index] - [sieve::value $values vf_$index]}]
    }
    dict set result differences $differences
    dict set result difference [lindex $differences end]
    set span [expr {2 / $frequency}]
    foreach name {tone copy load v0} {
        set sine [sieve::value $values ${name}_s]
        set cosine [sieve::value $values ${name}_c]
        dict set result ${name}_lag [sieve::lag $sine $cosine]
        dict set result ${name}_amplitude [expr {2 * hypot($sine, $cosine) / $span}]
        dict set result ${name}_mean [sieve::value $values ${name}_mean]
    }
    dict set result hold_r [sieve::value $values hold_r]
    dict set result hold_f [sieve::value $values hold_f]
    dict set result taken [expr {([sieve::value $values taken_vr] + [sieve::value $values taken_vf]) / 2}]
    return $result
}

# small-signal phases at both codes
set low [phases $run $code $state]
set high [phases $run $next $state]

# held differences at both codes with the drawn tone, and at the final code with the ideal sine
set stepped [held $run $code $state stepped stepped]
set stepped_next [held $run $next $state stepped stepped]
set tone [list [dict get $stepped tone_mean] [dict get $stepped tone_amplitude] [dict get $stepped tone_lag] \
    [dict get $stepped v0_mean] [dict get $stepped from]]
set ideal [held $run $code $state $tone ideal]
sieve::same_draw [list [dict get $low draw] [dict get $high draw] [dict get $stepped draw] \
    [dict get $stepped_next draw] [dict get $ideal draw]]

# f0 in percent against the tone, and the phase that one percent moves at 600 khz
proc percent {f0} {
    expr {100.0 * ($f0 / $::frequency - 1.0)}
}
set error_low [percent [dict get $low f0]]
set error_high [percent [dict get $high f0]]
set degrees_per_percent [expr {([dict get $high out_at_tone] - [dict get $low out_at_tone]) / ($error_high - $error_low)}]
set difference_low [dict get $stepped difference]
set difference_high [dict get $stepped_next difference]
set volts_per_percent [expr {($difference_high - $difference_low) / ($error_high - $error_low)}]

# whole-circuit lock point, where the held difference crosses zero between the codes
set lock [sieve::zero_crossing $error_low $difference_low $error_high $difference_high]

# causes, in degrees of the tone, positive for a lock above 600 khz
set pi [expr {acos(-1)}]
set hold [expr {([dict get $stepped hold_r] + [dict get $stepped hold_f]) / 2}]
set causes [dict create]
dict set causes tone_lag [sieve::fold [dict get $stepped tone_lag]]
dict set causes tone_images [expr {-([dict get $stepped difference] - [dict get $ideal difference]) / $volts_per_percent * $degrees_per_percent}]
dict set causes input_network [sieve::fold [expr {[dict get $low v0_at_tone] - [dict get $low v0_cal]}]]
dict set causes core_lag [expr {[sieve::fold [expr {[dict get $low out_at_tone] - [dict get $low v0_at_tone] - [dict get $low copy_cal] + [dict get $low v0_cal]}]] \
    - [sieve::fold [dict get $low out_at_peak]]}]
dict set causes copy_load [sieve::fold [expr {[dict get $low copy_cal] - [dict get $low load_cal]}]]
# the copy's lag in the transient beyond the small-signal path's
dict set causes core_large_signal [expr {[sieve::fold [dict get $stepped copy_lag]] - [dict get $causes tone_lag] \
    + [sieve::fold [dict get $low copy_cal]]}]
dict set causes hold_delay [expr {-360.0 * $frequency * $hold}]
dict set causes sampling_instant [expr {-360.0 * $frequency * ([dict get $stepped taken] - $hold)}]
set sum 0.0
dict for {name value} $causes {
    set sum [expr {$sum + $value}]
}

sieve::emit code $code
sieve::emit next_code $next
sieve::emit f0_khz [expr {[dict get $low f0] / 1e3}]
sieve::emit next_f0_khz [expr {[dict get $high f0] / 1e3}]
sieve::emit q [dict get $low q]
sieve::emit deg_per_pct $degrees_per_percent
sieve::emit sar_floor_pct [expr {$error_high - $error_low}]
sieve::emit sar_floor_deg [expr {($error_high - $error_low) * $degrees_per_percent}]
set index 0
foreach value [dict get $stepped differences] {
    sieve::emit held_diff_slot${index}_mv [expr {1e3 * $value}]
    incr index
}
sieve::emit held_diff_mv [expr {1e3 * $difference_low}]
sieve::emit next_held_diff_mv [expr {1e3 * $difference_high}]
sieve::emit ideal_held_diff_mv [expr {1e3 * [dict get $ideal difference]}]
sieve::emit tone_mean_na [expr {1e9 * [dict get $stepped tone_mean]}]
sieve::emit tone_amplitude_ua [expr {1e6 * [dict get $stepped tone_amplitude]}]
sieve::emit load_swing_mv [expr {1e3 * [dict get $stepped load_amplitude]}]
sieve::emit hold_delay_r_ns [expr {1e9 * [dict get $stepped hold_r]}]
sieve::emit hold_delay_f_ns [expr {1e9 * [dict get $stepped hold_f]}]
sieve::emit copy_lag_tran_deg [sieve::fold [dict get $stepped copy_lag]]
sieve::emit load_lag_tran_deg [sieve::fold [dict get $stepped load_lag]]
sieve::emit ideal_copy_lag_tran_deg [sieve::fold [dict get $ideal copy_lag]]
sieve::emit ideal_load_lag_tran_deg [sieve::fold [dict get $ideal load_lag]]
sieve::emit sampled_after_ns [expr {1e9 * [dict get $stepped taken]}]
sieve::emit v0_lag_cal_deg [expr {-[sieve::fold [dict get $low v0_cal]]}]
sieve::emit v0_lag_signal_deg [expr {-[sieve::fold [dict get $low v0_at_tone]]}]
sieve::emit output_lag_at_peak_deg [expr {-[sieve::fold [dict get $low out_at_peak]]}]
sieve::emit copy_path_against_output_deg [expr {[dict get $causes core_lag] + [sieve::fold [dict get $low out_at_peak]]}]
dict for {name value} $causes {
    sieve::emit ${name}_deg $value
    sieve::emit ${name}_pct [expr {$value / $degrees_per_percent}]
}
sieve::emit causes_deg $sum
sieve::emit causes_pct [expr {$sum / $degrees_per_percent}]
sieve::emit lock_pct $lock
sieve::emit lock_deg [expr {$lock * $degrees_per_percent}]
sieve::emit lock_khz [expr {$frequency * (1 + $lock / 100) / 1e3}]
sieve::emit residual_deg [expr {($lock - $sum / $degrees_per_percent) * $degrees_per_percent}]

# latch offset through the held difference: one millivolt of offset moves the lock by
# the inverse of this, and the swing gives nearly the same for a pure sine
sieve::emit latch_mv_per_deg [expr {-1e3 * $volts_per_percent / $degrees_per_percent}]
sieve::emit swing_mv_per_deg [expr {2e3 * [dict get $stepped load_amplitude] * $pi / 180}]
sieve::emit minutes [expr {([clock seconds] - $started) / 60.0}]
