source [file join [file dirname [info script]] .. lib sieve.tcl]

set run [sieve::setup core/terms]
set code [expr {[llength $argv] ? [lindex $argv 0] : 32}]
set iref [sieve::iref [dict get $run temp] [dict get $run iref_scale]]

# integrators on the bias block, every state held at vref with an ac source in series;
# each admittance is the current the cell drives into a node, over the unit's gm
set deck [sieve::preamble $run "integrator admittances at 600 khz, code $code"]
regsub -all {(?n)^\.include .*(core|sieve_lock)\.spice"$} $deck "" deck
append deck [join [list \
    "vsupply vdd 0 [dict get $run vdd]" \
    "iio vbp 0 dc [expr {$iref * (0.65 + $code / 90.0)}]" \
    "xbias vdd 0 vbp vref vbn vcasc itone bias" \
    "e0 s0 0 vref 0 1" "vac0 v0 s0 dc 0 ac 0" \
    "e1 s1 0 vref 0 1" "vac1 v1 s1 dc 0 ac 0" \
    "e2 s2 0 vref 0 1" "vac2 v2 s2 dc 0 ac 0" \
    "xlossy vdd 0 v0 v1 v2 vref vbp vbn vcasc integ_lossy" \
    "e3 s3 0 vref 0 1" "vac3 l1 s3 dc 0 ac 0" \
    "e4 s4 0 vref 0 1" "vac4 l2 s4 dc 0 ac 0" \
    "xlossless vdd 0 l1 l2 vref vbp vcasc vbn integ_lossless" \
    ".control" \
    "op" \
    "let unit = @m.xlossy.xref.msky130_fd_pr__nfet_01v8\[gm\]" \
    "alter @vac0\[acmag\]=1" "ac lin 1 600k 600k" \
    "let y10 = i(vac1) / op1.unit" \
    "alter @vac0\[acmag\]=0" "alter @vac1\[acmag\]=1" "alter @vac3\[acmag\]=1" "ac lin 1 600k 600k" \
    "let y11 = -i(vac1) / op1.unit" "let y21 = i(vac4) / op1.unit" \
    "alter @vac1\[acmag\]=0" "alter @vac3\[acmag\]=0" "alter @vac2\[acmag\]=1" "alter @vac4\[acmag\]=1" "ac lin 1 600k 600k" \
    "let y12 = i(vac1) / op1.unit" "let y22 = -i(vac4) / op1.unit" \
    ] \n]\n
foreach {name plot} {y10 ac1 y11 ac2 y21 ac2 y12 ac3 y22 ac3} {
    append deck "let ${name}_re = real($plot.$name)\nlet ${name}_im = imag($plot.$name)\nprint ${name}_re ${name}_im\n"
}
append deck ".endc\n.end\n"
set values [sieve::values [sieve::ngspice $run terms_$code $deck]]

# ideal: y10 = 1, y11 = 1 + j w c1 / gm, y12 = -2, y21 = 1, y22 = j w c2 / gm
set pi [expr {acos(-1)}]
foreach {name ideal} {y10 0 y11 {} y12 180 y21 0 y22 {}} {
    set re [sieve::value $values ${name}_re]
    set im [sieve::value $values ${name}_im]
    sieve::emit ${name}_real $re
    if {$ideal ne ""} {
        set angle [expr {atan2($im, $re) * 180 / $pi}]
        if {$ideal == 180} {
            set angle [expr {$angle > 0 ? $angle - 180 : $angle + 180}]
        }
        sieve::emit ${name}_phase_error_deg $angle
    } else {
        sieve::emit ${name}_imag $im
    }
}
