source [file join [file dirname [info script]] .. .. benches flow.tcl]
source [file join [file dirname [info script]] harness.tcl]

# detailed routing log
set log "\[INFO DRT-0195\] Start 0th optimization iteration.
    Completing 100% with 35 violations.
\[INFO DRT-0199\]   Number of violations = 35.
\[INFO DRT-0195\] Start 1st optimization iteration.
\[INFO DRT-0199\]   Number of violations = 21.
Total wire length = 2842 um.
\[INFO DRT-0198\] Complete detail routing.
Total wire length = 2842 um.
"
check "last count" {[flow::route_violations $log] == 21}
check "clean route" {[flow::route_violations [string map {"= 21." "= 0."} $log]] == 0}
check "leading zero is decimal" {[flow::route_violations [string map {"= 21." "= 010."} $log]] == 10}
fails "no count" {flow::route_violations "\[INFO DRT-0198\] Complete detail routing.\n"}
fails "garbled count" {flow::route_violations [string map {"= 21." "= 2x1."} $log]}
fails "negative count" {flow::route_violations [string map {"= 21." "= -21."} $log]}
fails "not completed" {flow::route_violations [string map {"\[INFO DRT-0198\] Complete detail routing." ""} $log]}
fails "count after completion" {flow::route_violations "$log\[INFO DRT-0199\]   Number of violations = 3.\n"}

# detailed routing report
set report "violation type: Metal Spacing
\tsrcs: net:clk
\tbbox = (1.4450, 20.9050) - (1.5700, 21.2600) on Layer met3
violation type: Short
\tsrcs: net:tick\\\[6\\\] net:_016_
\tbbox = (34.4150, 28.6150) - (34.5350, 28.8450) on Layer met1
"
check "two entries" {[flow::report_violations $report] == 2}
check "empty report" {[flow::report_violations ""] == 0}
fails "garbled report" {flow::report_violations "$report\nsomething else\n"}

set twice "[string map {"= 21." "= 2."} $log]"
check "log and report agree" {[flow::violations $twice $report] == 2}
check "clean log and empty report" {[flow::violations [string map {"= 21." "= 0."} $log] ""] == 0}
fails "log counts fewer than listed" {flow::violations [string map {"= 21." "= 0."} $log] $report}
fails "log counts more than listed" {flow::violations $log $report}
fails "no log" {flow::violations "" ""}
fails "missing report file" {flow::read_file [file join [file dirname [info script]] no_such_report.rpt]}

# one corner's timing output
set timing "\[INFO RCX-0443\] 158 nets finished
check_setup begin
check_setup end
max_delay/setup group clk
setup_slack_ns = 102.0526
hold_slack_ns = 0.1446
"
set slacks [flow::corner_slacks $timing]
check "setup slack" {[dict get $slacks setup] == 102.0526}
check "hold slack" {[dict get $slacks hold] == 0.1446}
check "negative slack" {[dict get [flow::corner_slacks [string map {"= 0.1446" "= -0.2890"} $timing]] hold] == -0.289}
fails "no hold line" {flow::corner_slacks [string map {"hold_slack_ns = 0.1446\n" ""} $timing]}
fails "no setup line" {flow::corner_slacks [string map {"setup_slack_ns = 102.0526\n" ""} $timing]}
fails "two setup lines" {flow::corner_slacks "${timing}setup_slack_ns = 1.0\n"}
fails "garbled slack" {flow::corner_slacks [string map {"= 0.1446" "= 0.14.46"} $timing]}
fails "nan slack" {flow::corner_slacks [string map {"= 0.1446" "= nan"} $timing]}
fails "unconstrained design" {flow::corner_slacks [string map {"= 102.0526" "= 1000000000000000019884624838656.0000"} $timing]}
fails "no check_setup section" {flow::corner_slacks [string map {"check_setup begin\n" ""} $timing]}
fails "check_setup warns" {flow::corner_slacks [string map {"check_setup end" "Warning: There are 2 unconstrained endpoints.\ncheck_setup end"} $timing]}
fails "empty output" {flow::corner_slacks ""}

# worst of the corners, unequal in both orders
check "worst setup, slow first" {[flow::worst {102.05 103.31}] == 102.05}
check "worst setup, fast first" {[flow::worst {103.31 102.05}] == 102.05}
check "worst hold, negative first" {[flow::worst {-0.12 0.30}] == -0.12}
check "worst hold, negative last" {[flow::worst {0.30 -0.12}] == -0.12}
fails "no corner" {flow::worst {}}

# each corner's session: its own Liberty and extraction rules, the committed constraints
set odb [info script]
set slow [flow::timing_script $odb slow /tmp/slow.spef]
set fast [flow::timing_script $odb fast /tmp/fast.spef]
check "slow corner" {[string match "*ss_100C_1v60.lib*rules.openrcx.sky130A.max.calibre*" $slow] && ![string match "*ff_n40C*" $slow]}
check "fast corner" {[string match "*ff_n40C_1v95.lib*rules.openrcx.sky130A.min.calibre*" $fast] && ![string match "*ss_100C*" $fast]}
check "committed constraints" {[string match "*read_sdc [file join $flow::root flow constraint.sdc]*" $slow]}
fails "unknown corner" {flow::timing_script $odb typical /tmp/typical.spef}
fails "missing layout" {flow::timing_script [file join [file dirname $odb] no_such.odb] slow /tmp/slow.spef}

# the constraints carry the 5 % derate that the flow repairs against
set sdc [flow::read_file [file join $flow::root flow constraint.sdc]]
check "early derate" {[regexp -line {^set_timing_derate -early 0\.95$} $sdc]}
check "late derate" {[regexp -line {^set_timing_derate -late 1\.05$} $sdc]}

summary
