#!/usr/bin/env tclsh
# usage, from the project root: tclsh benches/blocks/dac_sweep.tcl [corners|mismatch|all]

set mode [expr {$argc > 0 ? [lindex $argv 0] : "all"}]
set deck benches/blocks/dac.sp
set work build/dac
file mkdir $work

set handle [open $deck]
set template [read $handle]
close $handle

# corner name, models, supply, temperature, iref_scale
set corners {
    {tt   tt    1.8  27  1.0}
    {slow ss    1.62 -10 0.878}
    {fast ff    1.98 70  1.173}
}

proc make_deck {template models supply celsius scale seed} {
    set lines {}
    foreach line [split $template \n] {
        switch -glob -- $line {
            ".include build/models/*" {
                lappend lines ".include build/models/$models.spice"
                if {$seed ne ""} {
                    lappend lines ".option seed=$seed"
                }
            }
            ".param supply =*"     { lappend lines ".param supply = $supply" }
            ".param celsius =*"    { lappend lines ".param celsius = $celsius" }
            ".param iref_scale =*" { lappend lines ".param iref_scale = $scale" }
            ".temp *"              { lappend lines ".temp $celsius" }
            default                { lappend lines $line }
        }
    }
    return [join $lines \n]
}

proc run_deck {path} {
    set result [dict create]
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        # ngspice can exit non-zero on warnings, so only the printed figures are judged
    }
    foreach line [split $output \n] {
        if {[regexp {^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

if {$mode in {corners all}} {
    foreach corner $corners {
        lassign $corner name models supply celsius scale
        set path $work/dac_$name.sp
        set handle [open $path w]
        puts $handle [make_deck $template $models $supply $celsius $scale ""]
        close $handle
        puts "corner $name"
        dict for {figure value} [run_deck $path] {
            puts "  $figure = $value"
        }
    }
}

if {$mode in {mismatch all}} {
    set worst_dnl 0
    set worst_inl 0
    set failures 0
    for {set seed 1} {$seed <= 20} {incr seed} {
        set path $work/dac_mm$seed.sp
        set handle [open $path w]
        puts $handle [make_deck $template tt_mm 1.8 27 1.0 $seed]
        close $handle
        set result [run_deck $path]
        set dnl [dict get $result dnl_max]
        set inl [dict get $result inl_max]
        set monotonic [dict get $result monotonic]
        puts [format "seed %2d  dnl_max = %.3f  inl_max = %.3f  monotonic = %s  io_code63_ua = %s" \
            $seed $dnl $inl $monotonic [dict get $result io_code63_ua]]
        if {$dnl > $worst_dnl} { set worst_dnl $dnl }
        if {$inl > $worst_inl} { set worst_inl $inl }
        if {!$monotonic} { incr failures }
    }
    puts "mismatch_dnl_max = $worst_dnl"
    puts "mismatch_inl_max = $worst_inl"
    puts "mismatch_nonmonotonic = $failures"
}
