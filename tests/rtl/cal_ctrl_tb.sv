`timescale 1ns / 1ps

module cal_ctrl_tb;

    localparam real HalfPeriod = 104.1667;
    localparam int Periods = 29;
    localparam int DoneEdge = 8 * Periods;
    localparam int Tail = 40;
    localparam int NoAbort = -100;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dec = 1'bx;
    logic [5:0] code;
    logic [7:0] step;
    logic       sample_r;
    logic       sample_f;
    logic       strobe;
    logic       cal_en;
    logic       cal_done;

    int passed = 0;
    int failed = 0;
    int needed = 0;
    bit watch_idle = 1'b0;
    int idle_events = 0;

    cal_ctrl dut (.*);

    always #HalfPeriod clk = ~clk;

    // filter and latch stand-in
    // dec is unknown while the latch resolves, so an early sample shows up as X.
    always @(posedge strobe) dec = 1'bx;
    always @(negedge strobe) dec = code < needed;

    // activity after cal_done
    always @(code or step or sample_r or sample_f or strobe or cal_en or cal_done)
        if (watch_idle) idle_events++;
    always @(posedge dut.gated_clk)
        if (watch_idle) idle_events++;

    function automatic int final_code(int target);
        if (target <= 0) return 0;
        if (target > 64) return 63;
        return target - 1;
    endfunction

    function automatic bit measuring(int period);
        return period >= 7 && period <= 27 && period % 4 == 3;
    endfunction

    task automatic check(string name, bit ok, string detail);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic bit reset_state();
        return code === 6'd32 && step === 8'd0 && sample_r === 1'b0 && sample_f === 1'b0
            && strobe === 1'b0 && cal_en === 1'b0 && cal_done === 1'b0;
    endfunction

    function automatic bit defined();
        // Reduction xor is used because $isunknown of a concatenation returns 1 in Icarus 13.
        return (^{code, step, sample_r, sample_f, strobe, cal_en, cal_done}) !== 1'bx;
    endfunction

    // one calibration from reset
    // abort_at other than NoAbort asserts rst_n half a clock after that edge and stops there.
    task automatic calibrate(string name, int target, int abort_at);
        int   expected_code;
        int   period;
        int   phase;
        int   bit_index;
        bit   code_ok = 1'b1;
        bit   control_ok = 1'b1;
        bit   defined_ok = 1'b1;
        int   en_edge = -100;
        int   done_edge = -100;
        bit   last_en = 1'b0;
        bit   last_done = 1'b0;
        string where = "";

        needed = target;
        @(negedge clk);
        rst_n = 1'b0;
        #5;
        check({name, " async reset"}, reset_state(), $sformatf("code %0d cal_en %b", code, cal_en));
        repeat (3) @(negedge clk);
        check({name, " reset values"}, reset_state() && defined(),
              $sformatf("code %b step %b sample %b%b strobe %b cal_en %b cal_done %b", code, step, sample_r, sample_f, strobe, cal_en, cal_done));
        rst_n = 1'b1;
        expected_code = 32;

        for (int k = -2; k < DoneEdge + Tail; k++) begin
            @(posedge clk);
            if (k >= 64 && k <= 224 && k % 32 == 0) begin
                bit_index = 5 - (k - 64) / 32;
                if (!(expected_code < target)) expected_code &= ~(1 << bit_index);
                if (bit_index > 0) expected_code |= 1 << (bit_index - 1);
            end
            @(negedge clk);
            if (k == DoneEdge) watch_idle = 1'b1;

            if (!defined()) begin
                if (defined_ok) where = $sformatf("X or Z after edge %0d", k);
                defined_ok = 1'b0;
            end
            if (code !== expected_code[5:0]) begin
                if (code_ok) $display("  %s: code %0d, expected %0d after edge %0d", name, code, expected_code, k);
                code_ok = 1'b0;
            end

            period = k < 0 ? -1 : k / 8;
            phase = k < 0 ? 0 : k % 8;
            if (k < 0 || k >= 224) begin
                if (step !== 8'd0 || sample_r !== 1'b0 || sample_f !== 1'b0 || strobe !== 1'b0 || cal_en !== 1'b0) begin
                    if (control_ok) $display("  %s: controls active after edge %0d", name, k);
                    control_ok = 1'b0;
                end
            end else if (step !== 8'(1 << phase) || cal_en !== 1'b1
                || sample_r !== (phase == 0 && measuring(period))
                || sample_f !== (phase == 4 && measuring(period))
                || strobe !== (phase == 5 && measuring(period))) begin
                if (control_ok)
                    $display("  %s: step %b sample_r %b sample_f %b strobe %b cal_en %b after edge %0d",
                             name, step, sample_r, sample_f, strobe, cal_en, k);
                control_ok = 1'b0;
            end

            if (cal_en === 1'b1 && !last_en) en_edge = k;
            if (cal_done === 1'b1 && !last_done) done_edge = k;
            last_en = cal_en === 1'b1;
            last_done = cal_done === 1'b1;

            if (k == abort_at) begin
                rst_n = 1'b0;
                #5;
                check({name, " reset in the middle"}, reset_state(), $sformatf("code %0d cal_en %b step %b", code, cal_en, step));
                check({name, " defined"}, defined_ok, where);
                check({name, " code sequence"}, code_ok, "code departs from the search");
                check({name, " control timing"}, control_ok, "step, sample or strobe off");
                return;
            end
        end

        watch_idle = 1'b0;
        check({name, " final code"}, code === 6'(final_code(target)),
              $sformatf("code %0d, expected %0d", code, final_code(target)));
        check({name, " code sequence"}, code_ok, "code departs from the search");
        check({name, " control timing"}, control_ok, "step, sample or strobe off");
        check({name, " release"}, en_edge == 0, $sformatf("cal_en rose %0d edges late", en_edge));
        check({name, " done timing"}, done_edge == DoneEdge,
              $sformatf("cal_done after edge %0d, expected %0d", done_edge, DoneEdge));
        check({name, " idle after done"}, idle_events == 0, $sformatf("%0d events after cal_done", idle_events));
        check({name, " defined"}, defined_ok, where);
        idle_events = 0;
    endtask

    initial begin
        static int targets[$] = '{0, 1, 2, 17, 31, 32, 33, 47, 62, 63, 64};

        repeat (3) @(negedge clk);
        check("power-up reset values", reset_state() && defined(), "outputs undefined in reset");

        foreach (targets[i]) calibrate($sformatf("needed %0d", targets[i]), targets[i], NoAbort);

        calibrate("abort during settling", 40, 20);
        calibrate("after abort", 40, NoAbort);
        calibrate("abort at a decision", 12, 96);
        calibrate("after abort", 12, NoAbort);
        calibrate("abort in power-down", 50, 227);
        calibrate("after abort", 50, NoAbort);
        calibrate("restart after done", 9, NoAbort);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "cal_ctrl testbench failed");
        $finish;
    end

    initial begin
        #5ms;
        $display("FAIL testbench timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "timeout");
    end

endmodule
