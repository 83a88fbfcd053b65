`include "constants.vams"
`include "disciplines.vams"

module sieve_lock(iin, iout);
    inout iin, iout;
    electrical iin, iout;
    electrical state1, state2;

    // tuning
    parameter real code = 32 from [0:63];
    parameter real iref_scale = 1.0 from (0:inf);
    parameter real base = 0.65 from (0:inf);
    parameter real step = 1.0 / 90 from [0:inf);

    // integrators, with the 4.5 % smaller capacitors of the drawn core; inversion is the
    // inversion coefficient of the exponential devices per microampere of I_o
    parameter real n = 1.3 from (0:inf);
    parameter real inversion = 0 from [0:inf);
    parameter real c1 = 15.8e-12 * 0.955 from (0:inf);
    parameter real c2 = 7.9e-12 * 0.955 from (0:inf);

    // term ratios in units of the state transconductance I_o / n U_T
    parameter real input_ratio = 1 from (0:inf);
    parameter real loss_ratio = 1 from (0:inf);
    parameter real state_ratio = 2 from (0:inf);
    parameter real feed_ratio = 1 from (0:inf);
    parameter real leak_ratio = 0;

    // temperature laws around tnom_c, relative per kelvin (leak_slope absolute)
    parameter real tnom_c = 27;
    parameter real tc_base = 0;
    parameter real tc_step = 0;
    parameter real tc_n = 0;
    parameter real tc_c1 = 0;
    parameter real tc_c2 = 0;
    parameter real tc_input = 0;
    parameter real tc_loss = 0;
    parameter real tc_state = 0;
    parameter real tc_feed = 0;
    parameter real leak_slope = 0;

    // shot-noise equivalents in units of I_o, and one scale fitted to the transistors
    parameter real noise_c1 = 14 from [0:inf);
    parameter real noise_c2 = 4 from [0:inf);
    parameter real noise_out = 2 from [0:inf);
    parameter real noise_scale = 1 from [0:inf);

    parameter real r_in = 1 from (0:inf);

    real dt, ut, iref, io, nut, cap1, cap2;
    real a, l, k, b, d;
    real x, v0, v1, v2;

    analog begin
        dt = $temperature - (tnom_c + `P_CELSIUS0);
        ut = `P_K * $temperature / `P_Q;
        iref = 1e-6 * $temperature / 300.15 * iref_scale;
        io = iref * (base * (1 + tc_base * dt) + step * (1 + tc_step * dt) * code);
        nut = n * (1 + tc_n * dt) * (1 + sqrt(1 + 4 * inversion * io * 1e6)) / 2 * ut;
        cap1 = c1 * (1 + tc_c1 * dt);
        cap2 = c2 * (1 + tc_c2 * dt);
        a = input_ratio * (1 + tc_input * dt);
        l = loss_ratio * (1 + tc_loss * dt);
        k = state_ratio * (1 + tc_state * dt);
        b = feed_ratio * (1 + tc_feed * dt);
        d = leak_ratio + leak_slope * dt;

        // compressor, input held near ground
        I(iin) <+ V(iin) / r_in;
        x = V(iin) / r_in;
        v0 = nut * ln(max(1 + x / io, 1e-9));

        v1 = V(state1);
        v2 = V(state2);

        // lossy integrator on C1, with its balancing terms from vref
        I(state1) <+ cap1 * ddt(v1);
        I(state1) <+ -io * (a * limexp((v0 - v1) / nut) - k * limexp((v2 - v1) / nut)
                            + (k + l - a) * limexp(-v1 / nut) - l);

        // lossless integrator on C2
        I(state2) <+ cap2 * ddt(v2);
        I(state2) <+ -io * (b * limexp((v1 - v2) / nut) - (b - d) * limexp(-v2 / nut) - d);

        // expander, signal part sunk from iout
        I(iout) <+ io * (limexp(v1 / nut) - 1);

        // noise
        I(state1) <+ white_noise(2 * `P_Q * io * noise_c1 * noise_scale, "c1");
        I(state2) <+ white_noise(2 * `P_Q * io * noise_c2 * noise_scale, "c2");
        I(iout) <+ white_noise(2 * `P_Q * io * noise_out * noise_scale, "out");
    end
endmodule
