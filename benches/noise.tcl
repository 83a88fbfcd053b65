source [file join [file dirname [info script]] lib sieve.tcl]

set run [sieve::setup noise]
set calibration [sieve::calibrate $run]
set code [dict get $calibration code]

# output noise over the band, referred to the input by the gain at f0
set deck [sieve::preamble $run "sieve-lock noise at the calibrated code"]
append deck [sieve::top $run] [sieve::held $run $code 0] [dict get $calibration state]
append deck "iac 0 iin dc 0 ac 1\nhsense out 0 vload 1\n"
append deck [join {
    ".control"
    "op"
    "ac lin 3000 250k 1.45meg"
    "let gain = mag(v(out))"
    "meas ac gain_peak max gain"
    "noise v(out) iac lin 901 300k 1.2meg 901"
    "setplot noise2"
    "print all"
} \n]
append deck "\nsetplot ac1\nprint [sieve::probe]\n.endc\n.end\n"
set values [sieve::values [sieve::ngspice $run noise $deck]]
set gain [sieve::value $values gain_peak]
set noise [expr {[sieve::value $values onoise_total] / $gain}]

# share of each block, from the per-device totals
set total_power [expr {pow([sieve::value $values onoise_total], 2)}]
set counted 0.0
dict for {block power} [sieve::noise_shares $values] {
    sieve::emit share_${block}_pct [expr {100.0 * $power / $total_power}]
    set counted [expr {$counted + $power}]
}
sieve::emit share_other_pct [expr {100.0 * ($total_power - $counted) / $total_power}]

# the 1 % THD input, by bisection on a log scale
set low 0.02e-6
set high 2.0e-6
set draws [list [dict get $calibration draw] [sieve::value $values [sieve::probe]]]
set result [sieve::thd $run $code [dict get $calibration state] $low lowest]
lappend draws [dict get $result draw]
if {[dict get $result thd_pct] > 1.0} {
    error "THD is [dict get $result thd_pct] % already at [expr {$low * 1e6}] uA, below the search range"
}
for {set step 0} {$step < 7} {incr step} {
    set amplitude [expr {sqrt($low * $high)}]
    set result [sieve::thd $run $code [dict get $calibration state] $amplitude step$step]
    lappend draws [dict get $result draw]
    if {[dict get $result thd_pct] > 1.0} {
        set high $amplitude
    } else {
        set low $amplitude
    }
}
sieve::same_draw $draws

sieve::emit code $code
sieve::emit gain_at_f0 $gain
sieve::emit noise_na [expr {$noise * 1e9}]
sieve::emit thd_limit_ua [expr {$low * 1e6}]
sieve::emit dr_db [expr {20 * log10($low / sqrt(2) / $noise)}]
