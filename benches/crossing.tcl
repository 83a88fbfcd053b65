source [file join [file dirname [info script]] lib sieve.tcl]

set run [sieve::setup crossing]
set calibration [sieve::calibrate $run]
set code [dict get $calibration code]
set state [dict get $calibration state]
set locked [sieve::response $run $code 0 $state response_locked "sieve-lock response, locked"]
set frequency [expr {[dict get $locked f0_khz] * 1e3}]

# distortion at the gain peak, with the source's capacitance at both ends of the range the pins allow
set top [sieve::top $run]
if {![regsub -line {^cin .*$} $top "" bare_top]} {
    error "no source capacitance in the bench's top"
}
set loaded [sieve::thd $run $code $state 0.5e-6 source_loaded "" $top $frequency]
set bare [sieve::thd $run $code $state 0.5e-6 source_bare "" $bare_top $frequency]
sieve::same_draw [list [dict get $calibration draw] [dict get $locked draw] [dict get $loaded draw] [dict get $bare draw]]

sieve::emit code $code
sieve::emit f0_khz [dict get $locked f0_khz]
sieve::emit q [dict get $locked q]
sieve::emit gain_db [dict get $locked gain_db]
foreach {suffix result} [list "" $loaded _bare $bare] {
    sieve::emit thd${suffix}_pct [dict get $result thd_pct]
    sieve::emit hd2${suffix}_pct [dict get $result hd2_pct]
    sieve::emit hd3${suffix}_pct [dict get $result hd3_pct]
}
