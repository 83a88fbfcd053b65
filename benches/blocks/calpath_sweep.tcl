#!/usr/bin/env tclsh
# Runs the tone, readout and latch block benches over the corners, the readout
# swing extremes and the latch mismatch seeds. Run from the project root:
#   tclsh benches/blocks/calpath_sweep.tcl ?tone? ?readout? ?latch? ?mismatch?

set work build/calpath
file mkdir $work

set corners {
    tt   {model tt vdd 1.8  temp 27}
    slow {model ss vdd 1.62 temp -10}
    fast {model ff vdd 1.98 temp 70}
}

# deck variants

proc variant {bench name settings} {
    global work
    set channel [open benches/blocks/$bench.sp r]
    set text [read $channel]
    close $channel
    dict for {key value} $settings {
        switch -- $key {
            model {regsub {build/models/tt\.spice} $text "build/models/$value.spice" text}
            vdd {
                regsub -line {^\.param vsupply=.*$} $text ".param vsupply=$value" text
                regsub -line {^let vsupply = .*$} $text "let vsupply = $value" text
            }
            temp {regsub -line {^\.temp .*$} $text ".temp $value" text}
            iref {regsub -line {^\.param iref=.*$} $text ".param iref=$value" text}
            io {
                regsub -line {^\.param io=.*$} $text ".param io=$value" text
                regsub -line {^let io = .*$} $text "let io = $value" text
            }
            seed {regsub -line {^\.temp (.*)$} $text ".temp \\1\n.option seed=$value" text}
            mismatch_only {regsub -line {^set mismatch_only = .*$} $text "set mismatch_only = $value" text}
        }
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
        if {[regexp {^(tone|readout|latch): } $line]} {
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

if {"tone" in $wanted} {
    dict for {corner settings} $corners {
        set current [dict get {tt 0.95u slow 0.78u fast 1.15u} $corner]
        submit "tone $corner" [variant tone $corner [dict merge $settings [list iref $current]]]
    }
}

if {"readout" in $wanted} {
    submit "readout tt" [variant readout tt [dict get $corners tt]]
    # the models file keeps the resistor typical, so the current carries the resistor corner
    submit "readout swing, slow, I_o 0.78 uA, resistor -15 %" \
        [variant readout swing [dict merge [dict get $corners slow] {io 0.663u}]]
    submit "readout headroom, tt 70 C 1.62 V, I_o 1.15 uA, resistor +15 %" \
        [variant readout headroom {vdd 1.62 temp 70 io 1.3225u}]
}

if {"latch" in $wanted} {
    dict for {corner settings} $corners {
        submit "latch $corner" [variant latch $corner $settings]
    }
}

if {"mismatch" in $wanted} {
    for {set seed 1} {$seed <= 20} {incr seed} {
        submit [format "mismatch %02d" $seed] \
            [variant latch seed$seed [list model tt_mm seed $seed mismatch_only 1]]
    }
}

launch
if {$running > 0} {vwait done}

# report

set offsets {}
foreach tag [lsort [dict keys $results]] {
    if {[string match "mismatch *" $tag]} {
        foreach line [dict get $results $tag] {
            if {[regexp {offset_mv = (\S+)} $line -> value]} {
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
