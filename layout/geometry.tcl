namespace eval core {
    # internal units of 5 nm
    variable scale 200

    # metal1 stubs and via1
    variable stub 23
    variable via1 26
    variable pad 38

    # metal2 tracks, metal3 spines, metal4 capacitor tracks
    variable track 40
    variable track_pitch 140
    variable spine 40
    variable spine_pitch 160
    variable via2 28
    variable via3 32
    variable wide 60
    variable wide_pitch 320
    variable clearance 200

    variable states {}
    variable shapes [dict create]
    variable taps {}
    variable channels [dict create]
    variable extent {0 0 0 0}
}

proc core::um {value} {
    variable scale
    return [expr {round($value * $scale)}]
}

proc core::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc core::grow {x1 y1 x2 y2} {
    variable extent
    lassign $extent ex1 ey1 ex2 ey2
    set extent [list [expr {min($ex1, $x1)}] [expr {min($ey1, $y1)}] [expr {max($ex2, $x2)}] [expr {max($ey2, $y2)}]]
}

proc core::size {} {
    variable extent
    variable scale
    lassign $extent x1 y1 x2 y2
    return [format "%.2f um x %.2f um" [expr {($x2 - $x1) / double($scale)}] [expr {($y2 - $y1) / double($scale)}]]
}

# generator call for one table entry
proc core::generator {kind w l {nf 1}} {
    switch $kind {
        nfet { return [list sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100 viagr 100] }
        pfet { return [list sky130::sky130_fd_pr__pfet_01v8 w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100 viagr 100] }
        cap  { return [list sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l] }
    }
    error "no generator for $kind"
}

# rectangles of a generated cell, read back from its saved view
proc core::shape {call} {
    variable shapes
    if {[dict exists $shapes $call]} {
        return [dict get $shapes $call]
    }
    load scratch
    box values 0 0 0 0
    magic::gencell [lindex $call 0] probe {*}[lrange $call 1 end]
    select cell probe
    set def [instance list celldef]
    load $def
    save $def
    load scratch
    select cell probe
    delete

    set channel [open $def.mag r]
    set text [read $channel]
    close $channel
    set layers [dict create]
    set layer ""
    set bounds {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
            if {$bounds eq ""} {
                set bounds [list $x1 $y1 $x2 $y2]
            }
            lassign $bounds bx1 by1 bx2 by2
            set bounds [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
        regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> fx1 fy1 fx2 fy2
    }
    set result [dict create bounds $bounds fixed [list $fx1 $fy1 $fx2 $fy2]]
    foreach {name keys} {strips {ndiffc pdiffc} gates {polycont} rings {psubdiffcont nsubdiffcont} plate {mimcapcontact}} {
        set found {}
        foreach key $keys {
            if {[dict exists $layers $key]} {
                lappend found {*}[dict get $layers $key]
            }
        }
        dict set result $name [lsort -integer -index 0 $found]
    }
    set sides {}
    foreach ring [dict get $result rings] {
        lassign $ring x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1} {
            lappend sides $ring
        }
    }
    dict set result sides $sides
    dict set shapes $call $result
    load core
    return $result
}

# one generated device with its lower left bound at x y, giving back where its origin landed
proc core::place {name call x y} {
    set shape [shape $call]
    lassign [dict get $shape bounds] bx1 by1 bx2 by2
    lassign [dict get $shape fixed] fx1 fy1
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    box values [expr {$ox + $fx1}] [expr {$oy + $fy1}] [expr {$ox + $fx1}] [expr {$oy + $fy1}]
    magic::gencell [lindex $call 0] $name {*}[lrange $call 1 end]
    grow $x $y [expr {$ox + $bx2}] [expr {$oy + $by2}]
    return [list $ox $oy]
}

proc core::tap {channel net x y} {
    variable taps
    lappend taps [list $channel $net $x $y]
}

# contacts of a placed transistor: strips down to the lower channel, the gate up to the upper one
proc core::connect {shape ox oy row gate drain source body} {
    set strips [dict get $shape strips]
    set index 0
    foreach strip $strips {
        lassign $strip x1 y1 x2 y2
        set net [expr {$index % 2 ? $drain : $source}]
        tap $row.below $net [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y1 + 10}]
        incr index
    }
    set gates [dict get $shape gates]
    set gx1 [lindex $gates 0 0]
    set gx2 [lindex $gates end 2]
    lassign [lindex $gates 0] - gy1 - gy2
    rect metal1 [expr {$ox + $gx1 - 12}] [expr {$oy + $gy1 - 6}] [expr {$ox + $gx2 + 12}] [expr {$oy + $gy2 + 6}]
    tap $row.above $gate [expr {$ox + ($gx1 + $gx2) / 2}] [expr {$oy + $gy2 - 4}]
    rings $shape $ox $oy $row $body
}

proc core::rings {shape ox oy row body} {
    foreach side [dict get $shape sides] {
        lassign $side x1 y1 x2 y2
        tap $row.below $body [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y1 + 10}]
    }
}

# a dummy unit ties gate, source and drain to its own ring
proc core::tie {shape ox oy row body} {
    set sides [dict get $shape sides]
    set left [expr {$ox + [lindex $sides 0 0] - 6}]
    set right [expr {$ox + [lindex $sides end 2] + 6}]
    lassign [lindex [dict get $shape gates] 0] - gy1 - gy2
    rect metal1 $left [expr {$oy + $gy1 - 6}] $right [expr {$oy + $gy2 + 6}]
    set sy1 [lindex [dict get $shape strips] 0 1]
    rect metal1 $left [expr {$oy + $sy1 - 30}] $right [expr {$oy + $sy1 + 10}]
    rings $shape $ox $oy $row $body
}

# mirrored interleave of unit counts, so every device has its centroid at the row centre
# Units with an odd count leave one unit each for the middle of the row; two of them sit side
# by side there, each half a pitch off the centre, and a third is refused.
proc core::centroid {counts} {
    set odd {}
    set halves {}
    set total 0
    foreach {name count} $counts {
        if {$count % 2} {
            if {[llength $odd] == 2} {
                error "[join $odd {, }] and $name all have an odd unit count"
            }
            lappend odd $name
        }
        lappend halves $name [expr {$count / 2}]
        incr total [expr {$count / 2}]
    }
    set placed [dict create]
    foreach {name half} $halves {
        dict set placed $name 0
    }
    set sequence {}
    for {set step 1} {$step <= $total} {incr step} {
        set best ""
        set lag -1e9
        foreach {name half} $halves {
            set behind [expr {double($half) * $step / $total - [dict get $placed $name]}]
            if {[dict get $placed $name] < $half && $behind > $lag} {
                set best $name
                set lag $behind
            }
        }
        dict incr placed $best
        lappend sequence $best
    }
    return [concat $sequence $odd [lreverse $sequence]]
}

# gap between the guard rings of neighbouring devices, wide enough for the pfets' wells
proc core::spacing {row} {
    return [expr {$row eq "pfet" ? [um 1.4] : [um 0.5]}]
}

# The two integrator states take the first and last place of every channel and of the spines,
# because a coupling capacitance between them moves Q.
proc core::apart {nets} {
    variable states
    lassign $states first last
    set middle {}
    foreach net $nets {
        if {$net ni $states} {
            lappend middle $net
        }
    }
    return [concat [expr {$first in $nets ? [list $first] : {}}] $middle [expr {$last in $nets ? [list $last] : {}}]]
}

# tracks that a channel needs, one a net
proc core::channel {name nets} {
    variable channels
    set known [expr {[dict exists $channels $name nets] ? [dict get $channels $name nets] : {}}]
    foreach net $nets {
        if {$net ni $known} {
            lappend known $net
        }
    }
    dict set channels $name nets $known
}

proc core::row_nets {entries part} {
    set nets {}
    foreach entry $entries {
        lassign $entry - - gate drain source body
        if {$part eq "below"} {
            lappend nets $source $drain $body
        } else {
            lappend nets $gate
        }
    }
    return [lsort -unique $nets]
}

# tracks of a channel stacked upward from y
proc core::stack {name y} {
    variable channels
    variable track_pitch
    variable clearance
    set y [expr {$y + $clearance}]
    foreach net [apart [dict get $channels $name nets]] {
        dict set channels $name y $net $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y + $clearance}]
}

proc core::draw {devices unit dummies capacitors outer inner rows ports} {
    variable taps
    variable channels
    variable extent
    variable stub
    variable via1
    variable pad
    variable track
    variable spine
    variable spine_pitch
    variable via2
    variable via3
    variable wide
    variable wide_pitch
    variable clearance

    # rows of transistors
    set members [dict create]
    foreach {block name kind w l nf units gate drain source} $devices {
        set body [expr {$kind eq "pfet" ? "vdd" : "vss"}]
        if {$kind eq "unit"} {
            dict lappend members $source [list $block.$name $units $gate $drain $source $body]
        } else {
            set call [generator $kind $w $l $nf]
            dict lappend members $kind [list $block.$name $call $gate $drain $source $body]
        }
    }
    set unit_call [generator nfet [dict get $unit w] [dict get $unit l] [dict get $unit nf]]
    set layout [dict create]
    foreach row $rows {
        set entries {}
        if {$row in {nfet pfet}} {
            set entries [dict get $members $row]
        } else {
            # a group drawn as several equal rows is named net:1, net:2 and so on, and each
            # row holds an equal share of every device's units in its own common centroid
            set net [lindex [split $row :] 0]
            set share [expr {max(1, [llength [lsearch -all -glob $rows $net:*]])}]
            set counts {}
            set nets [dict create]
            foreach member [dict get $members $net] {
                lassign $member name units gate drain source body
                if {$units % $share} {
                    error "$name: $units units do not split into $share rows"
                }
                lappend counts $name [expr {$units / $share}]
                dict set nets $name [list $gate $drain $source $body]
            }
            set sequence [centroid $counts]
            for {set index 0} {$index < $dummies} {incr index} {
                set sequence [concat dummy $sequence dummy]
            }
            foreach name $sequence {
                if {$name eq "dummy"} {
                    lappend entries [list dummy $unit_call vss vss vss vss]
                } else {
                    lappend entries [list $name $unit_call {*}[dict get $nets $name]]
                }
            }
        }
        dict set layout $row $entries
        set live {}
        foreach entry $entries {
            if {[lindex $entry 0] ne "dummy"} {
                lappend live $entry
            }
        }
        channel $row.below [row_nets $entries below]
        channel $row.above [row_nets $live above]
    }

    # capacitor rows, C1 at both ends and C2 in the middle of each
    set caps [dict create]
    set compensation {}
    foreach {block name w l units top} $capacitors {
        dict set caps $block.$name [list [generator cap $w $l] $units $top]
        if {"$block.$name" ni [list $outer $inner]} {
            lappend compensation $block.$name
        }
    }
    set outer_units [lindex [dict get $caps $outer] 1]
    set inner_units [lindex [dict get $caps $inner] 1]
    if {$outer_units % 4 || $inner_units % 2} {
        error "$outer needs a multiple of 4 units and $inner an even count"
    }
    set cap_rows {}
    set half [expr {([llength $compensation] + 1) / 2}]
    foreach part [list [lrange $compensation 0 [expr {$half - 1}]] [lrange $compensation $half end]] {
        set row $part
        lappend row {*}[lrepeat [expr {$outer_units / 4}] $outer]
        lappend row {*}[lrepeat [expr {$inner_units / 2}] $inner]
        lappend row {*}[lrepeat [expr {$outer_units / 4}] $outer]
        lappend cap_rows $row
    }

    # capacitor placement, bottom up
    set y 0
    set cap_index 0
    set gap [um 1.5]
    set bars {}
    set cap_tracks {}
    foreach row $cap_rows {
        set x 0
        set top_y $y
        set groups {}
        foreach name $row {
            lassign [dict get $caps $name] call - net
            set shape [shape $call]
            lassign [place cap_$cap_index $call $x $y] ox oy
            incr cap_index
            lassign [dict get $shape bounds] bx1 by1 bx2 by2
            lassign [lindex [dict get $shape plate] 0] px1 py1 px2 py2
            set cx [expr {$ox + ($px1 + $px2) / 2}]
            set cy [expr {$oy + ($py1 + $py2) / 2}]
            if {[llength $groups] && [lindex $groups end 0] eq $name} {
                lset groups end 2 [concat [lindex $groups end 2] [list [list $cx $cy]]]
            } else {
                lappend groups [list $name $net [list [list $cx $cy]]]
            }
            set top_y [expr {max($top_y, $oy + $by2)}]
            set x [expr {$ox + $bx2 + $gap}]
        }
        lappend bars [list [expr {$y - [um 1]}] [expr {$y + 20}] [expr {$x - $gap}]]
        set ty [expr {$top_y + $clearance + $wide}]
        foreach group [lreverse $groups] {
            lassign $group name net points
            foreach point $points {
                lassign $point cx cy
                rect metal4 [expr {$cx - $wide}] $cy [expr {$cx + $wide}] [expr {$ty + $wide}]
            }
            lappend cap_tracks [list $net $ty [lindex $points 0 0]]
            set ty [expr {$ty + $wide_pitch}]
        }
        set y [expr {$ty + $clearance}]
    }

    # transistor rows, bottom up and flush right, so that tracks to the spines stay short
    set widths [dict create]
    foreach row $rows {
        set width 0
        foreach entry [dict get $layout $row] {
            set shape [shape [lindex $entry 1]]
            lassign [dict get $shape bounds] bx1 - bx2
            lassign [dict get $shape fixed] fx1 - fx2
            if {$row in {nfet pfet}} {
                incr width [expr {$bx2 - $bx1 + [spacing $row]}]
            } else {
                incr width [expr {$fx2 - $fx1}]
            }
        }
        if {$row in {nfet pfet}} {
            incr width [expr {-[spacing $row]}]
        } else {
            incr width [expr {($bx2 - $bx1) - ($fx2 - $fx1)}]
        }
        dict set widths $row $width
    }
    lassign $extent - - right
    foreach width [dict values $widths] {
        set right [expr {max($right, $width)}]
    }
    set index 0
    foreach row $rows {
        set entries [dict get $layout $row]
        set y [stack $row.below $y]
        set height 0
        foreach entry $entries {
            lassign [dict get [shape [lindex $entry 1]] bounds] - by1 - by2
            set height [expr {max($height, $by2 - $by1)}]
        }
        set x [expr {$right - [dict get $widths $row]}]
        set spacing [spacing $row]
        foreach entry $entries {
            lassign $entry name call gate drain source body
            set shape [shape $call]
            lassign [dict get $shape bounds] bx1 by1 bx2 by2
            if {$row in {nfet pfet}} {
                lassign [place [string map {. _} $name] $call $x $y] ox oy
                set x [expr {$ox + $bx2 + $spacing}]
            } else {
                # units abut, so neighbouring guard rings coincide
                lassign [dict get $shape fixed] fx1 - fx2
                lassign [place [string map {: _} $row]_$index $call $x $y] ox oy
                set x [expr {$ox + $fx2 - ($fx1 - $bx1)}]
            }
            incr index
            if {$name eq "dummy"} {
                tie $shape $ox $oy $row $body
            } else {
                connect $shape $ox $oy $row $gate $drain $source $body
            }
        }
        set y [stack $row.above [expr {$y + $height}]]
    }

    # nets that leave their channel get a spine
    set spread [dict create]
    foreach item $taps {
        lassign $item channel net
        dict set spread $net $channel 1
    }
    foreach item $cap_tracks {
        dict set spread [lindex $item 0] capacitor 1
    }
    set spined {vss}
    foreach net [concat $ports [lsort [dict keys $spread]]] {
        if {$net ni $spined && ($net in $ports || [dict size [dict get $spread $net]] > 1)} {
            lappend spined $net
        }
    }
    set spined [concat vss [apart [lrange $spined 1 end]]]
    lassign $extent - - right
    set spine_x [dict create]
    set sx [expr {$right + [um 2]}]
    foreach net $spined {
        dict set spine_x $net $sx
        set sx [expr {$sx + $spine_pitch}]
    }
    set reach [dict create]

    # stubs and vias onto the tracks
    set spans [dict create]
    set seen [dict create]
    foreach item $taps {
        lassign $item channel net x y
        if {[dict exists $seen $channel,$net,$x]} {
            continue
        }
        dict set seen $channel,$net,$x 1
        set ty [dict get $channels $channel y $net]
        if {$ty < $y} {
            rect metal1 [expr {$x - $stub}] [expr {$ty - $pad}] [expr {$x + $stub}] $y
        } else {
            rect metal1 [expr {$x - $stub}] $y [expr {$x + $stub}] [expr {$ty + $pad}]
        }
        rect metal1 [expr {$x - $via1}] [expr {$ty - $pad}] [expr {$x + $via1}] [expr {$ty + $pad}]
        set key $channel,$net
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] lo hi
            dict set spans $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}] $ty $net]
        } else {
            dict set spans $key [list $x $x $ty $net]
        }
    }
    dict for {key span} $spans {
        lassign $span lo hi ty net
        if {[dict exists $spine_x $net]} {
            set hi [expr {max($hi, [dict get $spine_x $net] + $via2 + 60)}]
            dict lappend reach $net $ty
        }
        rect metal2 [expr {$lo - $via1 - 20}] [expr {$ty - $track}] [expr {$hi + $via1 + 20}] [expr {$ty + $track}]
    }
    foreach item $taps {
        lassign $item channel net x y
        set ty [dict get $channels $channel y $net]
        rect via1 [expr {$x - $via1}] [expr {$ty - $via1}] [expr {$x + $via1}] [expr {$ty + $via1}]
    }

    # capacitor tracks on metal4
    foreach item $cap_tracks {
        lassign $item net ty x
        set sx [dict get $spine_x $net]
        rect metal4 [expr {$x - $wide}] [expr {$ty - $wide}] [expr {$sx + $wide}] [expr {$ty + $wide}]
        dict lappend reach $net $ty
    }

    # bottom plates to the vss spine
    set vss_x [dict get $spine_x vss]
    foreach bar $bars {
        lassign $bar y1 y2
        rect metal3 0 $y1 [expr {$vss_x + $spine}] $y2
        dict lappend reach vss [expr {($y1 + $y2) / 2}]
    }

    # spines, their vias and the port labels
    foreach net $spined {
        set sx [dict get $spine_x $net]
        set levels [lsort -integer [dict get $reach $net]]
        set y1 [expr {[lindex $levels 0] - [um 0.4]}]
        set y2 [expr {[lindex $levels end] + [um 0.4]}]
        rect metal3 [expr {$sx - $spine}] $y1 [expr {$sx + $spine}] $y2
        grow [expr {$sx - $spine}] $y1 [expr {$sx + $spine}] $y2
    }
    dict for {key span} $spans {
        lassign $span - - ty net
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            rect via2 [expr {$sx - $via2}] [expr {$ty - $via2}] [expr {$sx + $via2}] [expr {$ty + $via2}]
        }
    }
    foreach item $cap_tracks {
        lassign $item net ty
        set sx [dict get $spine_x $net]
        rect via3 [expr {$sx - $via3}] [expr {$ty - $via3}] [expr {$sx + $via3}] [expr {$ty + $via3}]
    }
    set number 1
    foreach net $ports {
        set sx [dict get $spine_x $net]
        set levels [lsort -integer [dict get $reach $net]]
        set ly [lindex $levels end]
        box values [expr {$sx - $spine}] [expr {$ly + [um 0.1]}] [expr {$sx + $spine}] [expr {$ly + [um 0.3]}]
        label $net c metal3
        port $net make $number
        incr number
    }
    cellname delete scratch
}
