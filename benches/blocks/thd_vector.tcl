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
    if {![regsub -line {^xnext .*$} $top "vheld iout_next 0 $next" top]} {
        error "no next stage in the bench's top"
    }
    regsub -all -line {^\.nodeset v\(iout(_next)?\)=.*$} $state "" state
}

set label thd_vector_$code
if {$extra_file ne ""} {
    append label _[file rootname [file tail $extra_file]]
}
if {$next ne ""} {
    append label _$next
}
set label [string map {. p} $label]
set deck [sieve::preamble $run "sieve-lock distortion vector at code $code"]
append deck $top [sieve::held $run $code 0] $state $extra
append deck ".option klu\n"
append deck "isine 0 iin dc 0 sin(0 0.5u 600k)\n"
append deck "hsense out 0 vload 1\n"
append deck [join {
    ".control"
    "tran 2n 25u 0 5n"
    "fourier 600k v(out)"
    ".endc"
    ".end"
} \n]\n
set text [sieve::ngspice $run $label $deck]

dict for {name value} [sieve::harmonics $text] {
    sieve::emit $name $value
}
sieve::emit thd_pct [sieve::thd_percent $text]
