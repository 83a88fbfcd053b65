source [file join [file dirname [info script]] .. .. benches lib sieve.tcl]
source [file join $sieve::root model extract.tcl]
source [file join [file dirname [info script]] harness.tcl]

# wrdata tables
set text " frequency v(a) v(a) v(b) v(b)\n 1.0e5 1.0 -2.0 3.0 4.0\n 2.0e5 0.5 0.25 -1e-3 2e-3\n"
set table [extract::table $text {v(a) v(b)}]
check "table frequencies" {[dict get $table frequency] eq {1.0e5 2.0e5}}
check "table real and imaginary parts" {[lindex [dict get $table v(a)] 0] eq {1.0 -2.0} && [lindex [dict get $table v(b)] 1] eq {-1e-3 2e-3}}
fails "columns in another order" {extract::table $text {v(b) v(a)}}
fails "short row" {extract::table " frequency v(a) v(a)\n 1e5 1.0\n" {v(a)}}
fails "nan in a row" {extract::table " frequency v(a) v(a)\n 1e5 nan 0\n" {v(a)}}
fails "garbled number" {extract::table " frequency v(a) v(a)\n 1e5 1.0.2 0\n" {v(a)}}
fails "header alone" {extract::table " frequency v(a) v(a)\n" {v(a)}}

# least squares
set x [extract::solve {{1 1} {1 -1}} {3 1}]
check "exact system" {[near [lindex $x 0] 2 1e-12] && [near [lindex $x 1] 1 1e-12]}
set x [extract::solve {{1 0} {0 1} {1 1}} {1 2 3.3}]
check "overdetermined system" {[near [lindex $x 0] 1.1 1e-9] && [near [lindex $x 1] 2.1 1e-9]}
set rows {{1e6 1} {2e6 -1} {3e6 2}}
set rhs {}
foreach row $rows {
    lappend rhs [expr {[lindex $row 0] * 12e-12 + [lindex $row 1] * 2e-5}]
}
set x [extract::solve $rows $rhs]
check "unknowns decades apart" {[near [lindex $x 0] 12e-12 1e-9] && [near [lindex $x 1] 2e-5 1e-9]}
fails "singular system" {extract::solve {{1 2} {2 4}} {1 2}}
fails "too few equations" {extract::solve {{1 2}} {1}}

# state nodes of a known two-integrator loop, excited at the input and at each state in turn
set pi [expr {acos(-1)}]
set truth {c1 12e-12 ga 2.3e-5 gl 2.2e-5 gk 4.7e-5 c2 6.6e-12 gb 2.6e-5 gd 5e-8 gm 2.5e-5 gc 2.6e-5}
proc synthetic {truth} {
    set runs {}
    foreach {input inject1 inject2} {1 0 0 0 1 0 0 0 1} {
        set run [dict create input $input inject1 $inject1 inject2 $inject2 frequency {} v0 {} v1 {} v2 {} out {}]
        foreach frequency {4e5 5e5 6e5 7e5 8e5} {
            set omega [expr {2 * acos(-1) * $frequency}]
            set v0 [list [expr {$input / [dict get $truth gc]}] 0.0]
            # (s C1 + gl) v1 + gk v2 = ga v0 + i1, -gb v1 + (s C2 + gd) v2 = i2
            set a11 [list [dict get $truth gl] [expr {$omega * [dict get $truth c1]}]]
            set a12 [list [dict get $truth gk] 0.0]
            set a21 [list [expr {-[dict get $truth gb]}] 0.0]
            set a22 [list [dict get $truth gd] [expr {$omega * [dict get $truth c2]}]]
            set b1 [list [expr {[dict get $truth ga] * [lindex $v0 0] + $inject1}] 0.0]
            set b2 [list $inject2 0.0]
            set det [extract::times $a11 $a22]
            set cross [extract::times $a12 $a21]
            set det [list [expr {[lindex $det 0] - [lindex $cross 0]}] [expr {[lindex $det 1] - [lindex $cross 1]}]]
            set n1 [extract::times $b1 $a22]
            set m1 [extract::times $a12 $b2]
            set v1 [extract::over [list [expr {[lindex $n1 0] - [lindex $m1 0]}] [expr {[lindex $n1 1] - [lindex $m1 1]}]] $det]
            set n2 [extract::times $a11 $b2]
            set m2 [extract::times $a21 $b1]
            set v2 [extract::over [list [expr {[lindex $n2 0] - [lindex $m2 0]}] [expr {[lindex $n2 1] - [lindex $m2 1]}]] $det]
            set out [list [expr {-[dict get $truth gm] * [lindex $v1 0]}] [expr {-[dict get $truth gm] * [lindex $v1 1]}]]
            foreach key {frequency v0 v1 v2 out} {
                dict lappend run $key [set $key]
            }
        }
        lappend runs $run
    }
    return $runs
}
set runs [synthetic $truth]
set lossy [extract::lossy $runs]
check "c1" {[near [dict get $lossy c1] 12e-12 1e-6]}
check "input term" {[near [dict get $lossy input] 2.3e-5 1e-6]}
check "loss term" {[near [dict get $lossy loss] 2.2e-5 1e-6]}
check "state term, subtracted" {[near [dict get $lossy state] 4.7e-5 1e-6]}
set lossless [extract::lossless $runs]
check "c2" {[near [dict get $lossless c2] 6.6e-12 1e-6]}
check "feed term" {[near [dict get $lossless feed] 2.6e-5 1e-6]}
check "leak term" {[near [dict get $lossless leak] 5e-8 1e-3]}
set swapped [dict replace $truth gk -4.7e-5]
check "state term of the other sign" {[near [dict get [extract::lossy [synthetic $swapped]] state] -4.7e-5 1e-6]}
fails "no injection" {extract::lossy [list [lindex $runs 0]]}

# transconductance of a known ratio
set run [dict create a {{1 0} {0 2}} b {{3 0} {0 -6}}]
check "transconductance" {[near [extract::transconductance $run a b] 3 1e-12]}
check "transconductance reversed" {[near [extract::transconductance $run b a] [expr {1 / 3.0}] 1e-12]}
fails "zero in the sweep" {extract::transconductance [dict create a {{1 0}} b {{0 0}}] a b}
fails "empty sweep" {extract::transconductance [dict create a {} b {}] a b}

# slope factor against current
check "weak inversion" {[extract::inversion_factor 0] == 1.0}
check "inversion coefficient 2" {[near [extract::inversion_factor 2] 2.0 1e-12]}
set currents {1.0e-6 0.65e-6 1.35e-6}
set slopes {}
foreach current $currents {
    lappend slopes [expr {1.4 * [extract::inversion_factor [expr {0.04 * $current * 1e6}]]}]
}
check "inversion coefficient found" {[near [extract::inversion $currents $slopes] 0.04 1e-3]}
check "inversion in another order" {[near [extract::inversion [lreverse $currents] [lreverse $slopes]] 0.04 1e-3]}
check "flat slope is weak inversion" {[extract::inversion $currents {1.4 1.4 1.4}] < 1e-3}
check "falling slope is weak inversion" {[extract::inversion $currents {1.4 1.41 1.39}] == 0}
fails "slope missing" {extract::inversion $currents {1.4 1.4}}
fails "slope not a number" {extract::inversion $currents {1.4 x 1.4}}

# loop ratios from a known band-pass: with no leak, w0^2 = state feed / (tau1 tau2),
# Q = w0 tau1 / loss and the gain at f0 is input / loss
set tau1 515e-9
set tau2 266e-9
set omega [expr {sqrt(1.9 * 1.03 / ($tau1 * $tau2))}]
set q [expr {$omega * $tau1 / 0.88}]
set gain_db [expr {20 * log10(0.9 / 0.88)}]
set loop [extract::loop $tau1 $tau2 1.03 0 [expr {$omega / (2 * $pi)}] $q $gain_db]
check "loss ratio" {[near [dict get $loop loss_ratio] 0.88 1e-9]}
check "state ratio" {[near [dict get $loop state_ratio] 1.9 1e-9]}
check "input ratio" {[near [dict get $loop input_ratio] 0.9 1e-9]}
set leaky [extract::loop $tau1 $tau2 1.03 0.01 [expr {$omega / (2 * $pi)}] $q $gain_db]
check "a leak takes loss away" {[dict get $leaky loss_ratio] < [dict get $loop loss_ratio]}
fails "Q too high for the leak" {extract::loop $tau1 $tau2 1.03 0.5 600e3 50 0}
fails "f0 not a number" {extract::loop $tau1 $tau2 1.03 0 x 2 0}

# the core's parameters from the synthetic runs
set io 1.0e-6
set params [extract::core $runs $io 27 [dict create f0 [expr {$omega / (2 * $pi)}] q $q gain_db $gain_db] 0]
set slope [expr {$io / ([extract::thermal_voltage 27] * 2.5e-5)}]
check "thermal voltage" {[near [extract::thermal_voltage 27] 0.025865 1e-4]}
check "slope factor from the expander" {[near [dict get $params n] $slope 1e-9]}
check "tau1" {[near [dict get $params tau1] [expr {12e-12 / 2.5e-5}] 1e-6]}
check "feed ratio" {[near [dict get $params feed_ratio] [expr {2.6 / 2.5}] 1e-6]}
set inverted [extract::core $runs $io 27 [dict create f0 [expr {$omega / (2 * $pi)}] q $q gain_db $gain_db] 0.04]
check "weak-inversion slope under moderate inversion" {[near [dict get $inverted n] [expr {$slope / [extract::inversion_factor 0.04]}] 1e-9]}
set scaled [extract::core $runs $io 27 [dict create f0 [expr {$omega / (2 * $pi)}] q $q gain_db $gain_db] 0 1.25]
check "slope factor from an output of 1.25 units" {[near [dict get $scaled n] [expr {1.25 * $slope}] 1e-9]}
check "tau1 from an output of 1.25 units" {[near [dict get $scaled tau1] [expr {1.25 * 12e-12 / 2.5e-5}] 1e-6]}
fails "output ratio not a number" {extract::core $runs $io 27 {f0 6e5 q 2 gain_db 0} 0 x}
fails "no input run" {extract::core [lrange $runs 1 2] $io 27 {f0 6e5 q 2 gain_db 0} 0}

# dac law
set iref 1e-6
set currents [dict create 0 0.65e-6 32 [expr {(0.65 + 32 / 90.0) * 1e-6}] 63 1.35e-6]
set dac [extract::dac $currents $iref]
check "dac base" {[near [dict get $dac base] 0.65 1e-9]}
check "dac step" {[near [dict get $dac step] [expr {1 / 90.0}] 1e-9]}
check "dac on its line" {abs([dict get $dac code32_error_pct]) < 1e-6}
set short [dict create 0 0.65e-6 32 [expr {(0.65 + 16 / 90.0) * 1e-6}] 63 [expr {(0.65 + 47 / 90.0) * 1e-6}]]
check "bit 5 at half weight" {[near [dict get [extract::dac $short $iref] code32_error_pct] -9.62 1e-2]}
fails "code 32 missing" {extract::dac [dict create 0 1e-6 63 2e-6] $iref}
fails "no current" {extract::dac [dict create 0 0 32 1e-6 63 2e-6] $iref}
fails "falling dac" {extract::dac [dict create 0 2e-6 32 1.5e-6 63 1e-6] $iref}

# temperature laws
check "coefficient" {[near [extract::coefficient 0.99 1.0 1.01 10] 1e-3 1e-9]}
check "coefficient falling" {[near [extract::coefficient 1.01 1.0 0.99 10] -1e-3 1e-9]}
check "slope" {[near [extract::slope -0.01 0 0.01 10] 1e-3 1e-9]}
fails "coefficient around zero" {extract::coefficient -1 0 1 10}

# worst model error, in both orders
check "worst error last" {[near [extract::worst_error {400 600 800} {400 600 824}] [expr {100 * (1 - 800 / 824.0)}] 1e-9]}
check "worst error first" {[near [extract::worst_error {412 600 800} {400 600 800}] 3.0 1e-9]}
check "worst error of either sign" {[near [extract::worst_error {396 606 800} {400 600 800}] 1.0 1e-9]}
fails "codes missing" {extract::worst_error {400 600} {400 600 800}}
fails "f0 not a number" {extract::worst_error {400 nan 800} {400 600 800}}
fails "no codes" {extract::worst_error {} {}}

# drift, in both orders
check "drift below" {[near [extract::drift 594 600 603] 1.0 1e-9]}
check "drift above" {[near [extract::drift 597 600 606] 1.0 1e-9]}
fails "drift missing" {extract::drift 597 600 x}

# noise scale goes with power
check "noise scale" {[near [extract::noise_scale 2e-9 1e-9 1.0] 4.0 1e-12]}
check "noise scale down" {[near [extract::noise_scale 1e-9 2e-9 2.0] 0.5 1e-12]}
fails "no model noise" {extract::noise_scale 1e-9 0 1.0}

# response from the sweep's output
set text "peak                =  1.393212e-01 at=  6.074763e+05\nlow                 =  4.861098e+05\nhigh                =  7.587974e+05\n"
set response [sieve::peak $text test]
check "response f0" {[dict get $response f0] == 6.074763e+05}
check "response q" {[near [dict get $response q] [expr {6.074763e+05 / (7.587974e+05 - 4.861098e+05)}] 1e-12]}
check "response gain" {[dict get $response gain_db] == 1.393212e-01}
fails "no peak" {sieve::peak "low = 1\nhigh = 2\n" test}
fails "peak on the sweep's edge" {sieve::peak [string map {6.074763e+05 1.0e+05} $text] test}
fails "edges out of order" {sieve::peak [string map {4.861098e+05 8.0e+05} $text] test}
fails "no upper edge" {sieve::peak [join [lrange [split $text \n] 0 1] \n] test}

# the model's own response, with the design values: f0 = I_o sqrt(state feed / c1 c2) / (2 pi n U_T),
# Q = 2 and unity gain
set osdi [file join $sieve::root build model sieve_lock.osdi]
set dir [file join $sieve::root build tests model]
file mkdir $dir
file copy -force [file join $sieve::root .spiceinit] $dir
set run [dict create dir $dir]
proc model_run {run osdi label parameters} {
    set deck "sieve-lock model test\n.temp 27\n.model fitted sieve_lock $parameters\nnfilter iin iout fitted\n"
    append deck "iac 0 iin dc 0 ac 1\nvload iout 0 0\n.control\npre_osdi $osdi\n"
    append deck [join [sieve::sweep] \n] "\n.endc\n.end\n"
    return [sieve::peak [sieve::ngspice $run $label $deck] $label]
}
if {![file exists $osdi]} {
    incr failed
    puts "FAIL: $osdi is missing: run make model"
} else {
    set io [expr {1e-6 * (0.65 + 32 / 90.0)}]
    set expected [expr {$io / (2 * $pi * 1.3 * [extract::thermal_voltage 27]) * sqrt(2.0 / (15.8e-12 * 0.955 * 7.9e-12 * 0.955))}]
    set design [model_run $run $osdi design code=32]
    check "model f0 [dict get $design f0] against $expected" {[near [dict get $design f0] $expected 2e-3]}
    check "model q" {[near [dict get $design q] 2.0 5e-3]}
    check "model gain" {abs([dict get $design gain_db]) < 0.01}
    set doubled [model_run $run $osdi doubled "code=32 state_ratio=4 loss_ratio=1"]
    check "state ratio raises f0 by its root" {[near [dict get $doubled f0] [expr {$expected * sqrt(2)}] 3e-3]}
    set slow [model_run $run $osdi slow "code=0"]
    check "code 0 f0" {[near [dict get $slow f0] [expr {$expected * 0.65 / (0.65 + 32 / 90.0)}] 3e-3]}
    set lossy [model_run $run $osdi lossy "code=32 loss_ratio=2 input_ratio=2"]
    check "loss ratio halves q" {[near [dict get $lossy q] 1.0 5e-3] && abs([dict get $lossy gain_db]) < 0.01}
}

summary
