#!/usr/bin/env tclsh
# usage, from the project root: tclsh benches/blocks/calpath_sweep.tcl ?tone? ?readout? ?latch? ?mismatch?
# The models here keep the passives typical. The passive corners and the crossings run through
# benches/crossings/crossings.toml.

set work build/calpath/sweep
file mkdir $work

set corners {
    tt   {model tt vdd 1.8  temp 27  iref_scale 1.0   io_cal 0.955e-6}
    slow {model ss vdd 1.62 temp -10 iref_scale 0.878 io_cal 0.951e-6}
    fast {model ff vdd 1.98 temp 70  iref_scale 1.173 io_cal 0.946e-6}
}

# deck variants, with the conditions that signoff would supply

proc variant {bench name settings {seed ""}} {
    global work
    set channel [open benches/blocks/$bench.sp r]
    set text [read $channel]
    close $channel
    set header [list ".include build/models/[dict get $settings model].spice" \
        ".temp [dict get $settings temp]" \
        ".param vdd=[dict get $settings vdd]" \
        ".param iref_scale=[dict get $settings iref_scale]" \
        ".param io_cal=[dict get $settings io_cal]"]
    if {$seed ne ""} {
        lappend header ".option seed=$seed"
    }
    regsub -line {^\.include build/models/tt\.spice$} $text [join $header \n] text
    if {$seed ne ""} {
        regsub -line {^set mismatch_only = .*$} $text "set mismatch_only = 1" text
    }
    set path $work/$bench.$name.sp
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# job queue, two ngspice runs at a time

set queue {}
set running 0
set results [dict create]

proc submit {tag deck} {
    global queue
    lappend queue [list $tag $deck]
}

proc launch {} {
    global queue running
    while {$running < 2 && [llength $queue] > 0} {
        lassign [lindex $queue 0] tag deck
        set queue [lrange $queue 1 end]
        set channel [open "|ngspice -b $deck 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $tag]
        incr running
    }
}

proc collect {channel tag} {
    global running results done
    while {[gets $channel line] >= 0} {
        if {[regexp {^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$} $line]} {
            dict lappend results $tag $line
        }
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        incr running -1
        launch
        if {$running == 0} {set done 1}
    }
}

# selection

set wanted $argv
if {[llength $wanted] == 0} {set wanted {tone readout latch mismatch}}

foreach bench {tone readout latch} {
    if {$bench in $wanted} {
        dict for {corner settings} $corners {
            submit "$bench $corner" [variant $bench $corner $settings]
        }
    }
}

if {"mismatch" in $wanted} {
    set settings [dict merge [dict get $corners tt] {model tt_mm}]
    for {set seed 1} {$seed <= 20} {incr seed} {
        submit [format "mismatch %02d" $seed] [variant latch seed$seed $settings $seed]
    }
}

launch
if {$running > 0} {vwait done}

# report

set offsets {}
foreach tag [lsort [dict keys $results]] {
    if {[string match "mismatch *" $tag]} {
        foreach line [dict get $results $tag] {
            if {[regexp {^offset_mv = (\S+)} $line -> value]} {
                lappend offsets $value
                puts "$tag: offset_mv = $value"
            }
        }
        continue
    }
    puts "== $tag"
    foreach line [dict get $results $tag] {puts "  $line"}
}

if {[llength $offsets] > 1} {
    set count [llength $offsets]
    set mean [expr {[tcl::mathop::+ {*}$offsets] / double($count)}]
    set squares 0.0
    foreach value $offsets {set squares [expr {$squares + ($value - $mean)**2}]}
    set sigma [expr {sqrt($squares / ($count - 1))}]
    puts [format "latch offset over %d seeds: mean %.2f mV, sigma %.2f mV, 3 sigma %.2f mV" \
        $count $mean $sigma [expr {3 * $sigma}]]
}
