source [file join [file dirname [info script]] .. lib sieve.tcl]

set run [sieve::setup core/margins]
set code [expr {[llength $argv] ? [lindex $argv 0] : 32}]
set input [expr {[llength $argv] > 1 ? [lindex $argv 1] : 1.0}]
set held [expr {[llength $argv] > 2 ? [lindex $argv 2] : ""}]
set iref [sieve::iref [dict get $run temp] [dict get $run iref_scale]]

# switches, the parked copy path, the limits and the cascode bias's bottom device, which
# sit in triode by design
set skipped {xinvp xinvn xpassn xpassp xoff xcopy xcopyc xptone xlim xrelease xobot}

# iout held by a source in place of the next stage, when a level is given
set top [sieve::top $run]
if {$held ne "" && ![regsub -line {^xnext .*$} $top "vheld iout_next 0 $held" top]} {
    error "no next stage in the bench's top"
}

set deck [sieve::preamble $run "saturation margins, code $code, input at $input of bias[expr {$held eq "" ? "" : ", iout at $held v"}]"]
append deck $top [sieve::held $run $code 0]
append deck "idc 0 iin dc [expr {($input - 1.0) * $iref * (0.65 + $code / 90.0)}]\n.control\nop\n"
set devices {}
foreach {cell instance} {compressor xcore.xcompressor integ_lossy xcore.xlossy integ_lossless xcore.xlossless expander xcore.xexpander bias xbias} {
    foreach line [split [sieve::read_file [file join $sieve::root cells $cell.spice]] \n] {
        if {![regexp {^(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet_01v8(?:_lvt)?)\s} $line -> name type]} {
            continue
        }
        if {$name in $skipped} {
            continue
        }
        set label [string map {xcore. {}} $instance].$name
        set model "@m.xdut.$instance.$name.msky130_fd_pr__$type"
        append deck "let m_[string map {. _} $label] = abs($model\[vds\]) - abs($model\[vdsat\])\n"
        lappend devices [string map {. _} $label]
    }
}
foreach device $devices {
    append deck "print m_$device\n"
}
append deck ".endc\n.end\n"
set values [sieve::values [sieve::ngspice $run [string map {. p} margins_${code}_$input[expr {$held eq "" ? "" : "_$held"}]] $deck]]

set least 1e9
foreach device $devices {
    set margin [sieve::value $values m_$device]
    puts [format "%-32s %7.1f mV" $device [expr {$margin * 1e3}]]
    set least [expr {min($least, $margin)}]
}
sieve::emit least_margin_mv [expr {$least * 1e3}]
