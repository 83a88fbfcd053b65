# Parallel fingers of one device, as Magic extracts them, become one instance with their
# total width and finger count. The kit's mismatch scales with the total w l, so a merged
# device draws the same sigma as its fingers together, and the simulation runs several
# times faster. Capacitors and parasitics pass through unchanged.

proc merge_fingers {text} {
    set lines {}
    set groups [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $fields 0]] || ![regexp -nocase {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]} {
            if {[regexp -nocase {^\.ends} $line]} {
                dict for {key device} $groups {
                    lappend lines [merged_line $device]
                }
                set groups [dict create]
            }
            lappend lines $line
            continue
        }
        lassign $fields name drain gate source bulk model
        set parameters [dict create nf 1]
        foreach pair [lrange $fields 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key value] || ![string is double -strict $value]} {
                error "unreadable parameter '$pair' in: $line"
            }
            dict set parameters [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "no $key in: $line"
            }
        }
        set ends [lsort [list $drain $source]]
        set key [list $model [dict get $parameters l] $gate $bulk $ends]
        if {![dict exists $groups $key]} {
            dict set groups $key [list $name $drain $gate $source $bulk $model $parameters]
            continue
        }
        set first [dict get $groups $key]
        set total [lindex $first 6]
        if {$drain ne [lindex $first 1]} {
            # a finger drawn the other way round: its drain is the first finger's source
            foreach {one other} {ad as pd ps} {
                set swapped [dict create]
                foreach side [list $one $other] opposite [list $other $one] {
                    if {[dict exists $parameters $side]} {
                        dict set swapped $opposite [dict get $parameters $side]
                    }
                }
                dict unset parameters $one
                dict unset parameters $other
                set parameters [dict merge $parameters $swapped]
            }
        }
        foreach sum {w nf ad as pd ps} {
            if {[dict exists $parameters $sum]} {
                dict set total $sum [expr {([dict exists $total $sum] ? [dict get $total $sum] : 0) + [dict get $parameters $sum]}]
            }
        }
        dict set groups $key [lreplace $first 6 6 $total]
    }
    if {[dict size $groups]} {
        error "devices after the last .ends"
    }
    return [join $lines \n]
}

proc merged_line {device} {
    lassign $device name drain gate source bulk model parameters
    set line "$name $drain $gate $source $bulk $model"
    foreach key {w l nf ad as pd ps} {
        if {[dict exists $parameters $key]} {
            set value [dict get $parameters $key]
            if {$key eq "nf"} {
                set value [expr {int(round($value))}]
            }
            append line " $key=[format %.6g $value]"
        }
    }
    return $line
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $argv input output
    set channel [open $input r]
    set text [read $channel]
    close $channel
    set merged [merge_fingers $text]
    set channel [open $output w]
    puts -nonewline $channel "* [file tail $input] with parallel fingers merged by layout/merge_fingers.tcl\n$merged"
    close $channel
}
