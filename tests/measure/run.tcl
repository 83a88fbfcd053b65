source [file join [file dirname [info script]] .. .. benches lib sieve.tcl]
source [file join [file dirname [info script]] harness.tcl]

# values from ngspice output
set text "Doing analysis\nf0                  =  6.012000e+05 at=  6.0e+05\npeak = -3.5e-01\n@m.x1.m1\[delvto\] = -6.6e-04\nq = 2.1\n"
set values [sieve::values $text]
check "meas line" {[sieve::value $values f0] == 601200.0}
check "print line" {[sieve::value $values peak] == -0.35}
check "device quantity" {[sieve::value $values {@m.x1.m1[delvto]}] == -6.6e-4}
check "last value wins" {[sieve::value [sieve::values "a = 1\na = 2\n"] a] == 2}
fails "missing value" {sieve::value $values gain}
fails "garbled number" {sieve::values "gain = 1.2.3e\n"}

# the calibrated state as .nodeset lines, from ngspice's wrnodev
set state "* Intermediate Transient Solution\n* Recorded at simulation time: 8e-05\n.ic v(vdd) = 1.79983\n.ic v(code0) = 1.8\n.ic v(iout) = 0.870532\n.ic v(xdut.xcore.v2) = 0.31\n.ic v(xdut.xdac.gate5) = 0.68\n.ic v(xlogic.q) = 1.8\n.ic v(clk) = 5.9e-08\n"
set nodeset [sieve::nodeset $state]
check "state keeps the circuit's nets but the DAC's" {$nodeset eq ".nodeset v(iout)=0.870532\n.nodeset v(xdut.xcore.v2)=0.31\n"}
fails "state with held nets only" {sieve::nodeset ".ic v(vdd) = 1.8\n.ic v(code0) = 0\n"}
fails "garbled state" {sieve::nodeset ".ic v(xdut.a) = 0.3.1\n"}
fails "unknown state line" {sieve::nodeset ".ic v(xdut.a) = 0.3\nv(xdut.b) 0.2\n"}

# thd from the fourier table
set table "Fourier analysis for v(out):\n  No. Harmonics: 10, THD: 3.63572 %, Gridsize: 200, Interpolation Degree: 1\n"
check "thd" {[sieve::thd_percent $table] == 3.63572}
check "thd is not the fundamental" {[sieve::thd_percent [string map {3.63572 0.5} $table]] == 0.5}
fails "no fourier table" {sieve::thd_percent "Doing analysis\n"}
fails "garbled thd" {sieve::thd_percent [string map {3.63572 3.6.3} $table]}

# harmonic vectors from the fourier table
set rows "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase\n-------- ---------   ---------   -----       ---------   -----------\n 0       0           -9.4e-07    0           0           0\n 1       600000      1e-06       10          1           0\n 2       1.2e+06     2e-08       50          0.02        40\n 3       1.8e+06     5e-09       -170        0.005       -180\n"
set vector [sieve::harmonics "$table\n$rows"]
check "hd2 magnitude" {[near [dict get $vector hd2_pct] 2.0 1e-9]}
check "hd2 phase against twice the fundamental's" {[near [dict get $vector hd2_deg] 30.0 1e-9]}
check "hd3 magnitude" {[near [dict get $vector hd3_pct] 0.5 1e-9]}
check "hd3 phase folded" {[near [dict get $vector hd3_deg] 160.0 1e-9]}
set lines [split $rows \n]
set swapped [join [list {*}[lrange $lines 0 3] [lindex $lines 5] [lindex $lines 4]] \n]
check "rows in either order" {[dict get [sieve::harmonics "$table\n$swapped"] hd2_pct] == [dict get $vector hd2_pct]}
fails "no third harmonic" {sieve::harmonics "$table\n[join [lrange $lines 0 4] \n]"}
fails "garbled harmonic" {sieve::harmonics "$table\n[string map {2e-08 2e-0.8} $rows]"}
fails "no fourier table for v(out)" {sieve::harmonics $rows}

# noise shares by block
set text "onoise_total = 5e-09
onoise_total.m.xdut.xcore.xlossy.xref.msky130_fd_pr__nfet_01v8 = 3e-09
onoise_total.m.xdut.xcore.xlossy.xref.msky130_fd_pr__nfet_01v8.id = 2.9e-09
onoise_total.m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8 = 4e-09
onoise_total_r.xdut.xreadout.xload.rbody = 1e-12
onoise_total_r.xdut.xreadout.xload.rbody_thermal = 1e-12
onoise_total.m.xnext.msky130_fd_pr__pfet_01v8 = 2e-10
onoise_total_rin = 1e-11
"
set shares [sieve::noise_shares [sieve::values $text]]
check "lossy share" {abs([dict get $shares xlossy] - 9e-18) < 1e-24}
check "bias share" {abs([dict get $shares xbias] - 16e-18) < 1e-24}
check "resistor share" {abs([dict get $shares xreadout] - 1e-24) < 1e-30}
check "bench device" {abs([dict get $shares bench] - 4e-20) < 1e-26}
check "parts not counted twice" {[dict size $shares] == 4}
fails "no device totals" {sieve::noise_shares [sieve::values "onoise_total = 1e-9\n"]}

# codes, lsb first
check "code 27" {[sieve::code {1.8 1.8 0 1.8 1.8 0} 1.8] == 27}
check "code 32" {[sieve::code {0 0 0 0 0 1.62} 1.62] == 32}
check "code 1 is not 32" {[sieve::code {1.8 0 0 0 0 0} 1.8] == 1}
fails "mid-rail bit" {sieve::code {0.9 0 0 0 0 0} 1.8}
fails "five bits" {sieve::code {0 0 0 0 0} 1.8}
fails "bit not a number" {sieve::code {0 x 0 0 0 0} 1.8}

# lock rule
check "locked" {[sieve::locked 48.7 27 601.0]}
check "late" {![sieve::locked 80.5 27 601.0]}
check "rail code low" {![sieve::locked 48.7 0 601.0]}
check "rail code high" {![sieve::locked 48.7 63 601.0]}
check "f0 high" {![sieve::locked 48.7 27 624.5]}
check "f0 low" {![sieve::locked 48.7 27 575.5]}
check "edge of band" {[sieve::locked 48.7 27 576.0]}
check "never done" {![sieve::locked -20 27 600.0]}

# mismatch draws, unequal in both orders
check "same draw" {[sieve::same_draw {1e-3 1e-3 1e-3}] == 1e-3}
fails "first differs" {sieve::same_draw {2e-3 1e-3 1e-3}}
fails "last differs" {sieve::same_draw {1e-3 1e-3 2e-3}}

# bench reference current
check "ptat at 27 C" {abs([sieve::iref 27 1.0] - 1.0e-6 * 300.15 / 300.15) < 1e-12}
check "ptat at -10 C, slow" {abs([sieve::iref -10 0.878] - 1e-6 * 263.15 / 300.15 * 0.878) < 1e-12}

# subcircuits cut from a netlist
set netlist ".subckt one a b\nxsink s drn 0 0 nfet\n.ends one\n.subckt two a\nxsink s drn 0 0 nfet\n.ends two\n"
check "first subcircuit alone" {[sieve::subcircuit $netlist one] eq ".subckt one a b\nxsink s drn 0 0 nfet\n.ends one"}
check "second subcircuit alone" {[sieve::subcircuit $netlist two] eq ".subckt two a\nxsink s drn 0 0 nfet\n.ends two"}
fails "missing subcircuit" {sieve::subcircuit $netlist three}
fails "prefix is not a name" {sieve::subcircuit $netlist tw}

# probe insertion
set block ".subckt blk vdd vss a\nxsink src drn vss vss nfet w=1\nxref drn a src vss nfet w=2\n.ends blk"
set probed [sieve::with_probe $block blk drn xsink]
check "probe renames" {[string match "*.subckt blk_tian*" $probed]}
check "probe breaks gate" {[string match "*xsink src drn_probe vss*" $probed]}
check "probe keeps drain side" {[string match "*xref drn a src*" $probed]}
fails "no such sink" {sieve::with_probe $block blk drn xnone}

# probe insertion in a flat, extracted level
set flat ".subckt core vdd vss a\nX0 xl_src xl_drn xl_lim vss sky130_fd_pr__nfet_01v8 w=5 l=0.5\nX1 xl_src xl_drn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5\nX2 xl_drn a xl_src vss sky130_fd_pr__nfet_01v8 w=5 l=0.5\nX3 xl_drn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6\nC0 xl_drn vss 1f\n.ends core"
set probed [sieve::with_probe_flat $flat core xl_drn]
check "flat probe renames" {[string match "*.subckt core_tian*" $probed]}
check "flat probe breaks both sink gates" {[regexp -all {xl_drn_probe xl_lim|xl_drn_probe vss vss} $probed] == 2}
check "flat probe keeps drains and capacitors" {[string match "*X2 xl_drn a xl_src*" $probed] && [string match "*X3 xl_drn vss*" $probed] && [string match "*C0 xl_drn vss*" $probed]}
check "flat probe sources before ends" {[string match "*itian 0 xl_drn dc 0 ac \{itian\}\n.ends core" $probed]}
fails "no gate on the net" {sieve::with_probe_flat $flat core xl_none}

# the code nearest a target f0, on a known law f0 = 400 kHz + 6.4 kHz code
proc linear_response {code} {
    return [dict create code $code f0 [expr {400e3 + 6.4e3 * $code}]]
}
check "nearest code below the midpoint" {[dict get [sieve::nearest_code 600.9e3 linear_response] code] == 31}
check "nearest code above the midpoint" {[dict get [sieve::nearest_code 603.3e3 linear_response] code] == 32}
check "target under code 0" {[dict get [sieve::nearest_code 300e3 linear_response] code] == 0}
check "target over code 63" {[dict get [sieve::nearest_code 900e3 linear_response] code] == 63}
proc broken_response {code} {
    return [dict create code $code f0 [expr {$code == 31 ? "nan" : 400e3 + 6.4e3 * $code}]]
}
fails "f0 that is no number" {sieve::nearest_code 600.9e3 broken_response}
proc broken_trial {code} {
    return [dict create code $code f0 [expr {$code == 48 ? "nan" : 400e3 + 6.4e3 * $code}]]
}
fails "f0 that is no number at a discarded trial" {sieve::nearest_code 606e3 broken_trial}

# phases, fundamentals and crossings for the lock error
check "fold keeps a small lag" {[sieve::fold 3.5] == 3.5}
check "fold takes off an inversion" {[near [sieve::fold -176.0] 4.0 1e-12]}
check "fold past a half turn" {[near [sieve::fold 537.0] -3.0 1e-12]}
check "lag of a pure sine" {abs([sieve::lag 1.0 0.0]) < 1e-12}
check "lag of a delayed sine" {[near [sieve::lag [expr {cos(0.1)}] [expr {-sin(0.1)}]] [expr {0.1 * 180 / acos(-1)}] 1e-12]}
check "lead of an early sine" {[near [sieve::lag [expr {cos(0.1)}] [expr {sin(0.1)}]] [expr {-0.1 * 180 / acos(-1)}] 1e-12]}
fails "no fundamental" {sieve::lag 0 0}
fails "integral no number" {sieve::lag nan 1}
set lines [sieve::fundamental "i(v.xdut.vtone)" tone 2e-6 1]
check "fundamental over one period" {[string match "*meas tran tone_s integ tone_sin from=2e-6 to=3.66666*e-6*" $lines]}
check "fundamental has its mean" {[string match "*meas tran tone_mean avg i(v.xdut.vtone) from=2e-6*" $lines]}
check "zero crossing between codes" {[near [sieve::zero_crossing 29 4.0 30 -12.0] 29.25 1e-12]}
check "zero crossing outside" {[near [sieve::zero_crossing 29 4.0 30 2.0] 31.0 1e-12]}
fails "flat line" {sieve::zero_crossing 29 1.0 30 1.0}

# parallel fingers of an extracted device merged into one
source [file join $sieve::root layout merge_fingers.tcl]
set extracted ".subckt c a b\nX0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.5\nX1 s g d b sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=30 ps=40 w=5 l=0.5\nX2 d h s b sky130_fd_pr__nfet_01v8 w=5 l=0.5\nX3 d g s b sky130_fd_pr__nfet_01v8 w=5 l=1\nX4 d vss sky130_fd_pr__cap_mim_m3_1 l=6 w=6\nC0 d s 1f\n.ends"
set merged [merge_fingers $extracted]
check "fingers merged, reversed one swapped" {[string match "*X0 d g s b sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=31 as=13 pd=42 ps=24*" $merged]}
check "other gate and other length kept apart" {[string match "*X2 d h s b * w=5 l=0.5 nf=1*" $merged] && [string match "*X3 d g s b * w=5 l=1 nf=1*" $merged]}
check "capacitors pass through" {[string match "*X4 d vss sky130_fd_pr__cap_mim_m3_1 l=6 w=6*" $merged] && [string match "*C0 d s 1f*" $merged]}
check "three transistors left" {[regexp -all {_nfet_01v8 } $merged] == 3}
fails "garbled parameter" {merge_fingers ".subckt c\nX0 d g s b sky130_fd_pr__nfet_01v8 w=five l=0.5\n.ends"}
fails "no width" {merge_fingers ".subckt c\nX0 d g s b sky130_fd_pr__nfet_01v8 l=0.5\n.ends"}
fails "devices after ends" {merge_fingers ".subckt c\n.ends\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5"}

# tian on a two-pole loop with a known phase margin, its gate side loading the loop node
# as much as the node's own capacitance, so that the current ratio weighs as much as the
# voltage ratio; the test current enters on either side of the probe
set tau1 [expr {1.0 / (2 * acos(-1) * 1e3)}]
set tau2 [expr {1.0 / (2 * acos(-1) * 2e5)}]
set low 1e3
set high 1e8
for {set i 0} {$i < 100} {incr i} {
    set omega [expr {sqrt($low * $high)}]
    set gain [expr {100.0 / sqrt((1 + pow($omega * $tau1, 2)) * (1 + pow($omega * $tau2, 2)))}]
    if {$gain > 1} { set low $omega } else { set high $omega }
}
set expected [expr {180 - (atan($omega * $tau1) + atan($omega * $tau2)) * 180 / acos(-1)}]
set dir [file join $sieve::root build tests measure]
file mkdir $dir
file copy -force [file join $sieve::root .spiceinit] $dir
set run [dict create dir $dir]
proc two_pole {run tau1 tau2 injected side} {
    set node [expr {$injected eq "driving" ? "d" : "b"}]
    set deck "two-pole loop, current into the $injected side\n.param vtian=0 itian=0\n"
    append deck "g1 a 0 b 0 1m\nr1 a 0 100k\nc1 a 0 [expr {$tau1 / 1e5}]\n"
    append deck "e2 c 0 a 0 1\nr2 c d 1k\nc2 d 0 [expr {$tau2 / 2e3}]\ncgate b 0 [expr {$tau2 / 2e3}]\n"
    append deck "vtian d b dc 0 ac \{vtian\}\nitian 0 $node dc 0 ac \{itian\}\n.control\nop\n"
    append deck [sieve::tian d vtian pm $side] "\n.endc\n.end\n"
    return [sieve::value [sieve::values [sieve::ngspice $run tian_${injected}_$side $deck]] pm_margin]
}
foreach side {driving gate} {
    set margin [two_pole $run $tau1 $tau2 $side $side]
    check "tian phase margin $margin against $expected, current on the $side side" {abs($margin - $expected) < 0.5}
}
foreach {injected side} {driving gate gate driving} {
    if {[catch {two_pole $run $tau1 $tau2 $injected $side} margin]} {
        if {![string match "*pm_crossing*out of interval*" $margin]} {
            error $margin
        }
        set margin "no crossing"
    }
    check "current on the $injected side read as on the $side side misses, $margin against $expected" {![string is double -strict $margin] || abs($margin - $expected) > 5}
}
fails "no such side" {sieve::tian d vtian pm load}

# a three-pole loop whose lag passes -180 deg before the crossing: negative margin, not a wrapped one
set tau3 [expr {1.0 / (2 * acos(-1) * 2e5)}]
set low 1e3
set high 1e8
for {set i 0} {$i < 100} {incr i} {
    set omega [expr {sqrt($low * $high)}]
    set gain [expr {1000.0 / sqrt((1 + pow($omega * $tau1, 2)) * pow(1 + pow($omega * $tau3, 2), 2))}]
    if {$gain > 1} { set low $omega } else { set high $omega }
}
set expected [expr {180 - (atan($omega * $tau1) + 2 * atan($omega * $tau3)) * 180 / acos(-1)}]
set deck "three-pole loop\n.param vtian=0 itian=0\ng1 a 0 b 0 10m\nr1 a 0 100k\nc1 a 0 [expr {$tau1 / 1e5}]\n"
append deck "e2 c 0 a 0 1\nr2 c d 1k\nc2 d 0 [expr {$tau3 / 1e3}]\ne3 e 0 d 0 1\nr3 e f 1k\nc3 f 0 [expr {$tau3 / 1e3}]\n"
append deck "vtian f b dc 0 ac \{vtian\}\nitian 0 f dc 0 ac \{itian\}\n.control\nop\n"
append deck [sieve::tian f vtian pm] "\n.endc\n.end\n"
set margin [sieve::value [sieve::values [sieve::ngspice $run tian_unstable $deck]] pm_margin]
check "tian negative margin $margin against $expected" {$expected < 0 && abs($margin - $expected) < 0.5}

summary
