source [file join [file dirname [info script]] .. .. benches logic.tcl]
source [file join [file dirname [info script]] harness.tcl]

set dir [file join $sieve::root build logic_tests]
file delete -force $dir
file mkdir $dir
set benches [file join $sieve::root benches logic]

# counts and their listed lines
set text "FAIL one\nnote: 3 calibrations\nFAIL two\nFAIL three\nfailures = 3\n"
check "three failures" {[logic::count $text failures FAIL] == 3}
check "none" {[logic::count "note: FAIL inside a line\nfailures = 0\n" failures FAIL] == 0}
check "twelve, not one or two" {[logic::count "[string repeat "UNKNOWN bit\n" 12]unknowns = 12\n" unknowns UNKNOWN] == 12}
fails "missing count" {logic::count "FAIL one\n" failures FAIL}
fails "garbled count" {logic::count "FAIL one\nfailures = 1x\n" failures FAIL}
fails "negative count" {logic::count "failures = -1\n" failures FAIL}
fails "fractional count" {logic::count "FAIL one\nfailures = 1.0\n" failures FAIL}
fails "count twice" {logic::count "failures = 0\nfailures = 0\n" failures FAIL}
fails "fewer lines than the count" {logic::count "FAIL one\nfailures = 2\n" failures FAIL}
fails "more lines than the count" {logic::count "FAIL one\nFAIL two\nfailures = 1\n" failures FAIL}
fails "other count's name" {logic::count "unknowns = 0\n" failures FAIL}

# builds and runs that must fail
proc source_file {name text} {
    global dir
    set path [file join $dir $name.sv]
    sieve::write_file $path $text
    return $path
}
fails "compile error" {logic::build $dir broken [list [source_file broken "module broken;\n  logic a\nendmodule\n"]]}
set binary [logic::build $dir fatal [list [source_file fatal "module fatal;\n  initial begin \$display(\"failures = 0\"); \$fatal(1, \"stop\"); end\nendmodule\n"]]]
fails "run that ends in fatal" {logic::simulate $dir $binary}
set binary [logic::build $dir silent [list [source_file silent "module silent;\n  initial \$finish;\nendmodule\n"]]]
fails "run without a result" {logic::count [logic::simulate $dir $binary] failures FAIL}
set binary [logic::build $dir endless [list [source_file endless "module endless;\n  logic clk = 0;\n  always #1 clk = ~clk;\nendmodule\n"]]]
set logic::minutes 0.02
fails "run past the wall-clock limit" {logic::simulate $dir $binary}
set logic::minutes 4

# the filter's law against values worked out here
set tone 600e3
set q 2.0
set lead 0.0166
set unit [expr {0.65 + 32 / 90.0}]
proc phase_at {f0} {
    global tone q lead
    expr {atan($q * ($f0 / $tone - $tone / $f0)) + $lead}
}
set lock [expr {$tone * (tan(-$lead) / $q + sqrt(pow(tan(-$lead) / $q, 2) + 4)) / 2}]
set probe [source_file law_probe {`timescale 1ns / 1ps
module law_probe;
    import filter_law::*;
    initial begin
        $display("centre_0 = %.9e", centre(600e3, 0));
        $display("centre_63 = %.9e", centre(600e3, 63));
        $display("phase_660 = %.9e", phase(660e3));
        $display("phase_540 = %.9e", phase(540e3));
        $display("difference_reset = %.9e", difference(600e3, 32));
        $display("difference_slow = %.9e", difference(540e3, 32));
        $display("lock = %.9e", lock_f0());
        $display("envelope = %.9e", envelope(600e3));
        $display("ideal_tone = %0d", ideal_code(600e3));
        $display("ideal_slow = %0d", ideal_code(400e3));
        $display("ideal_fast = %0d", ideal_code(1e6));
        $display("ideal_lock_40 = %0d", ideal_code(lock_f0() * 1.01 * dac(32) / dac(40)));
        $finish;
    end
endmodule
}]
set values [sieve::values [logic::simulate $dir [logic::build $dir law_probe [list [file join $benches filter_law.sv] $probe]]]]
check "code 0 is 0.65 of the current" {[near [sieve::value $values centre_0] [expr {$tone * 0.65 / $unit}] 1e-6]}
check "code 63 is 1.35 of the current" {[near [sieve::value $values centre_63] [expr {$tone * 1.35 / $unit}] 1e-6]}
check "lead above the tone" {[near [sieve::value $values phase_660] [phase_at 660e3] 1e-6] && [sieve::value $values phase_660] > 0.38}
check "lag below the tone" {[near [sieve::value $values phase_540] [phase_at 540e3] 1e-6] && [sieve::value $values phase_540] < -0.38}
check "too fast at the tone, by the images" {[near [sieve::value $values difference_reset] [expr {-0.4 * sin($lead)}] 1e-6]}
check "slow filter holds a positive difference" {[near [sieve::value $values difference_slow] [expr {-0.4 * sin([phase_at 540e3])}] 1e-6]}
check "lock just below the tone" {[near [sieve::value $values lock] $lock 1e-7] && abs([phase_at [sieve::value $values lock]]) < 1e-9}
check "envelope 2Q/w0" {[near [sieve::value $values envelope] [expr {1e9 * 2 * $q / (2 * acos(-1) * $tone)}] 1e-6]}
check "ideal code at the tone" {[sieve::value $values ideal_tone] == 31}
check "ideal code at the low rail" {[sieve::value $values ideal_slow] == 63}
check "ideal code at the high rail" {[sieve::value $values ideal_fast] == 0}
check "ideal code just fast of 40" {[sieve::value $values ideal_lock_40] == 39}

# the model's samplers and latch, settled at one code
set probe [source_file model_probe {`timescale 1ns / 1ps
module model_probe;
    import filter_law::*;
    localparam real Period = 208.334;
    real        reset_f0;
    logic [5:0] code = 6'd32;
    logic [7:0] step = 8'd0;
    logic       rise_due = 1'b0;
    logic       fall_due = 1'b0;
    logic       sample_r = 1'b0;
    logic       sample_f = 1'b0;
    logic       strobe = 1'b0;
    logic       cal_en = 1'b0;
    logic       dec;
    logic       clk = 1'b0;
    int         tick = 0;

    filter_model #(.Period(Period), .Seed(3)) model (.*);

    always #(Period / 2) clk = ~clk;

    // the samples are decoded on the rising edge and retimed on the falling edge, as in cal_ctrl
    always @(negedge clk) begin
        sample_r <= rise_due;
        sample_f <= fall_due;
    end

    // the designed schedule, or the strobe while the falling sampler tracks
    task automatic measure(real f0, int strobe_tick);
        reset_f0 = f0;
        tick = 0;
        cal_en = 1'b1;
        repeat (64) begin
            @(posedge clk);
            step <= 8'd1 << (tick % 8);
            rise_due <= tick % 8 == 7 && tick >= 40;
            fall_due <= tick % 8 == 3 && tick >= 40;
            strobe <= tick == strobe_tick;
            tick++;
        end
        $display("held_%0d = %.9e", strobe_tick, model.held_r - model.held_f);
        $display("dec_%0d = %0d", strobe_tick, dec);
        $display("violations_%0d = %0d", strobe_tick, model.violations);
        cal_en = 1'b0;
    endtask

    initial begin
        measure(660e3, 53);
        measure(540e3, 54);
        measure(660e3, 52);
        $finish;
    end
endmodule
}]
set sources [lmap file {filter_law filter_model} {file join $benches $file.sv}]
set values [sieve::values [logic::simulate $dir [logic::build $dir model_probe [list {*}$sources $probe]]]]
check "held difference of a fast filter" {[near [sieve::value $values held_53] [expr {-0.4 * sin([phase_at 660e3])}] 1e-3]}
check "fast filter clears" {[sieve::value $values dec_53] == 0}
check "held difference of a slow filter" {[near [sieve::value $values held_54] [expr {-0.4 * sin([phase_at 540e3])}] 1e-3]}
check "slow filter keeps" {[sieve::value $values dec_54] == 1}
check "strobes after both holds pass" {[sieve::value $values violations_54] == 0}
check "strobe while the falling sampler tracks" {[sieve::value $values violations_52] == 1}

summary
