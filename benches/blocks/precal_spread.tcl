source [file join [file dirname [info script]] .. lib sieve.tcl]

# arguments: [samples] [code] [sets]; a set is a block (dac, bias, core, tone, readout, latch),
# a block/pattern pair for the block's instances that match the pattern, or all
set run [sieve::setup blocks/precal_spread]
set samples [expr {[llength $argv] > 0 ? [lindex $argv 0] : 20}]
set code [expr {[llength $argv] > 1 ? [lindex $argv 1] : 32}]
set sets [expr {[llength $argv] > 2 ? [lrange $argv 2 end] : {dac bias core all}}]
set dir [dict get $run dir]
set header [sieve::read_file [dict get $run header]]
set netlist [sieve::read_file [dict get $run netlist]]
set blocks {dac bias core tone readout latch}
set devices {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt cap_mim_m3_1 res_high_po}

# the kit's device subcircuits, as the header includes them
proc kit_models {header} {
    if {[regexp -line {^\.include\s+"?(\S+?)/models_fet\.spice"?\s*$} $header -> folder]} {
        return $folder
    }
    if {[regexp -line {^\.lib\s+"?(\S+?)/sky130\.lib\.spice"?\s} $header -> folder]} {
        return [file join $folder continuous]
    }
    foreach {line path} [regexp -all -inline -line {^\.include\s+"?([^"\s]+)"?\s*$} $header] {
        if {[file exists $path] && ![catch {kit_models [sieve::read_file $path]} folder]} {
            return $folder
        }
    }
    error "the header includes no kit models"
}

# The header keeps the mismatch switch off. Each device of a block under test is instead given a
# copy of its kit subcircuit with the switch on, so that every other device stays nominal.
set folder [kit_models $header]
set copies ""
foreach {file} {models_fet models_capacitors models_resistors} {
    set text [sieve::read_file [file join $folder $file.spice]]
    foreach device $devices {
        if {[catch {sieve::subcircuit $text sky130_fd_pr__$device} block]} {
            continue
        }
        regsub -nocase {^\.subckt\s+sky130_fd_pr__(\S+)} $block ".subckt sky130_fd_pr__\\1_spread" block
        regsub -nocase {\.ends\s+sky130_fd_pr__(\S+)} $block ".ends sky130_fd_pr__\\1_spread" block
        set count [regsub -all {MC_MM_SWITCH} $block 1 block]
        if {!$count} {
            error "sky130_fd_pr__$device has no mismatch term"
        }
        append copies $block \n
        set found($device) 1
    }
}
foreach device $devices {
    if {![info exists found($device)]} {
        error "no subcircuit sky130_fd_pr__$device under $folder"
    }
}
sieve::write_file [file join $dir spread_devices.spice] $copies

# a netlist with the devices of one set on their mismatch copies
proc spread_netlist {netlist set blocks} {
    if {$set eq "none"} {
        return $netlist
    }
    set chosen [expr {$set eq "all" ? $blocks : [list [lindex [split $set /] 0]]}]
    set instance [lindex [split $set /] 1]
    foreach block $chosen {
        if {$block ni $blocks} {
            error "unknown block $block"
        }
        set old [sieve::subcircuit $netlist $block]
        set new {}
        set changed 0
        foreach line [split $old \n] {
            if {[regexp -nocase {^x(\S+)\s} $line -> name]
                && ($instance eq "" || [string match -nocase $instance x$name])
                && [regsub -nocase {\s(sky130_fd_pr__[a-z0-9_]+)(\s|$)} $line { \1_spread\2} line]} {
                incr changed
            }
            lappend new $line
        }
        if {!$changed} {
            error "set $set changes no device of $block"
        }
        set start [string first $old $netlist]
        set netlist [string replace $netlist $start [expr {$start + [string length $old] - 1}] [join $new \n]]
    }
    return $netlist
}

# the run with a header of its own seed and the set's netlist
proc sample_run {run header set seed netlist} {
    set dir [dict get $run dir]
    set name [string map {/ _} $set]
    regsub -all -line {^\.option seed=\S+} $header ".option" header
    append header ".include \"[file join $dir spread_devices.spice]\"\n.option seed=$seed\n"
    sieve::write_file [file join $dir header_${name}_$seed.spice] $header
    sieve::write_file [file join $dir cells_$name.spice] $netlist
    dict set run header [file join $dir header_${name}_$seed.spice]
    dict set run netlist [file join $dir cells_$name.spice]
    return $run
}

# small-signal response at the code with the digital ports held, as the tune bench has it
proc response {run code state name} {
    sieve::response $run $code 0 $state $name "sieve-lock response before calibration, $name"
}

# nominal operating point, the first guess of every sample
set nominal [sample_run $run $header none 1 $netlist]
set deck [sieve::preamble $nominal "sieve-lock operating point, code $code"]
append deck [sieve::top $nominal] [sieve::held $nominal $code 0]
append deck ".control\nop\nwrnodev nominal_state.txt\n.endc\n.end\n"
sieve::ngspice $nominal nominal_op $deck
set state [sieve::nodeset [sieve::read_file [file join $dir nominal_state.txt]]]
set reference [response $nominal $code $state nominal]
set f0 [dict get $reference f0_khz]
sieve::emit code $code
sieve::emit f0_khz [dict get $reference f0_khz]
sieve::emit q [dict get $reference q]
sieve::emit gain_db [dict get $reference gain_db]

# seeds 1 to samples for each set
foreach set $sets {
    set label [string map {/ _} $set]
    set changed [spread_netlist $netlist $set $blocks]
    set values {}
    set qs {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set result [response [sample_run $run $header $set $seed $changed] $code $state ${label}_$seed]
        lappend values [dict get $result f0_khz]
        lappend qs [dict get $result q]
        puts [format "%s seed %2d  f0 = %.2f kHz  q = %.3f  gain = %+.2f dB" $set $seed \
            [dict get $result f0_khz] [dict get $result q] [dict get $result gain_db]]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($samples)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / $samples)}]
    sieve::emit ${label}_mean_f0_khz $mean
    sieve::emit ${label}_sigma_f0_pct [expr {100 * $sigma / $mean}]
    sieve::emit ${label}_sigma_precal_pct [expr {100 * $sigma / 600.0}]
    sieve::emit ${label}_q_low [tcl::mathfunc::min {*}$qs]
    sieve::emit ${label}_q_high [tcl::mathfunc::max {*}$qs]
}
