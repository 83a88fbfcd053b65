source [file join [file dirname [info script]] lib sieve.tcl]

namespace eval logic {
    variable minutes 4
}

proc logic::build {dir name sources} {
    set binary [file join $dir $name]
    file delete -force $binary
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        error "iverilog $name failed: $message"
    }
    return $binary
}

# the wall-clock limit only backs up each bench's own limit on simulated time
proc logic::simulate {dir binary} {
    variable minutes
    set name [file tail $binary]
    set log [file join $dir $name.log]
    set status [catch {exec timeout [expr {$minutes * 60}] vvp -n $binary > $log 2>@1} message]
    set text [expr {[file exists $log] ? [sieve::read_file $log] : ""}]
    if {$status} {
        error "vvp $name failed: $message (see $log)"
    }
    return $text
}

# the count a bench prints once at its end, which must equal its lines that start with marker
proc logic::count {text name marker} {
    set found [regexp -all -line -inline "^$name = (.*)\$" $text]
    if {[llength $found] == 0} {
        error "no $name line"
    }
    if {[llength $found] > 2} {
        error "more than one $name line"
    }
    set value [lindex $found 1]
    if {![regexp {^[0-9]+$} $value]} {
        error "$name is not a count: $value"
    }
    set listed [regexp -all -line "^$marker " $text]
    if {$listed != $value} {
        error "$name is $value, but $listed lines start with $marker"
    }
    return [scan $value %d]
}

proc logic::main {} {
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $sieve::root build logic]}]
    file mkdir $dir
    set rtl [file join $sieve::root rtl cal_ctrl.sv]
    set benches [file join $sieve::root benches logic]

    set binary [build $dir logic_bench [list $rtl {*}[lmap file {filter_law filter_model logic_bench} {file join $benches $file.sv}]]]
    set text [simulate $dir $binary]
    set failures [count $text failures FAIL]
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line] || [string match "note: *" $line]} {
            puts $line
        }
    }

    set binary [build $dir reset_bench [list $rtl [file join $benches reset_bench.sv]]]
    set text [simulate $dir $binary]
    set unknowns [count $text unknowns UNKNOWN]
    foreach line [split $text \n] {
        if {[string match "UNKNOWN *" $line]} {
            puts $line
        }
    }

    sieve::emit failures $failures
    sieve::emit unknowns $unknowns
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic::main
}
