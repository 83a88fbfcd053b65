`timescale 1ns / 1ps

module filter_model #(
    parameter real Period = 208.334,
    parameter int Seed = 1
) (
    input  real        reset_f0,
    input  logic [5:0] code,
    input  logic [7:0] step,
    input  logic       sample_r,
    input  logic       sample_f,
    input  logic       strobe,
    input  logic       cal_en,
    output logic       dec
);

    import filter_law::*;

    localparam real Rest = 1.2;

    // output phasor relative to the tone, and the one it settles to
    real target_re = 0.0;
    real target_im = 0.0;
    real phasor_re = 0.0;
    real phasor_im = 0.0;
    real tau = envelope(Tone);
    realtime updated = 0.0;
    bit known = 1'b0;

    int tone_step = 0;
    realtime step_start = 0.0;

    real held_r = Rest;
    real held_f = Rest;
    bit held_r_known = 1'b0;
    bit held_f_known = 1'b0;
    realtime hold_r = 0.0;
    realtime hold_f = 0.0;

    logic decision = 1'bx;
    int seed = Seed;
    int violations = 0;
    int random_decisions = 0;
    int random_high = 0;

    initial dec = 1'bx;

    // envelope settling
    task automatic advance();
        real decay;
        decay = $exp(-($realtime - updated) / tau);
        phasor_re = target_re + (phasor_re - target_re) * decay;
        phasor_im = target_im + (phasor_im - target_im) * decay;
        updated = $realtime;
    endtask

    // Reduction xor stands in for $isunknown, which returns 1 for a concatenation in Icarus 13.
    always @(code or step or cal_en or reset_f0) begin
        real angle;
        advance();
        known = (^{code, step, cal_en}) !== 1'bx;
        target_re = 0.0;
        target_im = 0.0;
        if (known) begin
            tau = envelope(centre(reset_f0, code));
            if (cal_en && $onehot(step)) begin
                angle = phase(centre(reset_f0, code));
                target_re = $cos(angle);
                target_im = $sin(angle);
            end
        end
    end

    // tone phase from the step schedule
    always @(step) begin
        for (int index = 0; index < 8; index++)
            if (step === 8'd1 << index) begin
                tone_step = index;
                step_start = $realtime;
            end
    end

    // readout load voltage, inverted copy of the output
    task automatic sense(output real volts, output bit valid);
        real theta;
        advance();
        // The samplers hold half a clock after the tone's crossings, and the tone with the
        // calibration path lags the clock's phase by the same angle at lock.
        theta = 2.0 * Pi * (tone_step + ($realtime - step_start) / Period - 0.5) / 8.0;
        volts = Rest - Amplitude * (phasor_re * $sin(theta) + phasor_im * $cos(theta));
        valid = known;
    endtask

    // samplers hold on their falling edge
    always @(negedge sample_r) begin
        sense(held_r, held_r_known);
        hold_r = $realtime;
    end

    always @(negedge sample_f) begin
        sense(held_f, held_f_known);
        hold_f = $realtime;
    end

    // latch
    // A sampler that still tracks when the strobe rises is read live, and the
    // strobe is reported, because the latch's kickback would land on its capacitor.
    always @(posedge strobe) begin
        real rising;
        real falling;
        bit rising_known;
        bit falling_known;
        real held;

        rising = held_r;
        falling = held_f;
        rising_known = held_r_known;
        falling_known = held_f_known;
        if (sample_r !== 1'b0 || $realtime - hold_r < Period / 4) begin
            violations++;
            $display("FAIL strobe at %0.3f us while the rising sampler tracks", $realtime / 1e3);
            if (sample_r !== 1'b0) sense(rising, rising_known);
        end
        if (sample_f !== 1'b0 || $realtime - hold_f < Period / 4) begin
            violations++;
            $display("FAIL strobe at %0.3f us while the falling sampler tracks", $realtime / 1e3);
            if (sample_f !== 1'b0) sense(falling, falling_known);
        end

        held = rising - falling;
        if (!rising_known || !falling_known) begin
            decision = 1'bx;
        end else if (held < Band && held > -Band) begin
            decision = $urandom(seed) % 2;
            random_decisions++;
            if (decision) random_high++;
        end else begin
            decision = held > 0.0;
        end
        dec = 1'bx;
    end

    always @(negedge strobe) dec = decision;

endmodule
