source [file join [file dirname [info script]] lib sieve.tcl]

set run [sieve::setup layout/bench]
set target 600e3

# source impedance, reference and next stage as the whole-circuit bench has them
proc surroundings {run} {
    set lines {}
    foreach line [split [sieve::top $run] \n] {
        if {[lindex $line 0] in {vss iref riref ciref rirefwire rin cin vload vnext xnext}} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 10} {
        error "the whole-circuit bench's surroundings changed: [llength $lines] of 10 lines found"
    }
    return [join $lines \n]\n
}

# gain peak and -3 dB points of the core at one code, digital ports held
proc response {run code} {
    set vdd [dict get $run vdd]
    set deck "sieve-lock core alone, code $code\n"
    append deck ".include \"[dict get $run header]\"\n.include \"[dict get $run netlist]\"\n"
    append deck [join [sieve::schematics $run {core bias dac readout}] \n]\n [surroundings $run]

    # The calibration path is off, so the tone current and the sampled nodes only get a 1 Gohm leak
    # that keeps the operating point defined.
    append deck [join [list \
        "vsupply vdd 0 $vdd" \
        "vcal_en cal_en 0 0" \
        "vsample sample 0 0" \
        "xdac vdd vss iref [sieve::bits code 6] vbp dac" \
        "xbias vdd vss vbp vref vbn vcasc itone bias" \
        "xcore vdd vss iin v0 iout icopy vref vbp vbn vcasc cal_en cal_en core" \
        "xreadout vdd vss icopy vr vf sample sample cal_en readout" \
        "ritone itone vdd 1g" \
        "rvr vr vss 1g" \
        "rvf vf vss 1g" \
        "iac 0 iin dc 0 ac 1"] \n]\n
    for {set bit 0} {$bit < 6} {incr bit} {
        append deck "vcode$bit code$bit 0 [expr {(($code >> $bit) & 1) ? $vdd : 0}]\n"
    }
    append deck [join {
        ".control"
        "set num_threads=1"
        "ac dec 2000 100k 4meg"
        "let gain = db(mag(i(vload)))"
        "meas ac peak max gain"
        "let edge = peak - 3.0103"
        "meas ac low when gain=edge rise=1"
        "meas ac high when gain=edge fall=last"
        ".endc"
        ".end"
    } \n]\n
    set text [sieve::ngspice $run code_$code $deck]
    if {![regexp {(?m)^peak\s*=\s*(\S+)\s+at=\s*(\S+)} $text -> peak centre]} {
        error "code $code: no gain peak in the sweep"
    }
    if {$centre < 110e3 || $centre > 3.6e6} {
        error "code $code: the gain peak at $centre Hz lies on the edge of the sweep"
    }
    set values [sieve::values $text]
    set low [sieve::value $values low]
    set high [sieve::value $values high]
    if {!($high > $low)} {
        error "code $code: -3 dB points out of order ($low, $high)"
    }
    return [dict create code $code f0 $centre gain_db $peak q [expr {$centre / ($high - $low)}]]
}

set best [sieve::nearest_code $target [list response $run]]

sieve::emit code [dict get $best code]
sieve::emit f0_khz [expr {[dict get $best f0] / 1e3}]
sieve::emit q [dict get $best q]
sieve::emit gain_db [dict get $best gain_db]
