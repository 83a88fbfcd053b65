source [file join [file dirname [info script]] .. lib sieve.tcl]

# arguments: [code] [state file]; core deck at a held code, each core MOSFET in turn given a
# gate offset of one sigma of its threshold; a calibrated_state.txt, when given, is the
# solver's first guess for the nominal operating point
set run [sieve::setup blocks/core_mismatch]
set code [expr {[llength $argv] ? [lindex $argv 0] : 32}]
set guess ""
if {[llength $argv] > 1} {
    # whole-circuit nets, named as the core deck has them
    foreach line [split [sieve::nodeset [sieve::read_file [lindex $argv 1]]] \n] {
        if {[regexp {^\.nodeset v\(xdut\.((?:xcore|xbias)\.[^()]+|v0|vref|vbp|vbn|vcasc)\)=(.*)$} $line -> net value]} {
            append guess ".nodeset v($net)=$value\n"
        }
    }
}

# pelgrom coefficients of the kit's mismatch models, V um
set pelgrom {nfet_01v8 3.356e-3 pfet_01v8 5.856e-3 nfet_01v8_lvt 5.456e-3 pfet_01v8_lvt 10.89e-3}

# the core's transistors: the schematic's blocks, or a flat extraction
proc core_fets {run} {
    set text [sieve::read_file [dict get $run netlist]]
    set core [sieve::subcircuit $text core]
    set blocks {}
    foreach line [split $core \n] {
        if {[regexp -nocase {^(x\S+)\s.*\s(compressor|integ_lossy|integ_lossless|expander)\s*$} $line -> instance cell]} {
            lappend blocks [string tolower $instance] $cell
        }
    }
    if {![llength $blocks]} {
        set blocks [list {} core]
    }
    set fets {}
    foreach {instance cell} $blocks {
        foreach line [split [sieve::subcircuit $text $cell] \n] {
            if {![regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__([np]fet_01v8(?:_lvt)?)\s(.*)$} $line -> name drain gate source type rest]} {
                continue
            }
            regexp {\mw=([0-9.eE+-]+)} $rest -> width
            regexp {\ml=([0-9.eE+-]+)} $rest -> length
            set name [string tolower $name]
            set path [expr {$instance eq "" ? "xcore.$name" : "xcore.$instance.$name"}]
            set label [expr {$instance eq "" ? "$name ($drain $gate $source)" : "$instance.$name"}]
            lappend fets [dict create path $path type $type width $width length $length label $label]
        }
    }
    return $fets
}

set fets [core_fets $run]

# The core has more than one operating point, so every offset deck starts from the nominal one.
set deck [sieve::core_deck $run $code "core operating point, code $code"]
append deck $guess ".control\nop\nwrnodev nominal_state.txt\n.endc\n.end\n"
sieve::ngspice $run nominal_$code $deck
set state {}
foreach line [split [sieve::read_file [file join [dict get $run dir] nominal_state.txt]] \n] {
    if {[regexp {^\.ic v\(([^()\s]+)\) = (\S+)$} $line -> net value]
        && ![regexp {^(vdd|vss|cal_en|sample|code\d|iin)$} $net]} {
        lappend state ".nodeset v($net)=$value"
    }
}

set deck [sieve::core_deck $run $code "one-sigma threshold offsets of the core, code $code"]
append deck [join $state \n] \n
append deck [join [list ".control" "set num_threads=1" {*}[sieve::sweep] ""] \n]
set index 0
foreach fet $fets {
    set model "@m.[dict get $fet path].msky130_fd_pr__[dict get $fet type]"
    set sigma [expr {[dict get $pelgrom [dict get $fet type]] / sqrt([dict get $fet width] * [dict get $fet length])}]
    dict set fets_sigma $index $sigma
    append deck [join [list \
        "let base = $model\[delvto\]" \
        "let shifted = base + $sigma" \
        "set base = \$&base" \
        "set shifted = \$&shifted" \
        "alter $model\[delvto\] = \$shifted" \
        "echo device $index" \
        {*}[sieve::sweep] \
        "alter $model\[delvto\] = \$base" ""] \n]
    incr index
}
append deck ".endc\n.end\n"
set text [sieve::ngspice $run mismatch_$code $deck 120]

# the nominal sweep first, then one per device
set chunks [split [regsub -all {(?m)^device (\d+)$} $text "\x01\\1"] \x01]
set nominal [sieve::peak [lindex $chunks 0] nominal]
set f0 [dict get $nominal f0]
set q [dict get $nominal q]
sieve::emit code $code
sieve::emit f0_khz [expr {$f0 / 1e3}]
sieve::emit q $q
sieve::emit gain_db [dict get $nominal gain_db]

set rows {}
set sum_q 0.0
set sum_f 0.0
foreach chunk [lrange $chunks 1 end] {
    regexp {^(\d+)} $chunk -> index
    set fet [lindex $fets $index]
    set result [sieve::peak $chunk [dict get $fet label]]
    set dq [expr {[dict get $result q] - $q}]
    set df [expr {([dict get $result f0] - $f0) / $f0 * 100}]
    set sum_q [expr {$sum_q + $dq * $dq}]
    set sum_f [expr {$sum_f + $df * $df}]
    lappend rows [list [dict get $fet label] [dict get $fet type] [dict get $fet width] [dict get $fet length] \
        [expr {[dict get $fets_sigma $index] * 1e3}] $dq $df]
}
puts [format "%-44s %-14s %7s %5s %8s %9s %9s %7s" device type w l "sigma mV" dQ "df0 %" "Q share"]
foreach row [lsort -real -decreasing -index 5 [lmap row $rows {linsert $row 5 [expr {abs([lindex $row 5])}]}]] {
    lassign $row label type width length sigma magnitude dq df
    puts [format "%-44s %-14s %7s %5s %8.2f %+9.4f %+9.3f %6.1f%%" $label $type $width $length $sigma $dq $df \
        [expr {$sum_q > 0 ? 100 * $dq * $dq / $sum_q : 0}]]
}
sieve::emit sigma_q [expr {sqrt($sum_q)}]
sieve::emit sigma_f0_pct [expr {sqrt($sum_f)}]
