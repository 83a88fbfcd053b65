source [file join [file dirname [info script]] lib sieve.tcl]

set run [sieve::setup loop]
set cells [sieve::read_file [dict get $run netlist]]
set core [sieve::read_file [file join $sieve::root cells core.spice]]
set top [sieve::read_file [file join $sieve::root cells sieve_lock.spice]]
set iref [sieve::iref [dict get $run temp] [dict get $run iref_scale]]

# one case: a block's source-node loop broken between its loop node and the sink gate
proc margin {run block cells core top iref code state cal_en} {
    set instance [lindex [regexp -inline -nocase -line "^(x\\S+)\\s.*\\s$block\\s*\$" $core] 1]
    if {$instance eq ""} {
        error "no instance of $block in the core"
    }
    if {[regexp -nocase -line {^\.subckt\s+core\s} $cells]} {
        # drawn core: flat, with the block's nets prefixed by its instance
        set probed [sieve::with_probe_flat [sieve::subcircuit $cells core] core ${instance}_drn]
        set core_probed ""
        set node xdut.xcore.${instance}_drn
        set source v.xdut.xcore.vtian
    } else {
        set probed [sieve::with_probe [sieve::subcircuit $cells $block] $block drn xsink]
        regsub -nocase "(?n)^(x\\S+\\s.*\\s)$block\\s*\$" $core "\\1${block}_tian" core_probed
        regsub -all -nocase {\mcore\M} $core_probed core_tian core_probed
        set node xdut.xcore.$instance.drn
        set source v.xdut.xcore.$instance.vtian
    }
    regsub -all -nocase {\mcore\M} $top core_tian top_probed
    regsub -all -nocase {\msieve_lock\M} $top_probed sieve_lock_tian top_probed

    set label [string map {. p} "${block}_${code}_${state}_$cal_en"]
    set deck [sieve::preamble $run "sieve-lock loop gain, $block at code $code, input at $state of bias"]
    append deck ".param vtian=0 itian=0\n" $probed \n $core_probed \n $top_probed \n
    append deck [string map {sieve_lock sieve_lock_tian} [sieve::top $run]] [sieve::held $run $code $cal_en]
    set bias [expr {$iref * (0.65 + $code / 90.0)}]
    append deck "idc 0 iin dc [expr {($state - 1.0) * $bias}]\n"
    append deck ".control\nop\n" [sieve::tian $node $source margin] "\n.endc\n.end\n"
    set value [sieve::value [sieve::values [sieve::ngspice $run $label $deck]] margin_margin]

    # A sharp pole-zero doublet can make the unwrapped phase jump a whole turn upward, so
    # whole turns above +180 deg are taken off. A lag past -180 deg stays a negative margin.
    set phase [expr {$value - 180.0}]
    if {$phase > 180.0} {
        set phase [expr {$phase - 360.0 * ceil(($phase - 180.0) / 360.0)}]
    }
    set value [expr {$phase > 0 ? 180.0 - $phase : 180.0 + $phase}]
    sieve::emit margin_$label $value
    return $value
}

# codes 0 and 63, input from 0.3 to 1.7 times bias; the expander's source node
# also carries the readout copy while calibrating; block names given as arguments
# pick those blocks alone
set worst 1e9
foreach block {compressor integ_lossy integ_lossless expander} {
    if {[llength $argv] && $block ni $argv} {
        continue
    }
    set modes [expr {$block eq "expander" ? {0 1} : {0}}]
    foreach code {0 63} {
        foreach state {0.3 1.0 1.7} {
            foreach cal_en $modes {
                set worst [expr {min($worst, [margin $run $block $cells $core $top $iref $code $state $cal_en])}]
            }
        }
    }
}
sieve::emit phase_margin_deg $worst
