source [file join [file dirname [info script]] lib sieve.tcl]

set run [sieve::setup layout/bench]
set target 600e3

# gain peak and -3 dB points of the core at one code
proc response {run code} {
    set deck [sieve::core_deck $run $code "sieve-lock core alone, code $code"]
    append deck [join [list ".control" "set num_threads=1" {*}[sieve::sweep] ".endc" ".end"] \n]\n
    set text [sieve::ngspice $run code_$code $deck]
    return [dict merge [dict create code $code] [sieve::peak $text "code $code"]]
}

set best [sieve::nearest_code $target [list response $run]]

sieve::emit code [dict get $best code]
sieve::emit f0_khz [expr {[dict get $best f0] / 1e3}]
sieve::emit q [dict get $best q]
sieve::emit gain_db [dict get $best gain_db]
