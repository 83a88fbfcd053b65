#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build rtl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
file mkdir $build
cd $root

set passed 0
set failed 0

proc run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    return [list $status $output]
}

proc tally {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# testbench
lassign [run iverilog -g2012 -o $build/cal_ctrl_tb rtl/cal_ctrl.sv tests/rtl/cal_ctrl_tb.sv] status output
if {$status != 0} {
    puts $output
    tally "testbench build" 0 "iverilog failed"
} else {
    lassign [run vvp -n $build/cal_ctrl_tb] status output
    puts $output
    if {[regexp {(\d+) passed, (\d+) failed} $output -> tb_passed tb_failed]} {
        incr passed $tb_passed
        incr failed $tb_failed
        if {$status != 0 && $tb_failed == 0} {
            tally "testbench" 0 "vvp exited with status $status"
        }
    } else {
        tally "testbench" 0 "no result line"
    }
}

# co-simulation smoke test
lassign [run iverilog -g2012 -o $build/cal_ctrl_cosim rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv] status output
if {$status != 0} {
    puts $output
    tally "co-simulation build" 0 "iverilog failed"
} else {
    # release at 2 us, edge 0 on the third clock after it, done 232 clocks later
    set expected_done [expr {12 * 1e6 / 4.8e6 + 232 * 1e6 / 4.8e6}]
    foreach {level flags expected_code} {low {} 0 high {-D dec_high} 63} {
        set folder [file join $build smoke_$level]
        file delete -force $folder
        file mkdir $folder
        file link -symbolic [file join $folder cal_ctrl_cosim] [file join $build cal_ctrl_cosim]
        cd $folder
        lassign [run ngspice -b {*}$flags [file join $root tests rtl cosim_smoke.sp]] status output
        cd $root
        set fp [open [file join $folder ngspice.log] w]
        puts $fp $output
        close $fp
        if {![regexp {cal_done_rise_us = ([0-9.eE+-]+)} $output -> done_us]
            || ![regexp {final_code = (\d+)} $output -> code]} {
            tally "co-simulation dec $level" 0 "no result, see [file join $folder ngspice.log]"
            continue
        }
        puts "dec $level: cal_done_rise_us = $done_us, final_code = $code"
        tally "co-simulation dec $level code" [expr {$code == $expected_code}] "code $code, expected $expected_code"
        tally "co-simulation dec $level done" [expr {abs($done_us - $expected_done) < 0.02}] \
            "cal_done at $done_us us, expected [format %.3f $expected_done] us"
    }
}

# synthesised netlist and idle power
set idle {}
foreach gate {closed open} {
    lassign [run tclsh [file join $root flow idle_power.tcl] $root $gate] status output
    puts $output
    if {$status != 0 || ![regexp {logic_\w+_ua = ([0-9.eE+-]+)} $output -> current]} {
        tally "idle power, gate $gate" 0 "flow/idle_power.tcl failed"
        continue
    }
    lappend idle $current
}
if {[llength $idle] == 2} {
    lassign $idle closed open
    tally "clock gate saving" [expr {$closed * 10 < $open}] "$closed uA closed against $open uA open"

    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    lassign [run iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $build/cal_ctrl_gl \
        build/power/cal_ctrl.v tests/rtl/cal_ctrl_tb.sv \
        $cells/primitives.v $cells/sky130_fd_sc_hd.v] status output
    if {$status != 0} {
        tally "gate-level build" 0 "iverilog failed"
    } else {
        lassign [run vvp -n $build/cal_ctrl_gl] status output
        if {[regexp {(\d+) passed, (\d+) failed} $output -> gl_passed gl_failed] && $gl_failed == 0} {
            puts "gate level: $gl_passed passed"
            tally "gate level" 1 ""
        } else {
            puts $output
            tally "gate level" 0 "testbench failed on the netlist"
        }
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
