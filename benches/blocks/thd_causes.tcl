source [file join [file dirname [info script]] .. lib sieve.tcl]

# Distortion by cause at a held code: each variant replaces one part of the circuit by a
# simulation-only ideal element and prints HD2 and HD3 as vectors. It needs a flat core netlist,
# the extraction in SIEVE_CORE. A calibrated state from an earlier run (its calibrated_state.txt)
# may be given with its code, to skip the calibration.
set run [sieve::setup blocks/thd_causes]
if {[llength $argv] >= 2} {
    lassign $argv code state_file
    set state [sieve::nodeset [sieve::read_file $state_file]]
} else {
    set calibration [sieve::calibrate $run]
    set code [expr {[llength $argv] ? [lindex $argv 0] : [dict get $calibration code]}]
    set state [dict get $calibration state]
}
# The schematic core is flattened into the extraction's names (xlossy_src for the lossy block's
# src), so that the same variants apply to it.
proc flat_core {cells root} {
    set top [sieve::read_file [file join $root cells core.spice]]
    set lines {}
    foreach line [split $top \n] {
        if {[regexp -nocase {^\.subckt\s+core\s} $line] || [regexp -nocase {^\.ends} $line]} {
            lappend lines $line
            continue
        }
        if {![regexp {^(x\S+)\s+(.*)\s+(\S+)\s*$} $line -> instance nets cell]} {
            continue
        }
        set block [sieve::subcircuit $cells $cell]
        set header [lindex [split $block \n] 0]
        set map [dict create]
        foreach port [lrange $header 2 end] net $nets {
            dict set map $port $net
        }
        foreach device [lrange [split $block \n] 1 end-1] {
            if {[regexp {^\s*(\*.*)?$} $device]} {
                continue
            }
            set fields [split [regsub -all {\s+} [regsub {\s*;.*$} $device ""] " "] " "]
            set name [lindex $fields 0]
            set count [expr {[string match -nocase x* $name] ? ([llength [lsearch -all -glob $fields *=*]] ? [lsearch -glob $fields *=*] - 2 : [llength $fields] - 2) : 2}]
            set renamed [list [string index $name 0]${instance}_[string range $name 1 end]]
            foreach net [lrange $fields 1 $count] {
                lappend renamed [expr {[dict exists $map $net] ? [dict get $map $net] : "${instance}_$net"}]
            }
            lappend lines [join [concat $renamed [lrange $fields [expr {$count + 1}] end]] " "]
        }
    }
    return [join $lines \n]
}

set cells [sieve::read_file [dict get $run netlist]]
if {[catch {sieve::subcircuit $cells core} core]} {
    set core [flat_core $cells $sieve::root]
    append cells \n $core \n
    set flat [file join [dict get $run dir] cells_flat.spice]
    sieve::write_file $flat $cells
    dict set run netlist $flat
}
set kelvin [expr {[dict get $run temp] + 273.15}]
set thermal [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]

# nets of the four source-node groups and the gate that holds each group's reference at i_o
set groups {
    compressor {src xcompressor_src ref vref drn xcompressor_drn}
    lossy      {src xlossy_src      ref v1   drn xlossy_drn}
    lossless   {src xlossless_src   ref v2   drn xlossless_drn}
    expander   {src xexpander_src   ref vref drn xexpander_drn}
}

# the exponential units of a group: nfets of l = 0.5 with one end on the group's source node,
# neither the sink (gate on drn) nor the parked readout copy
proc units {core group} {
    set found {}
    foreach line [split $core \n] {
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8\s.*\sl=0\.5\s} $line -> name first gate second]} {
            continue
        }
        set src [dict get $group src]
        if {$gate eq [dict get $group drn] || [string match *cmid* "$first $second"]} {
            continue
        }
        if {$first eq $src} {
            lappend found [list $name $second $gate $first $line]
        } elseif {$second eq $src} {
            lappend found [list $name $first $gate $second $line]
        }
    }
    return $found
}

# a core net as the whole circuit names it
proc node {net} {
    set ports {v0 xdut.v0 icopy xdut.icopy vref xdut.vref vbp xdut.vbp vbn xdut.vbn vcasc xdut.vcasc iin iin iout iout vdd vdd vss vss}
    return [expr {[dict exists $ports $net] ? [dict get $ports $net] : "xdut.xcore.$net"}]
}

dict for {block group} $groups {
    if {![llength [units $core $group]]} {
        error "no exponential units on [dict get $group src]: the bench needs a flat core netlist"
    }
}

# operating point at the held code: current, transconductance and gate-source voltage of every unit
set deck [sieve::preamble $run "sieve-lock distortion causes, operating point"]
append deck [sieve::top $run] [sieve::held $run $code 0] $state ".control\nop\n"
dict for {block group} $groups {
    foreach unit [units $core $group] {
        lassign $unit name drain gate source
        set device "@m.xdut.xcore.[string tolower $name].msky130_fd_pr__nfet_01v8"
        append deck "let id_$name = abs($device\[id\])\nlet gm_$name = $device\[gm\]\nlet gmbs_$name = $device\[gmbs\]\nprint gmbs_$name\n"
        foreach cap {cgs cgd cgb cbs cbd} {
            append deck "let ${cap}_$name = -$device\[$cap\]\nprint ${cap}_$name\n"
        }
        append deck "let vgs_$name = v([node $gate]) - v([node $source])\nlet vg_$name = v([node $gate])\nlet vs_$name = v([node $source])\n"
        append deck "print id_$name gm_$name vgs_$name vg_$name vs_$name\n"
    }
    set ref [dict get $group ref]
    append deck "let vgs_$block = v([node [dict get $group ref]]) - v([node [dict get $group src]])\n"
    append deck "let vdrn_$block = v([node [dict get $group drn]])\nprint vgs_$block vdrn_$block\n"
}
append deck "let vref_op = v(xdut.vref)\nlet v0_op = v(xdut.v0)\nprint vref_op v0_op\n.endc\n.end\n"
set operating [sieve::values [sieve::ngspice $run operating_point $deck]]

# core netlist with one group's units as ideal exponentials i_d e^((v_g - v_s - v_gs)/n u_t),
# n taken from each unit's own i_d / (g_m u_t)
proc ideal_units {core group operating thermal} {
    set lines [split $core \n]
    foreach unit [units $core $group] {
        lassign $unit name drain gate source line
        set id [sieve::value $operating id_$name]
        set slope [expr {$id / [sieve::value $operating gm_$name] / $thermal}]
        set vgs [sieve::value $operating vgs_$name]
        set index [lsearch -exact $lines $line]
        lset lines $index [format "b%s %s %s i=%.6e*exp((v(%s)-v(%s)-(%.6f))/(%.5f*%.6e))" \
            $name $drain $source $id $gate $source $vgs $slope $thermal]
    }
    return [join $lines \n]
}

# the same with the body as reference: the source acts with the unit's own g_m + g_mbs, as in
# weak inversion, so the source node moves as with the transistors
proc exponential_units {core group operating {only ""}} {
    set lines [split $core \n]
    foreach unit [units $core $group] {
        lassign $unit name drain gate source line
        if {$only ne "" && $name ne $only} {
            continue
        }
        set id [sieve::value $operating id_$name]
        set gate_slope [expr {[sieve::value $operating gm_$name] / $id}]
        set source_slope [expr {([sieve::value $operating gm_$name] + [sieve::value $operating gmbs_$name]) / $id}]
        set index [lsearch -exact $lines $line]
        lset lines $index [format "b%s %s %s i=%.6e*exp(%.5f*(v(%s)-(%.6f))-%.5f*(v(%s)-(%.6f)))" \
            $name $drain $source $id $gate_slope $gate [sieve::value $operating vg_$name] \
            $source_slope $source [sieve::value $operating vs_$name]]
    }
    return [join $lines \n]
}

# the same with each unit's capacitances at the operating point put back as linear capacitors,
# so that only the law differs from the transistors
proc exponential_units_capacitors {core group operating {only ""}} {
    set text [exponential_units $core $group $operating $only]
    set extra {}
    foreach unit [units $core $group] {
        lassign $unit name drain gate source
        if {$only ne "" && $name ne $only} {
            continue
        }
        foreach {cap from to} [list cgs $gate $source cgd $gate $drain cgb $gate vss cbs vss $source cbd vss $drain] {
            set value [sieve::value $operating ${cap}_$name]
            if {$value > 0} {
                lappend extra [format "c%s_%s %s %s %.4e" $cap $name $from $to $value]
            }
        }
    }
    return [string map [list "\n.ends core" "\n[join $extra \n]\n.ends core"] $text]
}

# core netlist with one group's source node held by an ideal loop: an ideal integrator with a
# unity-gain frequency of 60 MHz moves the source node until the reference unit carries its
# operating-point current, with drn held where it sat. An algebraic loop of high gain, without
# the integrator, stopped ngspice's transient at its first steps.
proc ideal_loop {core block group operating} {
    set lines [split $core \n]
    foreach unit [units $core $group] {
        lassign $unit name drain gate source line
        if {$gate ne [dict get $group ref]} {
            continue
        }
        set fields [split $line " "]
        lset fields [lsearch -exact $fields $drain] ${drain}_sense
        lset lines [lsearch -exact $lines $line] [join $fields " "]
        set current [sieve::value $operating id_$name]
        set slope [expr {[sieve::value $operating gm_$name] + [sieve::value $operating gmbs_$name]}]
        set gain [expr {2 * acos(-1) * 60e6 * 1e-12 / $slope}]
        set lines [linsert $lines [lsearch -regexp $lines {^\.ends}] \
            "vsense_$block $drain ${drain}_sense 0" \
            [format "vloop_%s %s 0 dc %.6f" $block [dict get $group drn] [sieve::value $operating vdrn_$block]] \
            [format "bintegrate_%s 0 control_%s i=%.4e*(i(vsense_%s)-%.6e)" $block $block $gain $block $current] \
            "cintegrate_$block control_$block 0 1p" \
            "bloop_$block $source 0 v=v(control_$block)"]
        return [join $lines \n]
    }
    error "no reference unit on [dict get $group src]"
}

# KLU cannot take a .nodeset on a net that an ideal source holds
proc without {state nets} {
    set lines {}
    foreach line [split $state \n] {
        if {[regexp {^\.nodeset v\(([^()]+)\)} $line -> net] && $net in $nets} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc distortion {run code state label core_text extra held {next ""}} {
    set state [without $state $held]
    set netlist [file join [dict get $run dir] cells_$label.spice]
    set cells [sieve::read_file [dict get $run netlist]]
    sieve::write_file $netlist [string map [list [sieve::subcircuit $cells core] $core_text] $cells]
    dict set run netlist $netlist
    set top [sieve::top $run]
    if {$next ne ""} {
        lassign [sieve::held_output $top $state $next] top state
    }
    return [sieve::thd $run $code $state 0.5e-6 $label "* simulation-only ideal elements: $label\n$extra" $top]
}

set v0_cap [expr {[info exists ::env(V0_CAP)] ? $::env(V0_CAP) : 0.787e-12}]
set cancel_v0 "bcancel xdut.v0 0 i=-$v0_cap*ddt(v(xdut.v0))\n"
set hold_vref [format "vhold_vref xdut.vref 0 dc %.6f\n" [sieve::value $operating vref_op]]
set variants [list \
    as_drawn {} {} {} {} \
    v0_cancelled {} $cancel_v0 {} {} \
    next_ideal_0v87 {} {} {} 0.87 \
    next_ideal_0v6 {} {} {} 0.6 \
    vref_held {} $hold_vref xdut.vref {} \
    vref_held_v0_cancelled {} "$cancel_v0$hold_vref" xdut.vref {}]
dict for {block group} $groups {
    lappend variants ideal_units_$block [list units $block] {} {} {}
}
dict for {block group} $groups {
    lappend variants exponential_units_$block [list exponential $block] {} {} {}
}
dict for {block group} $groups {
    lappend variants exponential_units_capacitors_$block [list capacitors $block] {} {} {}
}
dict for {block group} $groups {
    lappend variants ideal_loop_$block [list loop $block] {} [list [node [dict get $group src]] [node [dict get $group drn]]] {}
}
dict for {block group} $groups {
    foreach unit [units $core $group] {
        lappend variants exponential_unit_${block}_[lindex $unit 0]_[lindex $unit 2] [list one $block [lindex $unit 0]] {} {} {}
    }
}
set every_loop {}
set every_held {}
set every_unit {}
dict for {block group} $groups {
    lappend every_loop loop $block
    lappend every_held [node [dict get $group src]] [node [dict get $group drn]]
    lappend every_unit capacitors $block
}
lappend variants every_loop_ideal $every_loop {} $every_held {}
lappend variants every_unit_exponential $every_unit {} {} {}
lappend variants every_loop_and_unit_ideal [concat $every_loop $every_unit] {} $every_held {}

set results [dict create]
puts [format "%-26s %7s %7s %8s %7s %8s" variant thd_pct hd2_pct hd2_deg hd3_pct hd3_deg]
# VARIANTS, a pattern, picks some of them; as_drawn always runs, since the causes are taken from it
foreach {label edit extra held next} $variants {
    if {[info exists ::env(VARIANTS)] && $label ne "as_drawn" && ![regexp -- $::env(VARIANTS) $label]} {
        continue
    }
    set text $core
    foreach {kind block} $edit {
        set group [dict get $groups $block]
        if {$kind eq "one"} {
            set text [exponential_units_capacitors $text $group $operating [lindex $edit 2]]
            break
        }
        switch $kind {
            units {set text [ideal_units $text $group $operating $thermal]}
            exponential {set text [exponential_units $text $group $operating]}
            capacitors {set text [exponential_units_capacitors $text $group $operating]}
            loop {set text [ideal_loop $text $block $group $operating]}
        }
    }
    set result [distortion $run $code $state $label $text $extra $held $next]
    dict set results $label $result
    puts [format "%-26s %7.3f %7.3f %8.1f %7.3f %8.1f" $label [dict get $result thd_pct] \
        [dict get $result hd2_pct] [dict get $result hd2_deg] [dict get $result hd3_pct] [dict get $result hd3_deg]]
    foreach name {thd_pct hd2_pct hd2_deg hd3_pct hd3_deg} {
        sieve::emit ${label}_$name [dict get $result $name]
    }
}

# each cause's own vector: as drawn less the variant without it
proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}
puts [format "\n%-26s %7s %8s %7s %8s" cause hd2_pct hd2_deg hd3_pct hd3_deg]
foreach label [lrange [dict keys $results] 1 end] {
    set row {}
    foreach harmonic {2 3} {
        lassign [polar [dict get $results as_drawn hd${harmonic}_pct] [dict get $results as_drawn hd${harmonic}_deg]] x0 y0
        lassign [polar [dict get $results $label hd${harmonic}_pct] [dict get $results $label hd${harmonic}_deg]] x1 y1
        lappend row [expr {hypot($x0 - $x1, $y0 - $y1)}] [expr {atan2($y0 - $y1, $x0 - $x1) * 180 / acos(-1)}]
    }
    puts [format "%-26s %7.3f %8.1f %7.3f %8.1f" $label {*}$row]
}
sieve::emit code $code
