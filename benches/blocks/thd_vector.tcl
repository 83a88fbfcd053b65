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

# harmonic rows of the table: number, frequency, magnitude, phase, normalised magnitude and phase
set rows [dict create]
set table [string range $text [string first "Fourier analysis for v(out)" $text] end]
foreach line [split $table \n] {
    if {[regexp {^\s*([1-9])\s+\S+\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s*$} $line -> harmonic magnitude phase]} {
        if {![dict exists $rows $harmonic]} {
            dict set rows $harmonic [list $magnitude $phase]
        }
    }
}
foreach harmonic {1 2 3} {
    if {![dict exists $rows $harmonic]} {
        error "no harmonic $harmonic in the fourier output"
    }
}

# each harmonic's phase against n times the fundamental's, in (-180, 180]
lassign [dict get $rows 1] fundamental phase1
foreach harmonic {2 3} {
    lassign [dict get $rows $harmonic] magnitude phase
    set angle [expr {fmod($phase - $harmonic * $phase1, 360.0)}]
    if {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    sieve::emit hd${harmonic}_pct [expr {100.0 * $magnitude / $fundamental}]
    sieve::emit hd${harmonic}_deg $angle
}
sieve::emit thd_pct [sieve::thd_percent $text]
