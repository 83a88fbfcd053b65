#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "idle_power: $message"
    exit 1
}

proc run {log args} {
    set status [catch {exec {*}$args >& $log} message]
    if {$status != 0} {
        fail "[lindex $args 0] failed, see $log"
    }
}

if {[llength $argv] > 2} {
    fail "usage: idle_power.tcl ?project_root? ?closed|open?"
}
set root [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [pwd]}]]
set gate [expr {[llength $argv] > 1 ? [lindex $argv 1] : "closed"}]
if {$gate ni {closed open}} {
    fail "gate state must be closed or open, not $gate"
}

set source [file join $root rtl cal_ctrl.sv]
set sta_script [file join $root flow idle_power_sta.tcl]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set liberty [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set build [file join $root build power]
set netlist [file join $build cal_ctrl.v]

foreach tool {yosys sta} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
foreach file [list $source $sta_script $liberty] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}
file mkdir $build

# synthesis
# lpflow cells are kept out because they are isolation and retention
# cells, not general logic.
set script [join [list \
    "read_slang $source" \
    "synth -top cal_ctrl -flatten" \
    "dfflibmap -liberty $liberty -dont_use *lpflow*" \
    "abc -liberty $liberty -dont_use *lpflow*" \
    "opt_clean" \
    "stat -liberty $liberty" \
    "write_verilog -noattr $netlist"] "; "]
run [file join $build yosys.log] yosys -p $script

# power
set env(CAL_LIBERTY) $liberty
set env(CAL_NETLIST) $netlist
set env(CAL_GATE) $gate
set sta_log [file join $build sta_$gate.log]
run $sta_log sta -no_init -no_splash -exit $sta_script

set fp [open $sta_log]
set report [read $fp]
close $fp

foreach name {total leakage clock_input} {
    if {![regexp -line "^${name}_w = (\\S+)$" $report -> value]} {
        fail "no ${name}_w line in $sta_log"
    }
    if {![string is double -strict $value]} {
        fail "${name}_w is not a number in $sta_log"
    }
    set power($name) $value
}

set supply 1.8
set name [expr {$gate eq "closed" ? "logic_idle_ua" : "logic_gate_open_ua"}]
puts [format "%s = %.4f" $name [expr {$power(total) / $supply * 1e6}]]
puts [format "leakage_ua = %.6f" [expr {$power(leakage) / $supply * 1e6}]]
puts [format "clock_input_ua = %.4f" [expr {$power(clock_input) / $supply * 1e6}]]
