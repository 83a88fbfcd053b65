#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: flow.tcl output_folder"
}
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [lindex $argv 0]]
if {![info exists env(FLOW_HOME)] || ![file readable [file join $env(FLOW_HOME) Makefile]]} {
    fail "no ORFS Makefile under FLOW_HOME"
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {[string match [file normalize $env(FLOW_HOME)]* $work]} {
    fail "the output folder must lie outside FLOW_HOME"
}
if {[auto_execok make] eq ""} {
    fail "make not found"
}

# fresh run folder
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

# A calling make's flags and command-line variables would reach the flow's own make, so they are cleared.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# Yosys's abc can hang on a long TMPDIR where TERM is unset or dumb, so TMPDIR is kept short.
set env(TMPDIR) /tmp
set env(WORK_HOME) $work
set env(NUM_CORES) 2
set log [file join $work flow.log]
set status [catch {
    exec sh -c {cd "$1" && exec timeout 1500 make -f "$2/Makefile" DESIGN_CONFIG="$3" route} \
        flow $work $env(FLOW_HOME) [file join $root flow config.mk] >& $log
} message]
if {$status} {
    if {![catch {exec tail -n 30 $log} tail]} {
        puts stderr $tail
    }
    fail "ORFS failed, see $log"
}

set odb [file join $work results sky130hd cal_ctrl base 5_route.odb]
if {![file exists $odb]} {
    fail "ORFS left no $odb"
}
puts "routed: $odb"
