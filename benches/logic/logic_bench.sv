`timescale 1ns / 1ps

module logic_bench;

    import filter_law::*;

    localparam real HalfPeriod = 104.167;
    localparam real Period = 2 * HalfPeriod;
    localparam int Seed = 7;

    // tick 0 is the third clock edge after release, through the two-stage synchroniser
    localparam int FirstTick = 3;
    localparam int LastDecision = 224;
    localparam int DoneTick = 232;
    localparam real DoneLimit = 80e3;

    // ticks from the tone's start to the first hold, and from a new trial code to its hold
    localparam int FirstHold = 56;
    localparam int BitHold = 24;
    localparam int Tail = 24;
    localparam int NoAbort = -1000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dec;
    logic [5:0] code;
    logic [7:0] step;
    logic       sample_r;
    logic       sample_f;
    logic       strobe;
    logic       cal_en;
    logic       cal_done;
    real        reset_f0 = Tone;

    cal_ctrl dut (.*);
    filter_model #(.Period(Period), .Seed(Seed)) model (.*);

    always #HalfPeriod clk = ~clk;

    int failures = 0;
    int runs = 0;
    int rail_low = 0;
    int rail_high = 0;

    bit watch_gate = 1'b0;
    int gate_edges = 0;

    always @(dut.gated_clk)
        if (watch_gate) gate_edges++;

    task automatic check(bit ok, string message);
        if (!ok) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    function automatic bit at_reset();
        return code === 6'd32 && step === 8'd0 && sample_r === 1'b0 && sample_f === 1'b0
            && strobe === 1'b0 && cal_en === 1'b0 && cal_done === 1'b0;
    endfunction

    function automatic bit defined();
        return (^{code, step, sample_r, sample_f, strobe, cal_en, cal_done}) !== 1'bx;
    endfunction

    function automatic bit powered_down();
        return step === 8'd0 && sample_r === 1'b0 && sample_f === 1'b0 && strobe === 1'b0 && cal_en === 1'b0;
    endfunction

    function automatic string outputs();
        return $sformatf("code %0d step %b sample_r %b sample_f %b strobe %b cal_en %b cal_done %b",
                         code, step, sample_r, sample_f, strobe, cal_en, cal_done);
    endfunction

    // every code the search can end at
    // A decision is certain only where the steady difference clears the latch band by
    // more than the settling residual left from the previous code, so both branches
    // are followed where it does not.
    bit reachable[64];

    task automatic search(real f0, int trial_code, int trial, int previous);
        real held;
        real span;
        real settle;
        real residual;
        if (trial == 0) begin
            reachable[trial_code] = 1'b1;
            return;
        end
        held = difference(f0, trial_code);
        if (previous < 0) begin
            span = 2.0;
            settle = FirstHold * Period;
        end else begin
            span = 2.0 * $sin(0.5 * (phase(centre(f0, previous)) - phase(centre(f0, trial_code))));
            if (span < 0.0) span = -span;
            settle = BitHold * Period;
        end
        residual = 2.0 * Amplitude * span * $exp(-settle / envelope(centre(f0, trial_code)));
        if (held > -Band - residual) search(f0, trial_code | (trial >> 1), trial >> 1, trial_code);
        if (held < Band + residual) search(f0, (trial_code & ~trial) | (trial >> 1), trial >> 1, trial_code);
    endtask

    function automatic string allowed();
        string text = "";
        for (int candidate = 0; candidate < 64; candidate++)
            if (reachable[candidate]) text = {text, text == "" ? "" : " ", $sformatf("%0d", candidate)};
        return text;
    endfunction

    // one calibration from reset
    // abort_tick other than NoAbort asserts rst_n abort_delay after that tick's edge, checks the
    // reset values at once and stops there. expected names the phase's output state, which is
    // checked just before the reset so that a shifted sequence cannot hide the phase.
    task automatic calibrate(string name, real f0, int abort_tick, real abort_delay, string expected);
        realtime released;
        realtime done_at;
        int done_tick;
        int tick;
        bit defined_ok;
        bit quiet_ok;
        logic [5:0] done_code;
        string label;

        label = $sformatf("%s (f0 at reset %0.1f kHz)", name, f0 / 1e3);
        done_tick = NoAbort;
        defined_ok = 1'b1;
        quiet_ok = 1'b1;

        @(negedge clk);
        rst_n = 1'b0;
        #0.001;
        check(at_reset(), {label, ": no reset at once, ", outputs()});
        repeat (3) @(negedge clk);
        check(at_reset() && defined(), {label, ": reset values not held, ", outputs()});

        reset_f0 = f0;
        watch_gate = 1'b0;
        gate_edges = 0;
        rst_n = 1'b1;
        released = $realtime;

        for (int count = 1; count <= FirstTick + DoneTick + Tail; count++) begin
            @(posedge clk);
            tick = count - FirstTick;

            if (tick == abort_tick) begin
                if (abort_delay > 0.0) #(abort_delay);
                check(expected == "" || (expected == "cal_en" && cal_en === 1'b1)
                      || (expected == "sample_r" && sample_r === 1'b1) || (expected == "sample_f" && sample_f === 1'b1)
                      || (expected == "strobe" && strobe === 1'b1) || (expected == "cal_done" && cal_done === 1'b1)
                      || (expected == "power-down" && cal_en === 1'b0 && cal_done === 1'b0),
                      $sformatf("%s: %s not as expected at tick %0d, %s", label, expected, tick, outputs()));
                rst_n = 1'b0;
                watch_gate = 1'b0;
                #0.001;
                check(at_reset(), {label, ": no reset at once, ", outputs()});
                return;
            end

            #1;
            if (!defined() && defined_ok) begin
                check(1'b0, $sformatf("%s: unknown output after tick %0d, %s", label, tick, outputs()));
                defined_ok = 1'b0;
            end
            if (cal_done === 1'b1 && done_tick == NoAbort) begin
                done_tick = tick;
                done_at = $realtime - 1.0;
                done_code = code;
            end
            if (done_tick != NoAbort && quiet_ok && (!powered_down() || code !== done_code || cal_done !== 1'b1)) begin
                check(1'b0, $sformatf("%s: calibration path active after done, tick %0d, %s", label, tick, outputs()));
                quiet_ok = 1'b0;
            end
            if (tick == DoneTick) begin
                @(negedge clk);
                #0.001;
                watch_gate = 1'b1;
            end
        end
        watch_gate = 1'b0;

        runs++;
        check(done_tick == DoneTick, $sformatf("%s: cal_done after tick %0d, expected %0d", label, done_tick, DoneTick));
        if (done_tick == NoAbort) return;
        check(done_at - released <= DoneLimit,
              $sformatf("%s: done %0.2f us after release", label, (done_at - released) / 1e3));
        check(gate_edges == 0, $sformatf("%s: %0d gated clock edges after done", label, gate_edges));

        foreach (reachable[candidate]) reachable[candidate] = 1'b0;
        search(f0, ResetCode, 32, -1);
        check((^code) !== 1'bx && reachable[code],
              $sformatf("%s: code %0d, expected %s (ideal %0d)", label, code, allowed(), ideal_code(f0)));
        if (ideal_code(f0) == 0 && code === 6'd0) rail_low++;
        if (ideal_code(f0) == 63 && code === 6'd63) rail_high++;
    endtask

    initial begin
        static int lock_codes[9] = '{1, 6, 16, 27, 32, 40, 48, 53, 62};
        int slot;

        rst_n = 1'b0;

        // offsets over the whole dac range and past both rails
        for (int index = 0; index <= 220; index++)
            calibrate("sweep", Tone * (0.60 + 0.005 * index), NoAbort, 0.0, "");

        // lock exactly at a code, so that its decision is random
        for (int repeat_index = 0; repeat_index < 3; repeat_index++)
            foreach (lock_codes[index])
                calibrate($sformatf("lock at code %0d", lock_codes[index]),
                          lock_f0() * dac(ResetCode) / dac(lock_codes[index]), NoAbort, 0.0, "");

        // reset in every phase of the sequence, then a full calibration
        calibrate("reset in first settling", Tone * 0.8, 12, Period / 4, "cal_en");
        calibrate("after reset in first settling", Tone * 0.8, NoAbort, 0.0, "");
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            slot = 32 * (6 - bit_index);
            calibrate($sformatf("reset in bit %0d settling", bit_index), Tone * 0.9, slot + 10, Period / 4, "cal_en");
            calibrate($sformatf("after reset in bit %0d settling", bit_index), Tone * 1.1, NoAbort, 0.0, "");
            calibrate($sformatf("reset in bit %0d rising sample", bit_index), Tone * 1.2, slot + 23, Period * 3 / 4, "sample_r");
            calibrate($sformatf("after reset in bit %0d rising sample", bit_index), Tone * 0.85, NoAbort, 0.0, "");
            calibrate($sformatf("reset in bit %0d falling sample", bit_index), Tone * 1.3, slot + 27, Period * 3 / 4, "sample_f");
            calibrate($sformatf("after reset in bit %0d falling sample", bit_index), Tone * 0.95, NoAbort, 0.0, "");
            calibrate($sformatf("reset in bit %0d strobe", bit_index), Tone * 0.7, slot + 29, Period / 4, "strobe");
            calibrate($sformatf("after reset in bit %0d strobe", bit_index), Tone * 1.25, NoAbort, 0.0, "");
            calibrate($sformatf("reset at bit %0d decision edge", bit_index), Tone * 1.05, slot + 32, 0.0, "");
            calibrate($sformatf("after reset at bit %0d decision edge", bit_index), Tone * 0.75, NoAbort, 0.0, "");
        end
        calibrate("reset in power-down", Tone * 1.15, LastDecision + 4, Period / 4, "power-down");
        calibrate("after reset in power-down", Tone * 0.65, NoAbort, 0.0, "");
        calibrate("reset after done", Tone * 1.4, DoneTick + 4, Period / 4, "cal_done");
        calibrate("after reset after done", Tone * 1.0, NoAbort, 0.0, "");

        check(rail_low > 0 && rail_high > 0,
              $sformatf("sweep reached code 0 %0d times and code 63 %0d times", rail_low, rail_high));
        check(model.random_decisions > 0 && model.random_high > 0 && model.random_high < model.random_decisions,
              $sformatf("%0d decisions inside the latch band, %0d of them high", model.random_decisions, model.random_high));

        failures += model.violations;
        $display("note: %0d calibrations, %0d decisions inside the latch band (%0d high)",
                 runs, model.random_decisions, model.random_high);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #40ms;
        $fatal(1, "simulation time limit reached");
    end

endmodule
