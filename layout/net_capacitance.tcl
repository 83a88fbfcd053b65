# wiring capacitance of chosen nets in the merged extraction, each coupling counted once per net
# usage: tclsh layout/net_capacitance.tcl build/layout/core_merged.spice net ...
lassign $argv path
set nets [lrange $argv 1 end]
if {$path eq "" || ![llength $nets]} {
    error "usage: net_capacitance.tcl NETLIST NET ..."
}
set channel [open $path r]
set text [read $channel]
close $channel

set totals [dict create]
set largest [dict create]
foreach net $nets {
    dict set totals $net 0.0
    dict set largest $net {0.0 -}
}
set parsed 0
foreach line [split $text \n] {
    if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
        continue
    }
    if {![string is double -strict $value]} {
        error "unreadable capacitor: $line"
    }
    incr parsed
    foreach {net other} [list $first $second $second $first] {
        if {[dict exists $totals $net]} {
            dict set totals $net [expr {[dict get $totals $net] + $value}]
            if {$value > [lindex [dict get $largest $net] 0]} {
                dict set largest $net [list $value $other]
            }
        }
    }
}
if {!$parsed} {
    error "no parasitic capacitors in $path"
}

puts [format "%-22s %10s  %s" net total_ff "largest coupling (fF, to)"]
foreach net $nets {
    lassign [dict get $largest $net] value other
    puts [format "%-22s %10.1f  %.1f %s" $net [expr {[dict get $totals $net] * 1e15}] [expr {$value * 1e15}] $other]
}
