namespace eval sieve {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable leaves {compressor integ_lossy integ_lossless expander dac bias tone readout latch}
    variable corners {
        tt   {process tt vdd 1.8  temp 27  iref_scale 1.0}
        slow {process ss vdd 1.62 temp -10 iref_scale 0.878}
        fast {process ff vdd 1.98 temp 70  iref_scale 1.173}
    }
}

# run conditions, from signoff or from the corner table
proc sieve::setup {{work ""}} {
    variable root
    variable leaves
    variable corners
    if {[info exists ::env(SIGNOFF_DIR)]} {
        foreach {key name} {dir DIR header HEADER netlist NETLIST vdd VDD temp TEMP corner CORNER iref_scale IREF_SCALE} {
            if {![info exists ::env(SIGNOFF_$name)]} {
                error "SIGNOFF_$name is not set"
            }
            dict set run $key $::env(SIGNOFF_$name)
        }
        dict set run seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
        return $run
    }

    set corner [expr {[info exists ::env(CORNER)] ? $::env(CORNER) : "tt"}]
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner"
    }
    set dir [file join $root build $work $corner]
    file mkdir $dir
    set conditions [dict get $corners $corner]
    set models [file join $root build models [dict get $conditions process].spice]
    if {![file exists $models]} {
        error "$models is missing: run make models"
    }
    set header [file join $dir header.spice]
    write_file $header [join [list ".include $models" ".temp [dict get $conditions temp]" \
        ".param vdd=[dict get $conditions vdd]" ".param iref_scale=[dict get $conditions iref_scale]"] \n]\n
    # SIEVE_CORE names a core netlist (the extraction, or a copy changed by hand) that stands in
    # for the core's schematic cells
    set netlist [file join $dir cells.spice]
    set text ""
    set cells $leaves
    if {[info exists ::env(SIEVE_CORE)]} {
        append text [read_file $::env(SIEVE_CORE)] \n
        set cells [lmap cell $leaves {expr {$cell in {compressor integ_lossy integ_lossless expander} ? [continue] : $cell}}]
    }
    foreach cell $cells {
        append text [read_file [file join $root cells $cell.spice]] \n
    }
    write_file $netlist $text
    foreach name {.spiceinit} {
        file copy -force [file join $root $name] [file join $dir $name]
    }
    return [dict create dir $dir header $header netlist $netlist corner $corner seed "" \
        vdd [dict get $conditions vdd] temp [dict get $conditions temp] iref_scale [dict get $conditions iref_scale]]
}

proc sieve::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sieve::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the bench reference current, PTAT
proc sieve::iref {temp scale} {
    return [expr {1e-6 * ($temp + 273.15) / 300.15 * $scale}]
}

# includes every deck of a bench starts with, so all decks see one netlist
proc sieve::preamble {run title} {
    variable root
    set lines [list $title]
    lappend lines ".include \"[dict get $run header]\"" ".include \"[dict get $run netlist]\""
    lappend lines {*}[schematics $run {core sieve_lock}]
    lappend lines ".param vdd=[dict get $run vdd]"
    return [join $lines \n]\n
}

# include lines for the blocks that the run's netlist does not define; a drawn
# block comes in the netlist, extracted, and the rest from their schematics
proc sieve::schematics {run blocks} {
    variable root
    set cells [read_file [dict get $run netlist]]
    set lines {}
    foreach block $blocks {
        if {![regexp -nocase -line "^\\.subckt\\s+$block\\s" $cells]} {
            lappend lines ".include \"[file join $root cells $block.spice]\""
        }
    }
    return $lines
}

proc sieve::ngspice {run name deck {minutes 45}} {
    set dir [dict get $run dir]
    set path [file join $dir $name.sp]
    write_file $path $deck
    set log [file join $dir $name.log]
    set seconds [expr {$minutes * 60}]
    if {[catch {exec -ignorestderr sh -c "cd '$dir' && timeout $seconds ngspice -b '$name.sp' > '$name.log' 2>&1"} message]} {
        error "ngspice $name failed: $message (see $log)"
    }
    set text [read_file $log]
    foreach pattern {{(?m)^Error[: ].*$} {(?m)^.*[Ff]atal.*$} {(?m)^.*simulation\(s\) aborted.*$} {(?m)^.*failed!\s*$} {(?m)^.*could not find a valid modelname.*$}} {
        if {[regexp $pattern $text line]} {
            error "ngspice $name: [string trim $line] (see $log)"
        }
    }
    return $text
}

# name = number lines, as meas and print write them; the last one wins
proc sieve::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([@A-Za-z_][\w.@\[\]]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)(\s|$)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$name is not a number: $value"
            }
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc sieve::value {values name} {
    set key [string tolower $name]
    if {![dict exists $values $key]} {
        error "no value for $name"
    }
    return [dict get $values $key]
}

# a code read from six levels, lsb first; a level near mid-rail is no code
proc sieve::code {levels vdd} {
    if {[llength $levels] != 6} {
        error "a code has six bits, not [llength $levels]"
    }
    set code 0
    set weight 1
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "bit level $level is not a number"
        }
        if {$level > 0.8 * $vdd} {
            incr code $weight
        } elseif {$level >= 0.2 * $vdd} {
            error "bit level $level V is neither low nor high"
        }
        set weight [expr {$weight * 2}]
    }
    return $code
}

proc sieve::locked {cal_time_us code f0_khz} {
    expr {$cal_time_us >= 0 && $cal_time_us <= 80 && $code > 0 && $code < 63 && abs($f0_khz - 600.0) <= 24.0}
}

# the code whose f0 lies nearest the target, for an f0 that rises with the code: six trials
# find the largest code not above the target, and the next code up may be nearer
proc sieve::nearest_code {target response} {
    set results [dict create]
    set measure {{response code} {
        set result [{*}$response $code]
        if {[catch {expr {double([dict get $result f0])}}]} {
            error "code $code: f0 is not a number"
        }
        return $result
    }}
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        dict set results $trial [apply $measure $response $trial]
        if {[dict get $results $trial f0] <= $target} {
            set code $trial
        }
    }
    set best {}
    foreach candidate [list $code [expr {$code + 1}]] {
        if {$candidate > 63} {
            continue
        }
        if {![dict exists $results $candidate]} {
            dict set results $candidate [apply $measure $response $candidate]
        }
        set result [dict get $results $candidate]
        if {$best eq "" || abs([dict get $result f0] - $target) < abs([dict get $best f0] - $target)} {
            set best $result
        }
    }
    return $best
}

# every deck of one run must see one mismatch draw
proc sieve::same_draw {quantities} {
    set first [lindex $quantities 0]
    foreach other [lrange $quantities 1 end] {
        if {abs($other - $first) > 1e-12 + 1e-9 * abs($first)} {
            error "decks saw different mismatch draws: $quantities"
        }
    }
    return $first
}

proc sieve::emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc sieve::bits {prefix count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

# top-level instance, with the bench's source and load impedances
proc sieve::top {run {ramp 0}} {
    set pins [concat {vdd vss iin iout iref} [bits code 6] [bits step 8] {sample_r sample_f strobe cal_en dec}]
    set iref [iref [dict get $run temp] [dict get $run iref_scale]]
    return [join [list \
        "vss vss 0 0" \
        [expr {$ramp ? "iref 0 iref_src pwl(0 0 5u $iref)" : "iref 0 iref_src dc $iref"}] \
        "riref iref_src 0 1g" \
        "ciref iref_src 0 1p" \
        "rirefwire iref_src iref 1k" \
        "rin iin 0 1g" \
        "cin iin 0 0.5p" \
        "vload iout iout_next 0" \
        "vnext vdd_next 0 [dict get $run vdd]" \
        "xnext iout_next iout_next vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58" \
        "xdut $pins sieve_lock"] \n]\n
}

# the bench's top with iout held at a level in place of the next stage, and the state without
# the output's nets, since KLU takes no .nodeset on a net that a source holds
proc sieve::held_output {top state level} {
    if {![regsub -line {^xnext .*$} $top "vheld iout_next 0 dc $level" top]} {
        error "no next stage in the bench's top"
    }
    regsub -all -line {^\.nodeset v\(iout(_next)?\)=.*$} $state "" state
    return [list $top $state]
}

# digital ports held by sources, for the small-signal decks
proc sieve::held {run code cal_en} {
    set vdd [dict get $run vdd]
    set lines [code_sources $vdd $code]
    foreach name [concat [bits step 8] {sample_r sample_f strobe}] {
        lappend lines "v$name $name 0 0"
    }
    lappend lines "vcal_en cal_en 0 [expr {$cal_en ? $vdd : 0}]"
    lappend lines "vsupply vdd 0 $vdd"
    return [join $lines \n]\n
}

# the code's six ports held by sources
proc sieve::code_sources {vdd code} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "vcode$bit code$bit 0 [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
    }
    return $lines
}

# a device that stays schematic, since extraction renumbers the core's
proc sieve::probe {} {
    return "@m.xdut.xdac.xref1.msky130_fd_pr__nfet_01v8\[delvto\]"
}

# power-up and calibration with cal_ctrl in d_cosim; stimulus holds any extra source
proc sieve::calibrate {run {stimulus ""}} {
    variable root
    set vvp [file join $root build rtl cal_ctrl_cosim]
    if {![file exists $vvp]} {
        error "$vvp is missing: run make rtl"
    }
    set link [file join [dict get $run dir] cal_ctrl_cosim]
    file delete $link
    file link -symbolic $link $vvp

    set vdd [dict get $run vdd]
    set period [expr {1.0 / 4.8e6}]
    set deck [preamble $run "sieve-lock calibration from power-up"]
    append deck ".include \"[file join $root benches cal_ctrl_cosim.spice]\"\n"
    # The calibration's results are a code, a time and a supply current, so its transient runs at
    # ngspice's default relative tolerance and not the sign-off's 1e-4, which only the small-signal
    # and distortion decks need, and with ngspice's KLU solver, which the noise analysis does not
    # support (failure note Extracted core too slow to simulate has the comparison).
    append deck ".option reltol=1e-3 klu\n"
    append deck [top $run 1]
    append deck [join [list \
        "vsupply vdd_src 0 pwl(0 0 5u $vdd)" \
        "rsupply vdd_src vdd 10" \
        "csupply vdd 0 100p" \
        "vclock clk_src 0 pulse(0 $vdd 0 2n 2n [expr {$period / 2 - 2e-9}] $period)" \
        "rclock clk_src clk 1k" \
        "cclock clk 0 20f" \
        "vreset rst_src 0 pwl(0 0 20u 0 20.002u $vdd)" \
        "rreset rst_src rst_n 1k" \
        "creset rst_n 0 20f" \
        "xlogic vdd vss clk rst_n dec [bits code 6] [bits step 8] sample_r sample_f strobe cal_en cal_done cal_ctrl_cosim" \
        $stimulus \
        ".control" \
        "tran 2n 80u 0 10n" \
        "meas tran done_at when v(cal_done)=[expr {$vdd / 2}] rise=1" \
        ] \n]\n

    # code at the end and through the search
    # The sequence's first tick falls on the third clock edge after the release at 20 us, and
    # the decisions on ticks 64 to 224, so the middle of each slot shows one trial code.
    set ticks {48 80 112 144 176 208 240}
    set reads [list level 79e-6]
    foreach tick $ticks {
        lappend reads path${tick}_ [expr {20e-6 + (3 + $tick) * $period}]
    }
    foreach {prefix at} $reads {
        for {set bit 0} {$bit < 6} {incr bit} {
            append deck "meas tran $prefix$bit find v(code$bit) at=$at\n"
        }
    }
    append deck "meas tran supply avg i(vsupply) from=74u to=80u\n"
    append deck "print [probe]\nwrnodev calibrated_state.txt\n.endc\n.end\n"
    set values [values [ngspice $run calibrate $deck]]

    set codes {}
    foreach {prefix at} $reads {
        set levels {}
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend levels [value $values $prefix$bit]
        }
        lappend codes [code $levels $vdd]
    }
    dict set result code [lindex $codes 0]
    dict set result path [lrange $codes 1 end]
    dict set result cal_time_us [expr {([value $values done_at] - 20e-6) * 1e6}]
    dict set result idd_analog_ua [expr {-[value $values supply] * 1e6}]
    dict set result draw [value $values [probe]]
    dict set result state [nodeset [read_file [file join [dict get $run dir] calibrated_state.txt]]]
    return $result
}

# The core has more than one operating point (a collapsed and a high v2 state beside the working
# one), and from its own start the solver can land in the wrong one. The small-signal decks at the
# calibrated code therefore start from the state the calibration transient ends in, which is the
# state the circuit is in when used: .nodeset lines for every net the circuit itself sets, taken
# from the .ic lines that ngspice's wrnodev writes. Nets that the decks hold by sources, and the
# calibration bench's own (clock, reset, the logic), are left out. So are the DAC's: its switch
# and mirror nets follow the code, and a deck at another code (the reset code) found no operating
# point when they started at the calibrated code's levels.
proc sieve::nodeset {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        if {![regexp {^\.ic v\(([^()\s]+)\) = (\S+)$} $line -> net value] || ![string is double -strict $value]} {
            error "unreadable line in the calibrated state: $line"
        }
        if {([string match xdut.* $net] && ![string match xdut.xdac.* $net]) || $net in {iin iout iout_next iref iref_src dec}} {
            lappend lines ".nodeset v($net)=$value"
        }
    }
    if {![llength $lines]} {
        error "the calibrated state holds no net of the circuit"
    }
    return [join $lines \n]\n
}

# one subcircuit's text from a netlist
proc sieve::subcircuit {text name} {
    set block {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+${name}(\\s|\$)" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend block $line
            if {[regexp -nocase {^\.ends} $line]} {
                return [join $block \n]
            }
        }
    }
    error "no subcircuit $name in the netlist"
}

# a copy of a block with Tian's probe between its loop node and the sink gate
proc sieve::with_probe {block name net device} {
    set lines {}
    set found 0
    foreach line [split $block \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            regsub -nocase "^\\.subckt\\s+$name" $line ".subckt ${name}_tian" line
        } elseif {[regexp -nocase "^$device\\s+(\\S+)\\s+$net\\s" $line -> drain]} {
            regsub -nocase "^($device\\s+\\S+\\s+)$net\\s" $line "\\1${net}_probe " line
            lappend lines $line "vtian $net ${net}_probe dc 0 ac \{vtian\}" "itian 0 $net dc 0 ac \{itian\}"
            incr found
            continue
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "$name has no single $device with its gate on $net"
    }
    return [join $lines \n]
}

# the same probe in a flat, extracted level: every transistor whose gate is on the
# loop node moves to the probe side, since extraction renumbers the devices
proc sieve::with_probe_flat {text name net} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            regsub -nocase "^\\.subckt\\s+$name" $line ".subckt ${name}_tian" line
        } elseif {[regexp -nocase {^(x\S+\s+\S+\s+)(\S+)(\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet_\S+.*)$} $line -> head gate tail]
                  && [string equal -nocase $gate $net]} {
            set line "$head${net}_probe$tail"
            incr found
        } elseif {[regexp -nocase {^\.ends} $line] && $found} {
            lappend lines "vtian $net ${net}_probe dc 0 ac \{vtian\}" "itian 0 $net dc 0 ac \{itian\}"
        }
        lappend lines $line
    }
    if {!$found} {
        error "$name has no transistor with its gate on $net"
    }
    return [join $lines \n]
}

# double injection: loop gain and phase margin, as ngspice control lines
# source is the probe's voltage source from net, the driving side, to the gate side, and the
# test current enters on the side named. fwd is the current that then flows into the gate
# side's network, and the loop gain (tv ti - 1) / (tv + ti + 2), with tv = -ret / (ret - 1) and
# ti = (1 - fwd) / fwd, is cleared of fractions so that a gate side drawing no current does not
# divide by zero.
# the phase is taken continuous from the sweep's start, so a lag past -180 deg reads as a negative margin
proc sieve::tian {net source label {side driving}} {
    switch -- $side {
        driving { set fwd "ac2.i($source)" }
        gate { set fwd "1 + ac2.i($source)" }
        default { error "no side $side for the test current" }
    }
    return [join [list \
        "alterparam vtian=1" "alterparam itian=0" "reset" "ac dec 40 1k 1g" \
        "alterparam vtian=0" "alterparam itian=1" "reset" "ac dec 40 1k 1g" \
        "let ret = ac1.v($net)" \
        "let fwd = $fwd" \
        "let loop = (fwd - ret) / (ret - 1 - fwd)" \
        "let loop_db = db(loop)" \
        "let loop_phase = 180 / pi * cph(loop)" \
        "meas ac ${label}_crossing when loop_db=0 fall=1" \
        "meas ac ${label}_phase find loop_phase when loop_db=0 fall=1" \
        "let ${label}_margin = 180 + ${label}_phase" \
        "print ${label}_margin"] \n]
}

# thd of the output for a sine input, digital ports held at the code, from a calibrated state;
# ngspice's fourier reads the last of 15 periods
proc sieve::thd {run code state amplitude label {extra ""} {top ""} {frequency 600e3}} {
    set deck [preamble $run "sieve-lock distortion, $label"]
    append deck [expr {$top eq "" ? [top $run] : $top}] [held $run $code 0] $state $extra
    append deck ".option klu\n"
    append deck "isine 0 iin dc 0 sin(0 $amplitude $frequency)\n"
    append deck "hsense out 0 vload 1\n"
    append deck [join [list \
        ".control" \
        "tran 2n [expr {15.0 / $frequency}] 0 5n" \
        "fourier $frequency v(out)"] \n]
    append deck "\nprint [probe]\n.endc\n.end\n"
    set text [ngspice $run thd_$label $deck]
    return [dict merge [harmonics $text] [dict create thd_pct [thd_percent $text] draw [value [values $text] [probe]]]]
}

# the THD that ngspice's fourier command prints, in percent
proc sieve::thd_percent {text} {
    if {![regexp {(?m)^\s*No\. Harmonics:\s*\d+,\s*THD:\s*(\S+)\s*%} $text -> percent]} {
        error "no THD in the fourier output"
    }
    if {![string is double -strict $percent]} {
        error "THD is not a number: $percent"
    }
    return $percent
}

# integrated output noise power of each block of the top, from ngspice's per-device totals;
# a device's parts (1overf, id, thermal and so on) are left out, since its total holds them
proc sieve::noise_shares {values} {
    set shares [dict create]
    set device {(?:\.m\.[\w.]+\.msky130_fd_pr__[np]fet_01v8|_r\.[\w.]+\.r(?:body|head))}
    dict for {name value} $values {
        if {![regexp "^onoise_total${device}\$" $name]} {
            continue
        }
        if {![regexp {^onoise_total(?:\.m|_r)\.xdut\.(?:xcore\.)?(x[a-z_]+)\.} $name -> block]} {
            set block bench
        }
        set power [expr {$value * $value}]
        dict set shares $block [expr {[dict exists $shares $block] ? [dict get $shares $block] + $power : $power}]
    }
    if {![dict size $shares]} {
        error "no per-device noise totals in the output"
    }
    return $shares
}

# source impedance, reference and next stage as the whole-circuit bench has them
proc sieve::surroundings {run} {
    set lines {}
    foreach line [split [top $run] \n] {
        if {[lindex $line 0] in {vss iref riref ciref rirefwire rin cin vload vnext xnext}} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 10} {
        error "the whole-circuit bench's surroundings changed: [llength $lines] of 10 lines found"
    }
    return [join $lines \n]\n
}

# the core alone at one code, with the DAC, bias and readout around it and the digital ports held;
# core and taps name another core subcircuit and its extra ports
proc sieve::core_deck {run code title {core core} {taps ""}} {
    set vdd [dict get $run vdd]
    set deck "$title\n"
    append deck ".include \"[dict get $run header]\"\n.include \"[dict get $run netlist]\"\n"
    append deck [join [schematics $run {core bias dac readout}] \n]\n [surroundings $run]

    # The calibration path is off, so the tone current and the sampled nodes only get a 1 Gohm leak
    # that keeps the operating point defined.
    append deck [join [list \
        "vsupply vdd 0 $vdd" \
        "vcal_en cal_en 0 0" \
        "vsample sample 0 0" \
        "xdac vdd vss iref [bits code 6] vbp dac" \
        "xbias vdd vss vbp vref vbn vcasc itone bias" \
        "xcore vdd vss iin v0 iout icopy vref vbp vbn vcasc cal_en cal_en[expr {$taps eq "" ? "" : " $taps"}] $core" \
        "xreadout vdd vss icopy vr vf sample sample cal_en vbp readout" \
        "ritone itone vdd 1g" \
        "rvr vr vss 1g" \
        "rvf vf vss 1g" \
        "iac 0 iin dc 0 ac 1" \
        {*}[code_sources $vdd $code]] \n]\n
    return $deck
}

# gain peak and -3 dB points of i(vload), as control lines
proc sieve::sweep {{points 2000}} {
    return [list \
        "ac dec $points 100k 4meg" \
        "let gain = db(mag(i(vload)))" \
        "meas ac peak max gain" \
        "let edge = peak - 3.0103" \
        "meas ac low when gain=edge rise=1" \
        "meas ac high when gain=edge fall=last"]
}

# f0, gain and q from the sweep's output
proc sieve::peak {text label} {
    if {![regexp {(?m)^peak\s*=\s*(\S+)\s+at=\s*(\S+)} $text -> peak centre]} {
        error "$label: no gain peak in the sweep"
    }
    if {![string is double -strict $peak] || ![string is double -strict $centre]} {
        error "$label: gain peak is not a number"
    }
    if {$centre < 110e3 || $centre > 3.6e6} {
        error "$label: the gain peak at $centre Hz lies on the edge of the sweep"
    }
    set values [values $text]
    set low [value $values low]
    set high [value $values high]
    if {!($high > $low)} {
        error "$label: -3 dB points out of order ($low, $high)"
    }
    return [dict create f0 $centre gain_db $peak q [expr {$centre / ($high - $low)}]]
}

# small-signal response of the whole circuit at a held code with the digital ports held,
# starting from a state: f0 in kHz, the gain at the peak in dB, q and the mismatch probe's draw
proc sieve::response {run code cal_en state name title} {
    set deck [preamble $run $title]
    append deck [top $run] [held $run $code $cal_en] $state
    append deck "iac 0 iin dc 0 ac 1\n"
    append deck [join {
        ".control"
        "op"
        "ac lin 3000 250k 1.45meg"
        "let gain = db(mag(i(vload)))"
        "meas ac peak max gain"
        "let edge = peak - 3.0103"
        "meas ac low when gain=edge rise=1"
        "meas ac high when gain=edge fall=last"
    } \n]
    append deck "\nprint [probe]\n.endc\n.end\n"
    set text [ngspice $run $name $deck]
    set result [peak $text $name]
    return [dict create f0_khz [expr {[dict get $result f0] / 1e3}] gain_db [dict get $result gain_db] \
        q [dict get $result q] draw [value [values $text] [probe]]]
}

# second and third harmonics of v(out) from ngspice's fourier table, in percent of the
# fundamental and in degrees against n times the fundamental's phase, folded into (-180, 180]
proc sieve::harmonics {text} {
    set start [string first "Fourier analysis for v(out)" $text]
    if {$start < 0} {
        error "no fourier table for v(out)"
    }
    set rows [dict create]
    foreach line [lrange [split [string range $text $start end] \n] 1 end] {
        if {[regexp {^\s*Fourier analysis} $line]} {
            break
        }
        if {[regexp {^\s*([1-9])\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s*$} $line -> harmonic frequency magnitude phase]} {
            if {![string is double -strict $magnitude] || ![string is double -strict $phase]} {
                error "harmonic $harmonic is not a number: $magnitude, $phase"
            }
            dict set rows $harmonic [list $magnitude $phase]
        }
    }
    foreach harmonic {1 2 3} {
        if {![dict exists $rows $harmonic]} {
            error "no harmonic $harmonic in the fourier table"
        }
    }
    lassign [dict get $rows 1] fundamental phase1
    if {!($fundamental > 0)} {
        error "no fundamental in the fourier table"
    }
    set result [dict create]
    foreach harmonic {2 3} {
        lassign [dict get $rows $harmonic] magnitude phase
        set angle [expr {fmod($phase - $harmonic * $phase1, 360.0)}]
        if {$angle > 180.0} {
            set angle [expr {$angle - 360.0}]
        } elseif {$angle <= -180.0} {
            set angle [expr {$angle + 360.0}]
        }
        dict set result hd${harmonic}_pct [expr {100.0 * $magnitude / $fundamental}]
        dict set result hd${harmonic}_deg $angle
    }
    return $result
}

# a phase folded into (-90, 90], for terms that are near 0 or 180 deg by their sign convention
proc sieve::fold {degrees} {
    set angle [expr {fmod($degrees, 180.0)}]
    if {$angle > 90.0} {
        set angle [expr {$angle - 180.0}]
    } elseif {$angle <= -90.0} {
        set angle [expr {$angle + 180.0}]
    }
    return $angle
}

# lag in degrees of a fundamental behind sin(w (t - t0)), from its sine and cosine integrals
proc sieve::lag {sine cosine} {
    if {![string is double -strict $sine] || ![string is double -strict $cosine] || ($sine == 0 && $cosine == 0)} {
        error "no fundamental in the integrals $sine, $cosine"
    }
    return [expr {-atan2($cosine, $sine) * 180.0 / acos(-1)}]
}

# control lines that integrate a vector against sin and cos of the tone over whole periods;
# the integrals come out as label_s, label_c and label_mean
proc sieve::fundamental {vector label from periods {frequency 600e3}} {
    set to [expr {$from + $periods / double($frequency)}]
    return [join [list \
        "let ${label}_sin = ($vector) * sin(2 * pi * $frequency * (time - $from))" \
        "let ${label}_cos = ($vector) * cos(2 * pi * $frequency * (time - $from))" \
        "meas tran ${label}_s integ ${label}_sin from=$from to=$to" \
        "meas tran ${label}_c integ ${label}_cos from=$from to=$to" \
        "meas tran ${label}_mean avg $vector from=$from to=$to"] \n]\n
}

# where a straight line through two points crosses zero
proc sieve::zero_crossing {x0 y0 x1 y1} {
    if {$y1 == $y0} {
        error "no crossing: both points at $y0"
    }
    return [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}]
}
