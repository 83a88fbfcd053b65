#!/usr/bin/env tclsh
# usage, from the project root: tclsh benches/blocks/dac_sweep.tcl [corners|mismatch|all]

set mode [expr {$argc > 0 ? [lindex $argv 0] : "all"}]
set deck benches/blocks/dac.sp
set work build/calpath/dac
file mkdir $work

set handle [open $deck]
set template [read $handle]
close $handle

# corner name, models, supply, temperature, iref_scale
set corners {
    {tt   tt 1.8  27  1.0}
    {slow ss 1.62 -10 0.878}
    {fast ff 1.98 70  1.173}
}

# the conditions that signoff would supply, in place of the deck's own model line
proc make_deck {template models supply celsius scale seed} {
    set header [list ".include build/models/$models.spice" ".temp $celsius" \
        ".param vdd=$supply" ".param iref_scale=$scale"]
    if {$seed ne ""} {
        lappend header ".option seed=$seed"
    }
    regsub -line {^\.include build/models/tt\.spice$} $template [join $header \n] text
    return $text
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
    foreach corner $corners {
        lassign $corner name models supply celsius scale
        set worst_dnl 0
        set worst_inl 0
        set failures 0
        for {set seed 1} {$seed <= 20} {incr seed} {
            set path $work/dac_${name}_mm$seed.sp
            set handle [open $path w]
            puts $handle [make_deck $template ${models}_mm $supply $celsius $scale $seed]
            close $handle
            set result [run_deck $path]
            foreach figure {dnl_max inl_max monotonic base_ratio step_ratio} {
                if {![dict exists $result $figure]} {
                    error "$name seed $seed printed no $figure"
                }
            }
            set dnl [dict get $result dnl_max]
            set inl [dict get $result inl_max]
            puts [format "%s seed %2d  dnl_max = %.3f  inl_max = %.3f  monotonic = %s  base_ratio = %s  step_ratio = %s" \
                $name $seed $dnl $inl [dict get $result monotonic] [dict get $result base_ratio] [dict get $result step_ratio]]
            if {$dnl > $worst_dnl} { set worst_dnl $dnl }
            if {$inl > $worst_inl} { set worst_inl $inl }
            if {![dict get $result monotonic]} { incr failures }
        }
        puts "${name}_mismatch_dnl_max = $worst_dnl"
        puts "${name}_mismatch_inl_max = $worst_inl"
        puts "${name}_mismatch_nonmonotonic = $failures"
    }
}
