source [file join [file dirname [info script]] .. lib sieve.tcl]

# arguments: [code] [input peak, uA] [iout level, V, or "load" for the bench's next stage] [state file]
set run [sieve::setup core/margins]
set code [expr {[llength $argv] ? [lindex $argv 0] : 32}]
set peak [expr {[llength $argv] > 1 ? [lindex $argv 1] : 0.5}]
set iout [expr {[llength $argv] > 2 ? [lindex $argv 2] : 0.6}]
set state [expr {[llength $argv] > 3 ? [sieve::nodeset [sieve::read_file [lindex $argv 3]]] : ""}]

# switches, the parked copy path, the limits and the cascode bias's bottom device, which
# sit in triode by design
set skipped {xinvp xinvn xpassn xpassp xoff xcopy xcopyc xptone xlim xrelease xobot}

# the output held at a fixed level in place of the next stage
set top [sieve::top $run]
if {$iout ne "load"} {
    set lines {}
    foreach line [split $top \n] {
        switch -- [lindex $line 0] {
            vload { lappend lines "vload iout 0 $iout" }
            vnext - xnext {}
            default { lappend lines $line }
        }
    }
    set top [join $lines \n]\n
}

# the input at its two peaks and at rest, held at dc
set deck [sieve::preamble $run "saturation margins, code $code, input peak $peak ua, iout at $iout"]
append deck $top [sieve::held $run $code 0] $state
append deck "idc 0 iin dc 0\n.control\n"
set devices {}
set lets {}
foreach {cell instance} {compressor xcore.xcompressor integ_lossy xcore.xlossy integ_lossless xcore.xlossless expander xcore.xexpander bias xbias} {
    foreach line [split [sieve::read_file [file join $sieve::root cells $cell.spice]] \n] {
        if {![regexp {^(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet_01v8(?:_lvt)?)\s} $line -> name type]} {
            continue
        }
        if {$name in $skipped} {
            continue
        }
        set label [string map {xcore. {} . _} $instance.$name]
        set model "@m.xdut.$instance.$name.msky130_fd_pr__$type"
        lappend lets "let m_$label = abs($model\[vds\]) - abs($model\[vdsat\])"
        lappend devices $label
    }
}
set cases [list rest 0 high [expr {$peak * 1e-6}] low [expr {-$peak * 1e-6}]]
foreach {case current} $cases {
    append deck "alter @idc\[dc\] = $current\nop\n"
    foreach let $lets device $devices {
        append deck "[string map [list "let m_$device" "let ${case}_$device"] $let]\nprint ${case}_$device\n"
    }
}
append deck ".endc\n.end\n"
set values [sieve::values [sieve::ngspice $run [string map {. p} margins_${code}_${peak}_$iout] $deck]]

# least margin of each device over the three inputs, smallest first
set rows {}
foreach device $devices {
    set least 1e9
    set worst ""
    foreach {case current} $cases {
        set margin [sieve::value $values ${case}_$device]
        if {$margin < $least} {
            set least $margin
            set worst $case
        }
    }
    lappend rows [list $device [expr {$least * 1e3}] $worst]
}
set rows [lsort -real -index 1 $rows]
foreach row $rows {
    puts [format "%-32s %7.1f mV  (%s)" {*}$row]
}
sieve::emit least_margin_mv [lindex $rows 0 1]
foreach block {compressor lossy lossless expander bias} {
    foreach row $rows {
        if {[string match x${block}_* [lindex $row 0]]} {
            sieve::emit least_${block}_margin_mv [lindex $row 1]
            break
        }
    }
}
