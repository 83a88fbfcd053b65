source [file join [file dirname [info script]] lib sieve.tcl]

set run [sieve::setup linearity]
set calibration [sieve::calibrate $run]
set code [dict get $calibration code]
set result [sieve::thd $run $code [dict get $calibration state] 0.5e-6 half_microamp]
sieve::same_draw [list [dict get $calibration draw] [dict get $result draw]]

sieve::emit code $code
sieve::emit thd_pct [dict get $result thd_pct]
