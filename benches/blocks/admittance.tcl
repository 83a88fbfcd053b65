source [file join [file dirname [info script]] .. lib sieve.tcl]

# arguments: [code state_file], a code and the calibrated_state.txt of an earlier calibration;
# without them the bench calibrates first
set run [sieve::setup blocks/admittance]
set frequency 600e3

# state nets in the whole circuit
set states [list v0 xdut.v0 v1 xdut.xcore.v1 v2 xdut.xcore.v2]

if {[llength $argv] >= 2} {
    set code [lindex $argv 0]
    set state [sieve::nodeset [sieve::read_file [lindex $argv 1]]]
} else {
    set calibration [sieve::calibrate $run]
    set code [dict get $calibration code]
    set state [dict get $calibration state]
}

# the unit device of an integrator: xref in the schematic, and in a flat extraction the
# transistor with its gate on the state between the block's drn and src
proc unit_device {run block gate} {
    if {[catch {sieve::subcircuit [sieve::read_file [dict get $run netlist]] core} core]
        || [regexp -nocase -line "^x$block\\s" $core]} {
        return "xdut.xcore.x$block.xref.msky130_fd_pr__nfet_01v8"
    }
    foreach line [split $core \n] {
        if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8\s} $line -> name drain g source]
            && [string equal -nocase $g $gate]
            && [lsort [string tolower [list $drain $source]]] eq [lsort [list x${block}_drn x${block}_src]]} {
            return "xdut.xcore.[string tolower $name].msky130_fd_pr__nfet_01v8"
        }
    }
    error "no unit device of $block in the core netlist"
}

set deck [sieve::preamble $run "admittances of the states at 600 khz, code $code"]
append deck [sieve::top $run] [sieve::held $run $code 0] $state
set index 0
foreach {label net} $states {
    append deck "itest$index 0 $net dc 0 ac 0\n"
    incr index
}
append deck ".control\nop\n"
append deck "let gm_lossy = @m.[unit_device $run lossy v1]\[gm\]\n"
append deck "let gm_lossless = @m.[unit_device $run lossless v2]\[gm\]\n"
append deck "print gm_lossy gm_lossless\n"
for {set column 0} {$column < 3} {incr column} {
    if {$column} {
        append deck "alter @itest[expr {$column - 1}]\[acmag\]=0\n"
    }
    append deck "alter @itest$column\[acmag\]=1\nac lin 1 $frequency $frequency\n"
    set row 0
    foreach {label net} $states {
        append deck "let z${row}_${column}_re = real(v($net))\nlet z${row}_${column}_im = imag(v($net))\n"
        append deck "print z${row}_${column}_re z${row}_${column}_im\n"
        incr row
    }
}
append deck ".endc\n.end\n"
set values [sieve::values [sieve::ngspice $run admittance_$code $deck]]

# complex pairs
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc cdiv {a b} {
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    cmul $a [list [expr {$br / $norm}] [expr {-$bi / $norm}]]
}

# gauss-jordan inverse of the impedance matrix
proc invert {matrix} {
    set size [llength $matrix]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lindex $matrix $i]
        for {set j 0} {$j < $size} {incr j} {
            lappend row [expr {$i == $j ? {1.0 0.0} : {0.0 0.0}}]
        }
        lappend rows $row
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set i $pivot} {$i < $size} {incr i} {
            lassign [lindex $rows $i $pivot] re im
            lassign [lindex $rows $best $pivot] bre bim
            if {hypot($re, $im) > hypot($bre, $bim)} {
                set best $i
            }
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $best]
        lset rows $best $swap
        set divisor [lindex $rows $pivot $pivot]
        set scaled {}
        foreach element [lindex $rows $pivot] {
            lappend scaled [cdiv $element $divisor]
        }
        lset rows $pivot $scaled
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $pivot} {
                continue
            }
            set factor [lindex $rows $i $pivot]
            set updated {}
            foreach element [lindex $rows $i] top $scaled {
                lappend updated [csub $element [cmul $factor $top]]
            }
            lset rows $i $updated
        }
    }
    set inverse {}
    foreach row $rows {
        lappend inverse [lrange $row $size end]
    }
    return $inverse
}

set impedance {}
for {set row 0} {$row < 3} {incr row} {
    set line {}
    for {set column 0} {$column < 3} {incr column} {
        lappend line [list [sieve::value $values z${row}_${column}_re] [sieve::value $values z${row}_${column}_im]]
    }
    lappend impedance $line
}
set admittance [invert $impedance]
set gm(1) [sieve::value $values gm_lossy]
set gm(2) [sieve::value $values gm_lossless]
set gm(0) $gm(1)
set pi [expr {acos(-1)}]
set omega [expr {2 * $pi * $frequency}]

sieve::emit code $code
sieve::emit gm_lossy_us [expr {$gm(1) * 1e6}]
sieve::emit gm_lossless_us [expr {$gm(2) * 1e6}]

# I = Y v, with the current driven into each node; the ideal terms, over the receiving
# integrator's unit gm, are y10 = -1, y12 = +2, y21 = -1, y11 = 1 + j w c1 / gm, y22 = j w c2 / gm
puts [format "%-6s %10s %12s %12s" term "|y|/gm" "phase err" "c (pf)"]
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        lassign [lindex $admittance $row $column] re im
        set name y$row$column
        set y($row$column) [list $re $im]
        if {$row == $column} {
            sieve::emit ${name}_real_over_gm [expr {$re / $gm($row)}]
            sieve::emit ${name}_c_pf [expr {$im / $omega * 1e12}]
            puts [format "%-6s %10.4f %12s %12.3f" $name [expr {$re / $gm($row)}] - [expr {$im / $omega * 1e12}]]
            continue
        }
        set size [expr {hypot($re, $im) / $gm($row)}]
        sieve::emit ${name}_mag_over_gm $size
        # phase error from the ideal sign, lag negative; terms with no ideal sign get none
        set ideal [dict get {01 {} 02 {} 10 180 12 0 20 {} 21 180} $row$column]
        if {$ideal eq ""} {
            puts [format "%-6s %10.4f %12s %12s" $name $size - -]
            continue
        }
        set error [expr {atan2($im, $re) * 180 / $pi - $ideal}]
        set error [expr {$error - 360 * round($error / 360.0)}]
        sieve::emit ${name}_phase_error_deg $error
        puts [format "%-6s %10.4f %12.3f %12s" $name $size $error -]
    }
}

# f0 and q of the v1, v2 pair with the 600 khz terms held constant: the loop product
# -y12 y21 = p e^(-j theta) is taken as p (1 - s theta / w)
lassign $y(11) g1 b1
lassign $y(22) g2 b2
set c1 [expr {$b1 / $omega}]
set c2 [expr {$b2 / $omega}]
lassign [cmul $y(12) $y(21)] product_re product_im
set p [expr {hypot($product_re, $product_im)}]
set theta [expr {atan2(-$product_im, -$product_re)}]
set w0 [expr {sqrt(($g1 * $g2 + $p) / ($c1 * $c2))}]
set damping [expr {$g1 * $c2 + $g2 * $c1 + $p * $theta / $omega}]
sieve::emit loop_phase_error_deg [expr {$theta * 180 / $pi}]
sieve::emit f0_estimate_khz [expr {$w0 / 2 / $pi / 1e3}]
sieve::emit q_estimate [expr {$w0 * $c1 * $c2 / $damping}]
