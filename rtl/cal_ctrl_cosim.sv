`timescale 1ns / 1ps

// ngspice d_cosim passes one input and one output vector, most significant
// bit first in the instance brackets.
module cal_ctrl_cosim (
    input  logic [2:0]  ins,
    output logic [18:0] outs
);

    logic [2:0] level;
    logic [5:0] code;
    logic [7:0] step;
    logic       sample_r;
    logic       sample_f;
    logic       strobe;
    logic       cal_en;
    logic       cal_done;

    // input levels
    // The input bridges report X while a ramp is between their thresholds, and
    // 0 to X to 1 would clock the flops twice, so each bit keeps its last level.
    always_latch begin
        for (int i = 0; i < 3; i++)
            if (ins[i] === 1'b0 || ins[i] === 1'b1) level[i] = ins[i];
    end

    cal_ctrl core (
        .clk     (level[2]),
        .rst_n   (level[1]),
        .dec     (level[0]),
        .code    (code),
        .step    (step),
        .sample_r(sample_r),
        .sample_f(sample_f),
        .strobe  (strobe),
        .cal_en  (cal_en),
        .cal_done(cal_done)
    );

    assign outs = {code, step, sample_r, sample_f, strobe, cal_en, cal_done};

endmodule
