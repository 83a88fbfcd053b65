namespace eval extract {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

proc extract::thermal_voltage {temp_c} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp_c + 273.15) / $charge}]
}

# complex numbers as {re im}
proc extract::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc extract::over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {double($br) * $br + double($bi) * $bi}]
    if {$norm == 0} {
        error "division by a zero complex number"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc extract::magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# a table that ngspice's wrdata writes with wr_singlescale and wr_vecnames: the frequency,
# then the real and imaginary part of each vector
proc extract::table {text vectors} {
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] < 2} {
        error "the table has no rows"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [list frequency]
    foreach vector $vectors {
        lappend expected $vector $vector
    }
    if {[string tolower $header] ne [string tolower $expected]} {
        error "the table's columns are $header, not $expected"
    }
    set result [dict create frequency {}]
    foreach vector $vectors {
        dict set result $vector {}
    }
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "row with [llength $fields] of [llength $expected] columns: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string tolower $field] in {nan inf -inf}} {
                error "not a number in the table: $field"
            }
        }
        dict lappend result frequency [lindex $fields 0]
        set index 1
        foreach vector $vectors {
            dict lappend result $vector [lrange $fields $index [expr {$index + 1}]]
            incr index 2
        }
    }
    return $result
}

# least squares by the normal equations, Gaussian elimination with partial pivoting
proc extract::solve {rows rhs} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count || [llength $rows] != [llength $rhs]} {
        error "[llength $rows] equations for $count unknowns"
    }
    # columns scaled to unit norm, since capacitances and conductances differ by many decades
    set scales {}
    for {set j 0} {$j < $count} {incr j} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + pow([lindex $row $j], 2)}]
        }
        if {$sum == 0} {
            error "unknown $j does not appear in any equation"
        }
        lappend scales [expr {sqrt($sum)}]
    }
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line [expr {$sum / ([lindex $scales $i] * [lindex $scales $j])}]
        }
        set sum 0.0
        foreach row $rows value $rhs {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line [expr {$sum / [lindex $scales $i]}]
        lappend matrix $line
    }
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "the equations do not determine unknown $column"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {[lindex $matrix $i $count] / [lindex $matrix $i $i] / [lindex $scales $i]}]
    }
    return $result
}

# Kirchhoff's law at a state node over every run and frequency: s C v + sum of g_j u_j = injected,
# where each term is a node voltage with its sign; returns C and the g_j
proc extract::node {runs state terms injection} {
    set rows {}
    set rhs {}
    foreach run $runs {
        set injected [dict get $run $injection]
        set frequencies [dict get $run frequency]
        for {set index 0} {$index < [llength $frequencies]} {incr index} {
            set omega [expr {2 * acos(-1) * [lindex $frequencies $index]}]
            lassign [lindex [dict get $run $state] $index] re im
            set row_re [list [expr {-$omega * $im}]]
            set row_im [list [expr {$omega * $re}]]
            foreach {sign vector} $terms {
                lassign [lindex [dict get $run $vector] $index] re im
                lappend row_re [expr {$sign * $re}]
                lappend row_im [expr {$sign * $im}]
            }
            lappend rows $row_re $row_im
            lappend rhs $injected 0.0
        }
    }
    return [solve $rows $rhs]
}

# C1 dv1/dt = ga v0 - gl v1 - gk v2 + injected
proc extract::lossy {runs} {
    lassign [node $runs v1 {-1 v0 1 v1 1 v2} inject1] c1 input loss state
    return [dict create c1 $c1 input $input loss $loss state $state]
}

# C2 dv2/dt = gb v1 - gd v2 + injected
proc extract::lossless {runs} {
    lassign [node $runs v2 {-1 v1 1 v2} inject2] c2 feed leak
    return [dict create c2 $c2 feed $feed leak $leak]
}

# geometric mean of the magnitudes of a complex list
proc extract::mean_magnitude {values} {
    set sum 0.0
    foreach value $values {
        set size [magnitude $value]
        if {!($size > 0)} {
            error "zero in a magnitude mean"
        }
        set sum [expr {$sum + log($size)}]
    }
    if {![llength $values]} {
        error "no points for a magnitude mean"
    }
    return [expr {exp($sum / [llength $values])}]
}

# transconductance |to / from| over the sweep, as a geometric mean
proc extract::transconductance {run from to} {
    set ratios {}
    foreach a [dict get $run $from] b [dict get $run $to] {
        lappend ratios [over $b $a]
    }
    return [mean_magnitude $ratios]
}

# weak-inversion slope factor over its value at inversion coefficient ic
proc extract::inversion_factor {ic} {
    return [expr {(1 + sqrt(1 + 4 * $ic)) / 2}]
}

# inversion coefficient per microampere of I_o that makes the slope factor follow I_o as
# measured: currents and slopes are lists at several codes, the first being the reference
proc extract::inversion {currents slopes} {
    if {[llength $currents] != [llength $slopes] || [llength $currents] < 2} {
        error "[llength $currents] currents and [llength $slopes] slope factors"
    }
    foreach value [concat $currents $slopes] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "not a positive number: $value"
        }
    }
    set reference_current [lindex $currents 0]
    set reference_slope [lindex $slopes 0]
    set cost {{ic currents slopes reference_current reference_slope} {
        set sum 0.0
        foreach current $currents slope $slopes {
            set model [expr {[extract::inversion_factor [expr {$ic * $current * 1e6}]] \
                / [extract::inversion_factor [expr {$ic * $reference_current * 1e6}]]}]
            set sum [expr {$sum + pow($model - double($slope) / $reference_slope, 2)}]
        }
        return $sum
    }}
    set best 0.0
    set best_cost [apply $cost 0.0 $currents $slopes $reference_current $reference_slope]
    for {set index 0} {$index <= 120} {incr index} {
        set ic [expr {1e-4 * pow(10, $index / 30.0)}]
        set value [apply $cost $ic $currents $slopes $reference_current $reference_slope]
        if {$value < $best_cost} {
            set best $ic
            set best_cost $value
        }
    }
    if {$best == 0} {
        return 0.0
    }
    set low [expr {$best / pow(10, 1 / 30.0)}]
    set high [expr {$best * pow(10, 1 / 30.0)}]
    for {set index 0} {$index < 60} {incr index} {
        set left [expr {$low + ($high - $low) * 0.381966}]
        set right [expr {$high - ($high - $low) * 0.381966}]
        if {[apply $cost $left $currents $slopes $reference_current $reference_slope] < [apply $cost $right $currents $slopes $reference_current $reference_slope]} {
            set high $right
        } else {
            set low $left
        }
    }
    return [expr {($low + $high) / 2}]
}

# The loop ratios that give the core's own f0, Q and gain at the code, with tau1 = C1 / gm and
# tau2 = C2 / gm from the state nodes. For the loop
#   v1 (loss + s tau1) = input v0 - state v2,  v2 (leak + s tau2) = feed v1
# w0^2 = (loss leak + state feed) / (tau1 tau2), w0 / Q = loss / tau1 + leak / tau2, and at w0
# the gain is input |leak + j w0 tau2| / (w0 (loss tau2 + leak tau1)).
proc extract::loop {tau1 tau2 feed leak f0 q gain_db} {
    foreach value [list $tau1 $tau2 $feed $f0 $q] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "not a positive number: $value"
        }
    }
    set omega [expr {2 * acos(-1) * $f0}]
    set loss [expr {$tau1 * ($omega / $q - $leak / $tau2)}]
    set state [expr {($omega * $omega * $tau1 * $tau2 - $loss * $leak) / $feed}]
    if {!($loss > 0) || !($state > 0)} {
        error "no loop with f0 $f0 and Q $q for tau1 $tau1 and tau2 $tau2"
    }
    set gain [expr {pow(10, $gain_db / 20.0)}]
    set input [expr {$gain * $omega * ($loss * $tau2 + $leak * $tau1) / hypot($leak, $omega * $tau2)}]
    return [dict create loss_ratio $loss state_ratio $state input_ratio $input]
}

# the model's parameters at one temperature, from the three runs of the core at code 32 with
# I_o the DAC's current there, the core's response there and the inversion coefficient; the
# expander's output device is output_ratio units against the state's one, so its
# transconductance is that many times the state's
proc extract::core {runs io temp_c response inversion {output_ratio 1}} {
    set excited {}
    foreach run $runs {
        if {[dict get $run input] != 0} {
            set excited $run
        }
    }
    if {$excited eq ""} {
        error "no run excited at the input"
    }
    if {![string is double -strict $output_ratio] || !($output_ratio > 0)} {
        error "output ratio is not a positive number: $output_ratio"
    }
    set gm [expr {[transconductance $excited v1 out] / $output_ratio}]
    set lossy [lossy $runs]
    set lossless [lossless $runs]
    set slope [expr {$io / ([thermal_voltage $temp_c] * $gm)}]
    set n [expr {$slope / [inversion_factor [expr {$inversion * $io * 1e6}]]}]
    set tau1 [expr {[dict get $lossy c1] / $gm}]
    set tau2 [expr {[dict get $lossless c2] / $gm}]
    set feed [expr {[dict get $lossless feed] / $gm}]
    set leak [expr {[dict get $lossless leak] / $gm}]
    set loop [loop $tau1 $tau2 $feed $leak [dict get $response f0] [dict get $response q] [dict get $response gain_db]]
    return [dict merge [dict create n $n slope $slope c1 [dict get $lossy c1] c2 [dict get $lossless c2] \
        feed_ratio $feed leak_ratio $leak tau1 $tau1 tau2 $tau2 expander_gm $gm] $loop]
}

# base and step from codes 0 and 63, in units of I_ref, and the miss at code 32 in percent
proc extract::dac {currents iref} {
    foreach code {0 32 63} {
        if {![dict exists $currents $code] || !([dict get $currents $code] > 0)} {
            error "no DAC current at code $code"
        }
    }
    set base [expr {double([dict get $currents 0]) / $iref}]
    set step [expr {([dict get $currents 63] - [dict get $currents 0]) / 63.0 / $iref}]
    if {!($step > 0)} {
        error "the DAC current does not rise with the code"
    }
    set predicted [expr {$iref * ($base + 32 * $step)}]
    return [dict create base $base step $step code32_error_pct [expr {100.0 * (double([dict get $currents 32]) / $predicted - 1)}]]
}

# relative temperature coefficient per kelvin from values span kelvin below and above
proc extract::coefficient {below centre above span} {
    if {$centre == 0} {
        error "no relative coefficient around zero"
    }
    return [expr {($above - $below) / (2.0 * $span * $centre)}]
}

proc extract::slope {below centre above span} {
    return [expr {($above - $below) / (2.0 * $span)}]
}

# worst |model / transistors - 1| in percent over paired f0 lists
proc extract::worst_error {model transistors} {
    if {[llength $model] != [llength $transistors] || ![llength $model]} {
        error "[llength $model] model and [llength $transistors] transistor values"
    }
    set worst 0.0
    foreach m $model t $transistors {
        if {![string is double -strict $m] || ![string is double -strict $t] || !($m > 0) || !($t > 0)} {
            error "f0 is no positive number: $m, $t"
        }
        set error [expr {abs(double($m) / $t - 1) * 100}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# worst |f0(T -/+ span) / f0(T) - 1| in percent
proc extract::drift {below centre above} {
    foreach value [list $below $centre $above] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "f0 is no positive number: $value"
        }
    }
    return [expr {max(abs(double($below) / $centre - 1), abs(double($above) / $centre - 1)) * 100}]
}

# the noise scale that turns a model's input-referred noise into the transistors'
proc extract::noise_scale {transistors model scale} {
    if {!($transistors > 0) || !($model > 0)} {
        error "noise is no positive number: $transistors, $model"
    }
    return [expr {$scale * pow(double($transistors) / $model, 2)}]
}
