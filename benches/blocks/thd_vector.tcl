source [file join [file dirname [info script]] .. lib sieve.tcl]

# usage: thd_vector.tcl CODE STATE [EXTRA] [NEXT]
# STATE is the calibrated_state.txt that sieve::calibrate writes, EXTRA a file of deck lines
# added after the circuit (a diagnostic element, a probe), NEXT a voltage that holds iout in
# place of the next stage
if {[llength $argv] < 2} {
    error "usage: thd_vector.tcl CODE STATE \[EXTRA\] \[NEXT\]"
}
lassign $argv code state_file extra_file next
set run [sieve::setup core/thd_vector]
set state [sieve::nodeset [sieve::read_file $state_file]]
set extra [expr {$extra_file eq "" ? "" : [sieve::read_file $extra_file]}]

set top [sieve::top $run]
if {$next ne ""} {
    lassign [sieve::held_output $top $state $next] top state
}

set label vector_$code
if {$extra_file ne ""} {
    append label _[file rootname [file tail $extra_file]]
}
if {$next ne ""} {
    append label _$next
}
set label [string map {. p} $label]
set result [sieve::thd $run $code $state 0.5e-6 $label $extra $top]
foreach name {hd2_pct hd2_deg hd3_pct hd3_deg thd_pct} {
    sieve::emit $name [dict get $result $name]
}
