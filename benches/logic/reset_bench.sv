`timescale 1ns / 1ps

module reset_bench;

    localparam real HalfPeriod = 104.167;
    localparam real Period = 2 * HalfPeriod;
    localparam real Asserted = 3.3 * Period;
    localparam real Settling = Period;
    localparam real Released = 14.5 * Period;
    localparam int After = 16;
    localparam int Width = 19;

    // every register and rst_n start unknown, and dec stays unknown because the latch never strobes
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

    cal_ctrl dut (.*);

    always #HalfPeriod clk = ~clk;

    logic [Width-1:0] outputs;
    assign outputs = {code, step, sample_r, sample_f, strobe, cal_en, cal_done};

    bit watching = 1'b0;
    bit [Width-1:0] seen = '0;
    int unknowns = 0;

    function automatic string name(int index);
        if (index >= 13) return $sformatf("code[%0d]", index - 13);
        if (index >= 5) return $sformatf("step[%0d]", index - 5);
        case (index)
            4: return "sample_r";
            3: return "sample_f";
            2: return "strobe";
            1: return "cal_en";
            default: return "cal_done";
        endcase
    endfunction

    task automatic inspect();
        for (int index = 0; index < Width; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !seen[index]) begin
                seen[index] = 1'b1;
                unknowns++;
                $display("UNKNOWN %s is %b at %0.3f us", name(index), outputs[index], $realtime / 1e3);
            end
    endtask

    always @(outputs or posedge clk or negedge clk)
        if (watching) inspect();

    initial begin
        #(Asserted);
        rst_n = 1'b0;
        #(Settling);
        watching = 1'b1;
        inspect();
        #(Released - Asserted - Settling);
        rst_n = 1'b1;
        repeat (After) @(posedge clk);
        @(negedge clk);
        watching = 1'b0;
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "simulation time limit reached");
    end

endmodule
