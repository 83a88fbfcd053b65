source [file join [file dirname [info script]] .. benches lib sieve.tcl]
source [file join $sieve::root model extract.tcl]

set parameters_file [expr {[llength $argv] ? [lindex $argv 0] \
    : [file join $sieve::root build records bench spec model tt sieve_lock.params]}]
set osdi [file join $sieve::root build model sieve_lock.osdi]
set source [file join $sieve::root model sieve_lock.va]
foreach {path hint} [list $parameters_file "run make records" $osdi "run make model"] {
    if {![file exists $path]} {
        error "$path is missing: $hint"
    }
}
if {[file mtime $osdi] < [file mtime $source]} {
    error "$osdi is older than its source: run make model"
}

set dir [file join $sieve::root build records]
file mkdir $dir
file copy -force [file join $sieve::root .spiceinit] $dir
set run [dict create dir $dir]
set nominal [sieve::values [sieve::read_file $parameters_file]]
set temp [dict get $nominal tnom_c]
set draws 300
set seed 1
set sigma_f0 0.039
set sigma_q 0.058

proc card {name parameters code} {
    set text ".model $name sieve_lock code=$code"
    dict for {key value} $parameters {
        append text "\n+ $key=[format %.10g $value]"
    }
    return $text
}

# phase at 600 kHz of every code at once, one instance a code
proc phases {run parameters temp label} {
    set deck "sieve-lock model, phase at 600 kHz of every code\n.temp $temp\n"
    set lines {}
    for {set code 0} {$code < 64} {incr code} {
        append deck [card fitted$code $parameters $code] \n
        append deck "nfilter$code iin$code iout$code fitted$code\niac$code 0 iin$code dc 0 ac 1\nvload$code iout$code 0 0\n"
        lappend lines "let re$code = real(i(vload$code))" "let im$code = imag(i(vload$code))" "print re$code im$code"
    }
    append deck ".control\npre_osdi $::osdi\nac lin 1 600k 600k\n" [join $lines \n] "\n.endc\n.end\n"
    set values [sieve::values [sieve::ngspice $run phases_$label $deck]]
    set result {}
    for {set code 0} {$code < 64} {incr code} {
        # i(vload) carries the sunk output with its sign reversed
        set re [expr {-[sieve::value $values re$code]}]
        set im [expr {-[sieve::value $values im$code]}]
        lappend result [expr {atan2($im, $re) * 180 / acos(-1)}]
    }
    return $result
}

# the SAR's rule: from code 32, keep each trial bit unless the output leads at 600 kHz
proc search {phases} {
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[lindex $phases $trial] <= 0} {
            set code $trial
        }
    }
    return $code
}

proc response {run parameters temp code label} {
    set deck "sieve-lock model, code $code\n.temp $temp\n[card fitted $parameters $code]\n"
    append deck "nfilter iin iout fitted\niac 0 iin dc 0 ac 1\nvload iout 0 0\n.control\npre_osdi $::osdi\n"
    append deck [join [sieve::sweep 20000] \n] "\n.endc\n.end\n"
    return [sieve::peak [sieve::ngspice $run response_$label $deck] $label]
}

proc gaussian {} {
    set u [expr {1.0 - rand()}]
    set v [expr {rand()}]
    return [expr {sqrt(-2 * log($u)) * cos(2 * acos(-1) * $v)}]
}

set results [dict create]

# calibration over drawn parameters
expr {srand($seed)}
set rows [list "sample,f0_scale,q_scale,precal_f0_khz,code,f0_khz,q"]
set codes {}
set qs {}
set f0s {}
set precal {}
set outside 0
set rails 0
for {set sample 0} {$sample < $draws} {incr sample} {
    set f0_scale [expr {1 + $sigma_f0 * [gaussian]}]
    set q_scale [expr {1 + $sigma_q * [gaussian]}]
    set drawn $nominal
    # f0 goes as 1 / sqrt(C1 C2) and Q as 1 / loss
    foreach name {c1 c2} {
        dict set drawn $name [expr {[dict get $nominal $name] / $f0_scale}]
    }
    dict set drawn loss_ratio [expr {[dict get $nominal loss_ratio] / $q_scale}]
    set code [search [phases $run $drawn $temp draw]]
    set before [response $run $drawn $temp 32 draw_reset]
    set after [response $run $drawn $temp $code draw]
    lappend codes $code
    lappend f0s [expr {[dict get $after f0] / 1e3}]
    lappend qs [dict get $after q]
    lappend precal [expr {([dict get $before f0] / 600e3 - 1) * 100}]
    if {abs([dict get $after f0] - 600e3) > 24e3} {
        incr outside
    }
    if {$code == 0 || $code == 63} {
        incr rails
    }
    lappend rows [format "%d,%.5f,%.5f,%.3f,%d,%.3f,%.4f" $sample $f0_scale $q_scale \
        [expr {[dict get $before f0] / 1e3}] $code [expr {[dict get $after f0] / 1e3}] [dict get $after q]]
}
sieve::write_file [file join $dir calibration.csv] [join $rows \n]\n

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $mean [expr {sqrt($sum / ($count - 1))}]]
}
lassign [statistics $precal] low high mean sigma
dict set results draws_precal_error_sigma_pct $sigma
lassign [statistics $codes] low high mean sigma
dict set results draws_code_min $low
dict set results draws_code_max $high
lassign [statistics $f0s] low high mean sigma
dict set results draws_f0_min_khz $low
dict set results draws_f0_max_khz $high
dict set results draws_f0_mean_khz $mean
dict set results draws_f0_sigma_khz $sigma
lassign [statistics $qs] low high
dict set results draws_q_min $low
dict set results draws_q_max $high
dict set results draws_outside_576_624 $outside
dict set results draws_at_code_0_or_63 $rails
dict set results draws $draws

# calibration over temperature, and the code found at the corner's temperature held
set frozen [search [phases $run $nominal $temp nominal]]
dict set results frozen_code $frozen
set rows [list "temp_c,code,f0_khz,f0_frozen_khz"]
set calibrated {}
set held {}
for {set step 0} {$step <= 8} {incr step} {
    set local [expr {-10 + 10 * $step}]
    set code [search [phases $run $nominal $local temp_$local]]
    set after [dict get [response $run $nominal $local $code temp_$local] f0]
    set kept [dict get [response $run $nominal $local $frozen temp_frozen_$local] f0]
    lappend calibrated [expr {$after / 1e3}]
    lappend held [expr {$kept / 1e3}]
    lappend rows [format "%g,%d,%.3f,%.3f" $local $code [expr {$after / 1e3}] [expr {$kept / 1e3}]]
}
sieve::write_file [file join $dir temperature.csv] [join $rows \n]\n
lassign [statistics $calibrated] low high
dict set results temperature_f0_min_khz $low
dict set results temperature_f0_max_khz $high
lassign [statistics $held] low high
dict set results frozen_f0_min_khz $low
dict set results frozen_f0_max_khz $high

# long output spectrum for a 0.5 uA-peak input at 600 kHz, at the code the search finds
set deck "sieve-lock model, output spectrum\n.temp $temp\n[card fitted $nominal $frozen]\n"
append deck "nfilter iin iout fitted\nisine 0 iin dc 0 sin(0 0.5u 600k)\nvload iout 0 0\nhsense out 0 vload 1\n"
append deck [join [list ".control" "pre_osdi $osdi" "tran 5n 1.1m 0.1m 5n" "linearize v(out)" \
    "fourier 600k v(out)" "set specwindow=blackman" "fft v(out)" "let db_out = db(mag(v(out)))" \
    "set wr_singlescale" "wrdata spectrum.txt db_out" ".endc" ".end"] \n]\n
set text [sieve::ngspice $run spectrum $deck]
dict set results spectrum_thd_pct [sieve::thd_percent $text]

# harmonics 2 to 5 relative to the carrier, each the largest bin within 3 kHz of it
set spectrum {}
foreach line [split [string trim [sieve::read_file [file join $dir spectrum.txt]]] \n] {
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
        error "unreadable line in the spectrum: $line"
    }
    lappend spectrum $line
}
set levels {}
for {set harmonic 1} {$harmonic <= 5} {incr harmonic} {
    set level -1e9
    foreach line $spectrum {
        lassign $line frequency value
        if {abs($frequency - $harmonic * 600e3) <= 3e3} {
            set level [expr {max($level, $value)}]
        }
    }
    if {$level < -1e8} {
        error "the spectrum has no bin near harmonic $harmonic"
    }
    lappend levels $level
}
for {set harmonic 2} {$harmonic <= 5} {incr harmonic} {
    dict set results spectrum_harmonic${harmonic}_dbc [expr {[lindex $levels $harmonic-1] - [lindex $levels 0]}]
}

set text ""
dict for {name value} $results {
    append text [format "%s = %.6g\n" $name $value]
}
sieve::write_file [file join $dir records.txt] $text
puts -nonewline $text
