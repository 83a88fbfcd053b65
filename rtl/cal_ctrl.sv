`timescale 1ns / 1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [5:0] code,
    output logic [7:0] step,
    output logic       sample_r,
    output logic       sample_f,
    output logic       strobe,
    output logic       cal_en,
    output logic       cal_done
);

    localparam logic [7:0] LastDecision = 8'd224;
    localparam logic [7:0] DoneTick = 8'd232;

    logic       gate_open;
    logic       gated_clk;
    logic [1:0] release_sync;
    logic       core_rst_n;
    logic       started;
    logic [7:0] tick;
    logic [7:0] index;
    logic [5:0] trial;
    logic       decide;
    logic       rise_due;
    logic       fall_due;

    // clock gate
    always_latch begin
        if (!clk) gate_open = !cal_done;
    end

    assign gated_clk = clk & gate_open;

    // reset release
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign core_rst_n = release_sync[1];

    // sequence timer
    // The outputs are registered from index, the tick number of the coming
    // edge, so that none of them is a decode of a changing counter.
    always_comb begin
        if (!started) index = 8'd0;
        else if (cal_done) index = tick;
        else index = tick + 8'd1;
    end

    always_ff @(posedge gated_clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            started <= 1'b0;
            tick <= 8'd0;
        end else begin
            started <= 1'b1;
            tick <= index;
        end
    end

    // tone, readout and latch controls
    // A slot is 32 ticks (four periods). Slot 0 settles, and slots 1 to 6
    // each try one bit and measure in their last period.
    always_ff @(posedge gated_clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            step <= 8'd0;
            rise_due <= 1'b0;
            fall_due <= 1'b0;
            strobe <= 1'b0;
            cal_en <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            cal_en <= index < LastDecision;
            cal_done <= index >= DoneTick;
            step <= (index < LastDecision) ? 8'd1 << index[2:0] : 8'd0;
            rise_due <= index[7:5] != 3'd0 && index[4:0] == 5'd23;
            fall_due <= index[7:5] != 3'd0 && index[4:0] == 5'd27;
            strobe <= index[7:5] != 3'd0 && index[4:0] == 5'd29;
        end
    end

    // sampler timing
    // The samples are retimed on the falling edge, so that each hold falls half a clock after
    // the tone's crossing, in the middle of a tone step and away from the steps' switching.
    always_ff @(negedge gated_clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            sample_r <= 1'b0;
            sample_f <= 1'b0;
        end else begin
            sample_r <= rise_due;
            sample_f <= fall_due;
        end
    end

    // successive approximation
    // dec is sampled without a synchroniser because the latch has held it
    // since the end of the strobe, two clocks before the deciding edge.
    assign decide = started && !cal_done && index[4:0] == 5'd0 && index[7:6] != 2'd0;

    always_ff @(posedge gated_clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            code <= 6'd32;
            trial <= 6'b100000;
        end else if (decide) begin
            code <= (dec ? code : code & ~trial) | (trial >> 1);
            trial <= trial >> 1;
        end
    end

endmodule
