read_liberty $env(CAL_LIBERTY)
read_verilog $env(CAL_NETLIST)
link_design cal_ctrl

create_clock -name clk -period [expr {1e3 / 4.8}] [get_ports clk]

# frozen state
set_power_activity -input -activity 0 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
set_power_activity -pins [all_registers -edge_triggered -output_pins] -activity 0 -duty 0.5

# clock gate
set clock_cells [get_cells -of_objects [get_nets clk]]
set latch {}
set gate {}
foreach cell $clock_cells {
    if {[string match *dlx* [get_property $cell ref_name]]} {
        lappend latch $cell
    } else {
        lappend gate $cell
    }
}
if {[llength $latch] != 1 || [llength $gate] != 1} {
    puts "clock gate not found: [llength $latch] latches, [llength $gate] other cells on clk"
    exit 1
}
set enable [get_pins -of_objects $latch -filter "direction == output"]
set gate_clock_pin {}
foreach pin [get_pins -of_objects [get_nets clk]] {
    if {[get_full_name [get_cells -of_objects $pin]] eq [get_full_name $gate]} {
        set gate_clock_pin $pin
    }
}

# A constant on the enable would be the natural way to close the gate, but
# this OpenSTA crashes in report_power when set_case_analysis stops a clock.
# The gate's clock input is disabled instead and the enable is held low.
if {$env(CAL_GATE) eq "closed"} {
    set_disable_timing $gate_clock_pin
    set_power_activity -pins $enable -activity 0 -duty 0
} else {
    set_power_activity -pins $enable -activity 0 -duty 1
}

report_power -digits 4

# totals for the caller
set scene [sta::cmd_scene]
lassign [sta::design_power $scene] internal switching leakage total
set clock_input 0.0
foreach cell $clock_cells {
    set clock_input [expr {$clock_input + [lindex [sta::instance_power $cell $scene] 3]}]
}
puts "total_w = $total"
puts "leakage_w = $leakage"
puts "clock_input_w = $clock_input"
