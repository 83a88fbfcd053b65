source [file join [file dirname [info script]] .. lib sieve.tcl]

set run [sieve::setup plots]
set dir [dict get $run dir]
if {![info exists env(SIEVE_CODE)] || ![string is integer -strict $env(SIEVE_CODE)]
    || $env(SIEVE_CODE) < 0 || $env(SIEVE_CODE) > 63} {
    error "SIEVE_CODE must hold the code to plot, 0 to 63"
}
set code $env(SIEVE_CODE)

proc run_deck {run name code lines {extra ""}} {
    set deck [sieve::core_deck $run $code "sieve-lock curves, $name"]
    append deck "hsense out 0 vload 1\n" $extra
    append deck [join [list ".control" "set num_threads=1" {*}$lines ".endc" ".end"] \n]\n
    return [sieve::ngspice $run $name $deck]
}

# columns of numbers, or the file is no curve
proc check_data {path columns} {
    set rows 0
    foreach line [split [sieve::read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $columns} {
            error "$path: line with [llength $line] columns: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path: not a number: $value"
            }
        }
        incr rows
    }
    if {$rows < 10} {
        error "$path holds $rows points"
    }
    return $rows
}

# response at the code
# wrdata writes the sweep variable before each vector, so four columns for two vectors
set text [run_deck $run response $code [list {*}[sieve::sweep] \
    "ac dec 100 100k 4meg" \
    "let gain_db = db(mag(i(vload)))" \
    "let phase_deg = 180 / pi * cph(i(vload))" \
    "wrdata response.dat gain_db phase_deg"]]
set peak [sieve::peak $text response]
check_data [file join $dir response.dat] 4
sieve::emit f0_khz [expr {[dict get $peak f0] / 1e3}]
sieve::emit q [dict get $peak q]
sieve::emit gain_db [dict get $peak gain_db]

# output noise density at the code
run_deck $run noise $code [list \
    "noise v(out) iac dec 50 100k 4meg" \
    "setplot noise1" \
    "wrdata noise.dat onoise_spectrum"]
check_data [file join $dir noise.dat] 2

# f0 against code
set channel [open [file join $dir f0_code.dat] w]
foreach trial {0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63} {
    set result [sieve::peak [run_deck $run code_$trial $trial [sieve::sweep]] "code $trial"]
    puts $channel [format "%d %.4f %.4f" $trial [expr {[dict get $result f0] / 1e3}] [dict get $result q]]
}
close $channel
check_data [file join $dir f0_code.dat] 3

# distortion against amplitude, at typical only since each point is a transient
if {[dict get $run corner] eq "tt"} {
    set channel [open [file join $dir thd.dat] w]
    foreach amplitude {0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0} {
        set text [run_deck $run thd_$amplitude $code [list "tran 2n 25u 0 5n" "fourier 600k v(out)"] \
            "isine 0 iin dc 0 sin(0 ${amplitude}u 600k)\n"]
        puts $channel [format "%.2f %.4f" $amplitude [sieve::thd_percent $text]]
    }
    close $channel
}

sieve::emit code $code
