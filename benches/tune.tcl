source [file join [file dirname [info script]] lib sieve.tcl]

set name [expr {[llength $argv] ? [lindex $argv 0] : "tune"}]
set run [sieve::setup $name]

# the carrier case: a 0.5 ua carrier at 600 khz already at iin when reset is released
set stimulus [expr {$name eq "carrier" ? "icarrier 0 iin dc 0 sin(0 0.5u 600k 0 0 90)" : ""}]
set calibration [sieve::calibrate $run $stimulus]
set code [dict get $calibration code]

# the reset code's deck starts from the same state, only as a first guess for the solver
set state [dict get $calibration state]
set locked [sieve::response $run $code 0 $state response_locked "sieve-lock response, locked"]
set reset [sieve::response $run 32 0 $state response_reset "sieve-lock response, reset"]
sieve::same_draw [list [dict get $calibration draw] [dict get $locked draw] [dict get $reset draw]]

set logic [exec tclsh [file join $sieve::root flow idle_power.tcl] $sieve::root]
set logic_ua [sieve::value [sieve::values $logic] logic_idle_ua]

set f0 [dict get $locked f0_khz]
sieve::emit code $code
foreach trial [dict get $calibration path] index {0 1 2 3 4 5 6} {
    sieve::emit path_$index $trial
}
sieve::emit f0_khz $f0
sieve::emit q [dict get $locked q]
sieve::emit gain_db [dict get $locked gain_db]
sieve::emit precal_error_pct [expr {([dict get $reset f0_khz] - 600.0) / 6.0}]
sieve::emit cal_time_us [dict get $calibration cal_time_us]
sieve::emit idd_analog_ua [dict get $calibration idd_analog_ua]
puts "note: idd_logic_estimate_ua is an OpenSTA report_power estimate of the synthesised cal_ctrl with its clock gate closed"
sieve::emit idd_logic_estimate_ua $logic_ua
sieve::emit idd_ua [expr {[dict get $calibration idd_analog_ua] + $logic_ua}]
sieve::emit locked [sieve::locked [dict get $calibration cal_time_us] $code $f0]
