#!/usr/bin/env tclsh
# usage: plots.tcl ?signoff_run_folder?
# Takes each corner's calibrated code and search path from the tune bench of a sign-off run and
# the model's f0 against code from its model bench, simulates the curves at those codes and
# draws the datasheet's PNGs into doc/.

source [file join [file dirname [info script]] .. lib sieve.tcl]

set root $sieve::root
set signoff_dir [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff sieve_lock]}]]
set out [file join $root build plots]
set doc [file join $root doc]
set corners {tt slow fast}

foreach tool {gnuplot signoff} {
    if {[auto_execok $tool] eq ""} {
        error "$tool not found"
    }
}

# code and search path of one corner, from the tune bench's log
proc tune_result {signoff_dir corner} {
    set logs [glob -nocomplain -directory $signoff_dir -- spec/tune/$corner/command.log]
    if {[llength $logs] != 1} {
        error "no tune log for $corner under $signoff_dir"
    }
    set values [sieve::values [sieve::read_file [lindex $logs 0]]]
    set path {}
    foreach index {0 1 2 3 4 5 6} {
        lappend path [sieve::value $values path_$index]
    }
    return [dict create code [expr {int([sieve::value $values code])}] path $path \
        f0_khz [sieve::value $values f0_khz]]
}

# curves at each corner's calibrated code
set results [dict create]
foreach corner $corners {
    set result [tune_result $signoff_dir $corner]
    dict set results $corner $result
    set env(SIEVE_CODE) [dict get $result code]
    set log [file join $out $corner.log]
    file mkdir $out
    if {[catch {exec signoff sim [file join $root benches plots plots.toml] curves --corner $corner \
            --samples 0 -j 1 --out [file join $out $corner] > $log 2>@1} message]} {
        error "curves at $corner failed: $message (see $log)"
    }
    dict set results $corner data [file join $out $corner spec curves $corner]
}

proc data {results corner name} {
    set path [file join [dict get $results $corner data] $name]
    if {![file exists $path]} {
        error "$path is missing"
    }
    return $path
}

proc gnuplot {script} {
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    close $channel
}

set head "set terminal pngcairo size 640,400 font 'sans,10'\nset tmargin 2\nset grid\nset key top right\n"
set stamp "set label 1 'make plots (benches/plots/plots.tcl), extracted core' at screen 0.01,0.975 font 'sans,7'\n"

# response
set plots {}
foreach corner $corners {
    lappend plots "'[data $results $corner response.dat]' using (\$1/1e3):2 with lines lw 2 title '$corner, code [dict get $results $corner code]'"
}
gnuplot "$head$stamp
set output '[file join $doc response.png]'
set logscale x
set xlabel 'frequency (kHz)'
set xrange \[100:4000\]
set ylabel 'current gain (dB)'
set yrange \[-30:5\]
plot [join $plots {, }]"

# noise density
set plots {}
foreach corner {tt slow} {
    lappend plots "'[data $results $corner noise.dat]' using (\$1/1e3):(\$2*1e12) with lines lw 2 title '$corner, code [dict get $results $corner code]'"
}
gnuplot "$head$stamp
set output '[file join $doc noise.png]'
set logscale x
set xlabel 'frequency (kHz)'
set xrange \[100:4000\]
set ylabel 'output noise current (pA/rtHz)'
set arrow from 300,graph 0 to 300,graph 1 nohead dt 2
set arrow from 1200,graph 0 to 1200,graph 1 nohead dt 2
plot [join $plots {, }]"

# distortion
gnuplot "$head$stamp
set output '[file join $doc thd.png]'
set xlabel 'input amplitude at 600 kHz (uA peak)'
set ylabel 'THD (%)'
set key top left
set arrow from graph 0,first 1 to graph 1,first 1 nohead dt 2
plot '[data $results tt thd.dat]' using 1:2 with linespoints lw 2 title 'tt, code [dict get $results tt code]'"

# f0 against code
set plots {}
foreach corner $corners {
    set model [file join $signoff_dir spec model $corner model_f0_code.dat]
    if {![file exists $model]} {
        error "$model is missing"
    }
    lappend plots "'[data $results $corner f0_code.dat]' using 1:2 with points pt 7 ps 0.8 title 'transistors, $corner'"
    lappend plots "'$model' using 1:2 with lines lw 2 title 'model, $corner'"
}
gnuplot "$head$stamp
set output '[file join $doc f0_code.png]'
set xlabel 'DAC code'
set ylabel 'f0 (kHz)'
set key top left
set xrange \[0:63\]
set arrow from graph 0,first 600 to graph 1,first 600 nohead dt 2
plot [join $plots {, }]"

# the search
set path_file [file join $out path.dat]
set channel [open $path_file w]
# the final code is written twice, so that its step is drawn as wide as the others
foreach index {0 1 2 3 4 5 6 7} {
    set row [list $index]
    foreach corner $corners {
        lappend row [lindex [dict get $results $corner path] [expr {min($index, 6)}]]
    }
    puts $channel $row
}
close $channel
set plots {}
set column 2
foreach corner $corners {
    lappend plots "'$path_file' using 1:$column with steps lw 2 title '$corner, ends at [dict get $results $corner code]'"
    incr column
}
gnuplot "$head
set label 1 'make plots (benches/plots/plots.tcl), tune bench of the sign-off run' at screen 0.01,0.975 font 'sans,7'
set output '[file join $doc calibration.png]'
set xlabel 'decisions taken'
set ylabel 'DAC code'
set key bottom right
set xrange \[0:7\]
set yrange \[0:64\]
set xtics 1
plot [join $plots {, }]"

foreach corner $corners {
    puts "$corner: code [dict get $results $corner code], f0 [dict get $results $corner f0_khz] kHz"
}
