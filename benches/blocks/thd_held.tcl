source [file join [file dirname [info script]] .. lib sieve.tcl]

# arguments: code state_file [peak, A]; the distortion transient at a held code from a
# calibrated state that an earlier calibration wrote
set run [sieve::setup blocks/thd_held]
lassign $argv code path peak
if {$peak eq ""} {
    set peak 0.5e-6
}
set state [sieve::nodeset [sieve::read_file $path]]
set result [sieve::thd $run $code $state $peak held]
sieve::emit code $code
sieve::emit thd_pct [dict get $result thd_pct]
