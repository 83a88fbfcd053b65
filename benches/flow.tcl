namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {
        slow {lib sky130_fd_sc_hd__ss_100C_1v60.lib rc max}
        fast {lib sky130_fd_sc_hd__ff_n40C_1v95.lib rc min}
    }
}

proc flow::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# final count of detailed routing, which must have completed after it
proc flow::route_violations {log} {
    set found [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)$} $log]
    if {![llength $found]} {
        error "no violation count in the detailed routing log"
    }
    set raw [lindex $found end]
    if {![regexp {^(\d+)\.$} $raw -> digits]} {
        error "violation count is not a count: $raw"
    }
    scan $digits %d count
    set last [lindex [regexp -all -indices -inline -line {^\[INFO DRT-0199\]} $log] end 0]
    if {![regexp -start $last -line {^\[INFO DRT-0198\] Complete detail routing\.} $log]} {
        error "detailed routing did not complete after its last count"
    }
    return $count
}

proc flow::report_violations {report} {
    set count 0
    foreach line [split $report \n] {
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s+(srcs:|bbox = |congestion|comment:)} $line]} {
            error "unreadable line in the routing report: $line"
        }
    }
    return $count
}

# the log's count, held against the entries of detailed routing's report
proc flow::violations {log report} {
    set count [route_violations $log]
    set listed [report_violations $report]
    if {$count != $listed} {
        error "the routing log counts $count violations and its report lists $listed"
    }
    return $count
}

# setup and hold slack of one corner from the timing session's output
proc flow::corner_slacks {text} {
    if {![regexp {check_setup begin\n(.*?)check_setup end\n} $text -> setup]} {
        error "no check_setup section in the timing output"
    }
    if {[string trim $setup] ne ""} {
        error "check_setup is not clean: [string trim $setup]"
    }
    set slacks [dict create]
    foreach name {setup hold} {
        set found [regexp -all -inline -line "^${name}_slack_ns = (\\S+)$" $text]
        if {[llength $found] != 2} {
            error "no single ${name}_slack_ns line in the timing output"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "${name}_slack_ns is not a number: $value"
        }
        if {abs($value) > 1e6} {
            error "${name}_slack_ns = $value: no constrained path"
        }
        dict set slacks $name $value
    }
    return $slacks
}

proc flow::worst {values} {
    if {![llength $values]} {
        error "no value to take the worst of"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc flow::pdk_root {} {
    return [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
}

proc flow::timing_script {odb corner spef} {
    variable root
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner"
    }
    set lib [file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd lib [dict get $corners $corner lib]]
    set rules [file join [pdk_root] sky130A libs.tech openlane rules.openrcx.sky130A.[dict get $corners $corner rc].calibre]
    foreach file [list $lib $rules $odb] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    return [join [list \
        [list read_liberty $lib] \
        [list read_db $odb] \
        [list read_sdc [file join $root flow constraint.sdc]] \
        {set_propagated_clock [all_clocks]} \
        "" \
        "# parasitics from the routing" \
        {define_process_corner -ext_model_index 0 rcx} \
        [list extract_parasitics -ext_model_file $rules] \
        [list write_spef $spef] \
        [list read_spef $spef] \
        "" \
        {puts "check_setup begin"} \
        {check_setup -verbose} \
        {puts "check_setup end"} \
        {report_checks -path_delay max -group_path_count 5 -format end} \
        {report_checks -path_delay min -group_path_count 5 -format end} \
        {report_checks -path_delay min_max -fields {slew cap}} \
        {puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"} \
        {puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"}] \n]\n
}

proc flow::time_corner {dir odb corner} {
    set script [file join $dir timing_$corner.tcl]
    set log [file join $dir timing_$corner.log]
    set channel [open $script w]
    puts -nonewline $channel [timing_script $odb $corner [file join $dir $corner.spef]]
    close $channel
    if {[catch {exec timeout 600 openroad -no_init -no_splash -threads 2 -exit $script >& $log} message]} {
        error "openroad failed at $corner: $message (see $log)"
    }
    set text [read_file $log]
    if {[regexp -line {^(\[ERROR .*|Error: .*)$} $text line]} {
        error "openroad at $corner: $line (see $log)"
    }
    return [corner_slacks $text]
}

proc flow::main {argv} {
    variable root
    variable corners
    if {[llength $argv] == 1} {
        set dir [file normalize [lindex $argv 0]]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        error "usage: flow.tcl output_folder, or run under signoff"
    }
    set ::env(PDK_ROOT) [pdk_root]
    if {[auto_execok openroad] eq ""} {
        error "openroad not found"
    }

    # flow
    if {[catch {exec tclsh [file join $root flow flow.tcl] $dir >@ stdout 2>@ stderr}]} {
        error "the flow failed"
    }
    set base [file join $dir results sky130hd cal_ctrl base]
    set odb [file join $base 5_route.odb]

    # routing
    set log [read_file [file join $dir logs sky130hd cal_ctrl base 5_2_route.log]]
    set report [read_file [file join $dir reports sky130hd cal_ctrl base 5_route_drc.rpt]]
    set violations [violations $log $report]

    # timing, one corner at a time
    set setup {}
    set hold {}
    foreach corner [dict keys $corners] {
        set slacks [time_corner $dir $odb $corner]
        puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $slacks setup]]
        puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $slacks hold]]
        lappend setup [dict get $slacks setup]
        lappend hold [dict get $slacks hold]
    }
    puts [format "setup_slack_ns = %.4f" [worst $setup]]
    puts [format "hold_slack_ns = %.4f" [worst $hold]]
    puts "violations = $violations"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
