source [file join [file dirname [info script]] lib sieve.tcl]
source [file join $sieve::root model extract.tcl]

set run [sieve::setup model]
set dir [dict get $run dir]
set temp [dict get $run temp]
set span 10

# parameters are fitted at codes 0, 32 and 63, and the model is compared at six others
set fitted {0 32 63}
set compared {8 16 24 40 48 56}

# the expander's output device is 11 units against its reference's 10
set output_ratio 1.1

# The model is compiled into the run folder, so that a run never picks up a stale or a
# concurrent build.
set osdi [file join $dir sieve_lock.osdi]
if {[catch {exec -ignorestderr openvaf [file join $sieve::root model sieve_lock.va] -o $osdi} message] || ![file exists $osdi]} {
    error "openvaf failed: $message"
}

# the same run at another temperature, with the PTAT reference that goes with it
proc at {run temp} {
    dict set run temp $temp
    return $run
}

proc includes {run blocks} {
    set lines [list ".include \"[dict get $run header]\"" ".include \"[dict get $run netlist]\""]
    lappend lines {*}[sieve::schematics $run $blocks] ".temp [dict get $run temp]"
    return [join $lines \n]\n
}

# DAC output current at codes 0, 32 and 63, each into a bias block of its own
proc dac_currents {run label} {
    set vdd [dict get $run vdd]
    set iref [sieve::iref [dict get $run temp] [dict get $run iref_scale]]
    set deck "sieve-lock dac at codes 0, 32 and 63, $label\n"
    append deck [includes $run {bias dac}]
    append deck "vsupply vdd 0 $vdd\nvss vss 0 0\n"
    foreach code {0 32 63} {
        set bits {}
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend bits [expr {(($code >> $bit) & 1) ? "vdd" : "vss"}]
        }
        append deck [join [list \
            "iref$code 0 iref_src$code dc $iref" \
            "riref$code iref_src$code 0 1g" \
            "ciref$code iref_src$code 0 1p" \
            "rirefwire$code iref_src$code iref$code 1k" \
            "xdac$code vdd vss iref$code $bits io$code dac" \
            "vsense$code vbp$code io$code 0" \
            "xbias$code vdd vss vbp$code vref$code vbn$code vcasc$code itone$code bias" \
            "ritone$code itone$code vdd 1g"] \n]\n
    }
    append deck ".control\nset num_threads=1\nop\n"
    foreach code {0 32 63} {
        append deck "let dac$code = i(vsense$code)\nprint dac$code\n"
    }
    append deck ".endc\n.end\n"
    set values [sieve::values [sieve::ngspice $run dac_$label $deck]]
    set currents [dict create]
    foreach code {0 32 63} {
        dict set currents $code [sieve::value $values dac$code]
    }
    return [extract::dac $currents $iref]
}

# transistor response of the core deck at one code, and the expander's transconductance
# over 0.6 to 1.6 times its f0
proc core_response {run code} {
    set deck [sieve::core_deck $run $code "sieve-lock core alone, code $code"]
    set vectors {i(vload) v(xcore.v1)}
    append deck [join [list ".control" "set num_threads=1" {*}[sieve::sweep] \
        "set wr_singlescale" "set wr_vecnames" "wrdata core_$code.txt $vectors" ".endc" ".end"] \n]\n
    set text [sieve::ngspice $run core_$code $deck]
    set result [dict merge [dict create code $code] [sieve::peak $text "core, code $code"]]
    set table [extract::table [sieve::read_file [file join [dict get $run dir] core_$code.txt]] $vectors]
    set run [dict create out {} v1 {}]
    foreach frequency [dict get $table frequency] out [dict get $table i(vload)] v1 [dict get $table v(xcore.v1)] {
        if {$frequency >= 0.6 * [dict get $result f0] && $frequency <= 1.6 * [dict get $result f0]} {
            dict lappend run out $out
            dict lappend run v1 $v1
        }
    }
    dict set result expander_gm [expr {[extract::transconductance $run v1 out] / $::output_ratio}]
    return $result
}

# The state nets v1 and v2 become ports of a copy of the core, so that a test current can be
# injected into each. Three AC runs excite the input, v1 and v2 in turn, and Kirchhoff's law at
# each state node over all of them gives C1, C2 and the lossless integrator's terms. The sweep
# with the input alone gives the core's own f0, Q and gain, from which extract::loop sets the
# lossy integrator's ratios. The centre run adds the input-referred noise.
proc core_parameters {run code low high label noise} {
    set core [sieve::subcircuit [sieve::read_file [dict get $run netlist]] core]
    if {![regsub {^(\.subckt\s+)core(\s[^\n]*)} $core {\1core_tapped\2 v1 v2} core]} {
        error "the core's subcircuit line is unreadable"
    }
    set deck [sieve::core_deck $run $code "sieve-lock core parameters, $label" core_tapped "v1 v2"]
    append deck ".temp [dict get $run temp]\n$core\n"
    append deck "iinject1 0 v1 dc 0 ac 0\niinject2 0 v2 dc 0 ac 0\nhsense out 0 vload 1\n"
    set vectors {v(v0) v(v1) v(v2) v(out)}
    set lines [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "op"]
    set excitations {input {iac 1 iinject1 0 iinject2 0} inject1 {iac 0 iinject1 1 iinject2 0} inject2 {iac 0 iinject1 0 iinject2 1}}
    dict for {name levels} $excitations {
        dict for {source level} $levels {
            lappend lines "alter $source acmag=$level"
        }
        lappend lines "ac lin 11 $low $high" "wrdata ${label}_$name.txt $vectors"
    }
    lappend lines "alter iac acmag=1" "alter iinject1 acmag=0" "alter iinject2 acmag=0" {*}[sieve::sweep]
    if {$noise} {
        lappend lines "noise v(out) iac lin 901 300k 1.2meg" "print onoise_total"
    }
    lappend lines ".endc" ".end"
    append deck [join $lines \n]\n
    set text [sieve::ngspice $run parameters_$label $deck]

    set runs {}
    dict for {name levels} $excitations {
        set table [extract::table [sieve::read_file [file join [dict get $run dir] ${label}_$name.txt]] $vectors]
        set data [dict create frequency [dict get $table frequency] input [dict get $levels iac] \
            inject1 [dict get $levels iinject1] inject2 [dict get $levels iinject2]]
        foreach vector $vectors key {v0 v1 v2 out} {
            dict set data $key [dict get $table $vector]
        }
        lappend runs $data
    }
    set peak [sieve::peak $text "core parameters, $label"]
    set result [dict create runs $runs response $peak]
    if {$noise} {
        dict set result noise [expr {[sieve::value [sieve::values $text] onoise_total] / pow(10, [dict get $peak gain_db] / 20)}]
    }
    return $result
}

# the model's deck: one instance with the fitted parameters, iout held by vload as in the core's deck
proc model_deck {run parameters code title} {
    global osdi
    set card ".model fitted sieve_lock code=$code"
    dict for {name value} $parameters {
        append card "\n+ $name=[format %.10g $value]"
    }
    return [join [list $title ".temp [dict get $run temp]" $card "nfilter iin iout fitted" \
        "iac 0 iin dc 0 ac 1" "vload iout 0 0" "hsense out 0 vload 1" \
        ".control" "pre_osdi $osdi"] \n]\n
}

# The model's sweep is ten times finer than the core's, since the drift it gives is a few
# tenths of a percent and the core's grid steps by 0.12 %.
proc model_response {run parameters code} {
    set label model_[dict get $run temp]_$code
    set deck [model_deck $run $parameters $code "sieve-lock model, code $code"]
    append deck [join [list {*}[sieve::sweep 20000] ".endc" ".end"] \n]\n
    set text [sieve::ngspice $run $label $deck]
    return [dict merge [dict create code $code] [sieve::peak $text "model, code $code"]]
}

proc model_noise {run parameters code} {
    set deck [model_deck $run $parameters $code "sieve-lock model noise, code $code"]
    append deck [join [list {*}[sieve::sweep] "noise v(out) iac lin 901 300k 1.2meg" "print onoise_total" ".endc" ".end"] \n]\n
    set text [sieve::ngspice $run model_noise $deck]
    set peak [sieve::peak $text "model noise, code $code"]
    return [expr {[sieve::value [sieve::values $text] onoise_total] / pow(10, [dict get $peak gain_db] / 20)}]
}

# I_o at a code, from the run's PTAT reference and a DAC's base and step
proc tuning_current {run dac code} {
    return [expr {[sieve::iref [dict get $run temp] [dict get $run iref_scale]] * ([dict get $dac base] + $code * [dict get $dac step])}]
}

# transistors at the fitted and the compared codes
set transistors [dict create]
foreach code [concat $fitted $compared] {
    dict set transistors $code [core_response $run $code]
}
set dac_centre [dac_currents $run centre]
set centre [dict get $transistors 32 f0]
set low [expr {0.6 * $centre}]
set high [expr {1.6 * $centre}]

# slope factor against I_o over the three codes, for the inversion coefficient
set currents {}
set slopes {}
foreach code {32 0 63} {
    set io [tuning_current $run $dac_centre $code]
    lappend currents $io
    lappend slopes [expr {$io / ([extract::thermal_voltage $temp] * [dict get $transistors $code expander_gm])}]
}
set inversion [extract::inversion $currents $slopes]

# parameters at the corner's temperature and 10 C either side
set measured [dict create]
foreach {label offset} [list below -$span centre 0 above $span] {
    set local [at $run [expr {$temp + $offset}]]
    set dac [expr {$label eq "centre" ? $dac_centre : [dac_currents $local $label]}]
    set core [core_parameters $local 32 $low $high $label [expr {$label eq "centre"}]]
    set io [tuning_current $local $dac 32]
    set fitted [extract::core [dict get $core runs] $io [dict get $local temp] [dict get $core response] $inversion $output_ratio]
    dict set measured $label [dict merge $dac $fitted]
    if {$label eq "centre"} {
        set transistor_noise [dict get $core noise]
    }
}

# instance parameters with their temperature laws
set parameters [dict create iref_scale [dict get $run iref_scale] tnom_c $temp inversion $inversion]
foreach {name coefficient} {base tc_base step tc_step n tc_n c1 tc_c1 c2 tc_c2 input_ratio tc_input
                            loss_ratio tc_loss state_ratio tc_state feed_ratio tc_feed} {
    set values {}
    foreach label {below centre above} {
        lappend values [dict get $measured $label $name]
    }
    dict set parameters $name [lindex $values 1]
    dict set parameters $coefficient [extract::coefficient {*}$values $span]
}
dict set parameters leak_ratio [dict get $measured centre leak_ratio]
dict set parameters leak_slope [extract::slope [dict get $measured below leak_ratio] \
    [dict get $measured centre leak_ratio] [dict get $measured above leak_ratio] $span]

# noise scale, from one model run at the default scale
dict set parameters noise_scale 1.0
set scale [extract::noise_scale $transistor_noise [model_noise $run $parameters 32] 1.0]
dict set parameters noise_scale $scale
set model_noise [model_noise $run $parameters 32]

set text ""
dict for {name value} $parameters {
    append text [format "%s = %.10g\n" $name $value]
}
sieve::write_file [file join $dir sieve_lock.params] $text

# model against transistors
set model [dict create]
foreach code $compared {
    dict set model $code [model_response $run $parameters $code]
}
set model_f0 {}
set transistor_f0 {}
foreach code $compared {
    lappend model_f0 [dict get $model $code f0]
    lappend transistor_f0 [dict get $transistors $code f0]
}

# f0 against code, for the datasheet's curve
set channel [open [file join $dir model_f0_code.dat] w]
foreach code {0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63} {
    set result [expr {[dict exists $model $code] ? [dict get $model $code] : [model_response $run $parameters $code]}]
    puts $channel [format "%d %.4f %.4f" $code [expr {[dict get $result f0] / 1e3}] [dict get $result q]]
}
close $channel

# drift at the code whose model f0 lies nearest 600 kHz
set nearest [sieve::nearest_code 600e3 [list model_response $run $parameters]]
set code [dict get $nearest code]
set drifts {}
foreach offset [list -$span $span] {
    lappend drifts [dict get [model_response [at $run [expr {$temp + $offset}]] $parameters $code] f0]
}

sieve::emit f0_error_pct [extract::worst_error $model_f0 $transistor_f0]
sieve::emit drift_pct [extract::drift [lindex $drifts 0] [dict get $nearest f0] [lindex $drifts 1]]
sieve::emit drift_code $code
foreach code $compared {
    foreach {source results} [list model $model transistors $transistors] {
        sieve::emit code${code}_f0_khz_$source [expr {[dict get $results $code f0] / 1e3}]
        sieve::emit code${code}_q_$source [dict get $results $code q]
        sieve::emit code${code}_gain_db_$source [dict get $results $code gain_db]
    }
}
sieve::emit noise_na_transistors [expr {$transistor_noise * 1e9}]
sieve::emit noise_na_model [expr {$model_noise * 1e9}]
sieve::emit dac_code32_error_pct [dict get $measured centre code32_error_pct]
sieve::emit tau1_ns [expr {[dict get $measured centre tau1] * 1e9}]
sieve::emit tau2_ns [expr {[dict get $measured centre tau2] * 1e9}]
dict for {name value} $parameters {
    if {$name in {c1 c2}} {
        sieve::emit ${name}_pf [expr {$value * 1e12}]
    } else {
        sieve::emit $name $value
    }
}
