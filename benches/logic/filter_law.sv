`timescale 1ns / 1ps

package filter_law;

    localparam real Pi = 3.14159265358979;
    localparam real Tone = 600e3;
    localparam real Q = 2.0;
    localparam int ResetCode = 32;

    // The tone's harmonics 7, 9, 15 and 17 through the band-pass add to the
    // output at the sample instants as a fixed phase lead.
    localparam real ImageLead = 0.0166;

    // readout amplitude at the load and latch offset band, as differences
    localparam real Amplitude = 0.2;
    localparam real Band = 0.013;

    function automatic real dac(int code);
        return 0.65 + code / 90.0;
    endfunction

    function automatic real centre(real reset_f0, int code);
        return reset_f0 * dac(code) / dac(ResetCode);
    endfunction

    // phase at the tone, positive (a lead) when f0 is above it
    function automatic real phase(real f0);
        return $atan(Q * (f0 / Tone - Tone / f0)) + ImageLead;
    endfunction

    // held difference, rising crossing minus falling; the load inverts the copy current
    function automatic real difference(real reset_f0, int code);
        return -2.0 * Amplitude * $sin(phase(centre(reset_f0, code)));
    endfunction

    // envelope time constant 2Q/w0, in ns
    function automatic real envelope(real f0);
        return 1e9 * Q / (Pi * f0);
    endfunction

    // f0 at which the total phase is zero
    function automatic real lock_f0();
        real slope = $tan(-ImageLead) / Q;
        return Tone * (slope + $sqrt(slope * slope + 4.0)) / 2.0;
    endfunction

    // largest code that is not too fast, 0 when every code is
    function automatic int ideal_code(real reset_f0);
        int best = 0;
        for (int code = 0; code < 64; code++)
            if (difference(reset_f0, code) > 0.0) best = code;
        return best;
    endfunction

endpackage
