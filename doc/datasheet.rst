Sieve-lock datasheet
====================

Sieve-lock is a class-A log-domain band-pass filter for SKY130 with a centre frequency of 600 kHz, a Q of 2 and unity current gain at f0. It calibrates its own centre frequency at start-up against a 600 kHz tone derived from the 4.8 MHz clock, then switches its calibration path off. It is meant for the carrier in the receive channel of a bio-impedance patch.

The filter core is drawn. Every whole-circuit figure in this sheet comes from the extracted core with the other blocks as schematics, and names the run that made it.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iin
     - input
     - signal current, AC only. The source must have no more than 0.5 pF to vss, because the input node is about 39 kohm.
   * - iout
     - output
     - I_o plus the filtered signal, sunk from the next stage's pfet diode. The testbenches load it with a pfet diode of w = 40 um, l = 1 um on its own supply, which holds iout about one V_SG below that supply.
   * - iref
     - input
     - PTAT reference, 1 uA at 27 C, sourced into the DAC's nfet mirror
   * - clk
     - input
     - 4.8 MHz, to cal_ctrl
   * - rst_n
     - input
     - active low; calibration starts at its rising edge
   * - cal_done
     - output
     - high once the code is frozen and the calibration path is off
   * - code[5:0]
     - output
     - the calibrated DAC code

The analog top (``cells/sieve_lock.spice``) also brings out the logic's ports (code, step, sample_r, sample_f, strobe, cal_en and dec), because cal_ctrl is synthesised logic placed beside it.

Operation
---------

Each state is a current I_o e^((v - vref)/n U_T) carried on a gate voltage. The compressor turns the input current I_o + x into v0, the lossy integrator on C1 forms v1 from v0 and v2, the lossless integrator on C2 forms v2 from v1, and the expander turns v1 back into the output current. Every term of each integrator is an exponential nfet pair sharing a source node, held by a local loop so that the device whose gate is the integrator's own state carries exactly I_o. The balancing terms are driven from vref, the gate voltage of a diode of two units carrying 2 I_o on a raised source of about 0.25 V.

The DAC sets I_o = I_ref (0.65 + code / 90). After rst_n rises, cal_ctrl turns the calibration path on, starts the tone at code 32, and runs a successive-approximation search over six bits. Each bit gets three tone periods of settling and one of measurement. In the measuring period two samplers hold the readout load at the tone's rising and falling zero crossings, and the latch compares them. The search keeps the largest code that is not too fast. The calibration path is off and cal_done is high 48.3 us after the synchronised release.

While cal_en is high the compressor cuts iin off, so a carrier already present at the input cannot move the measured phase.

Performance
-----------

Figures on the extracted core, at tt (1.8 V, 27 C), slow (ss, 1.62 V, -10 C, res and cap high) and fast (ff, 1.98 V, 70 C, res and cap low). Every figure comes from the whole run of ``signoff run signoff/sieve_lock.toml`` in a clean-clone run of ``.ci/run`` on the core as now drawn and extracted, with the DAC, bias, tone, readout and latch as schematics.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - specification
   * - calibrated code
     - 32
     - 58
     - 12
     - 1 to 62
   * - f0
     - 607.3 kHz
     - 611.3 kHz
     - 616.5 kHz
     - 576 to 624 kHz
   * - Q
     - 2.227
     - 2.229
     - 2.235
     - 1.7 to 2.3
   * - gain at f0
     - +0.14 dB
     - +0.19 dB
     - -0.06 dB
     - -1 to +1 dB
   * - f0 at code 32, before calibration
     - +1.2 %
     - -19.9 %
     - +30.4 %
     - reported
   * - THD, 0.5 uA peak at 600 kHz
     - 1.53 %
     - 1.26 %
     - 1.33 %
     - 1 % at most
   * - noise, 300 kHz to 1.2 MHz, input-referred
     - 2.86 nA rms
     - 2.80 nA rms
     -
     - 3 nA rms at most
   * - calibration time from reset release
     - 48.75 us
     - 48.75 us
     - 48.75 us
     - 80 us at most
   * - start-up from zero state
     - 15.4 us
     - 14.3 us
     - 9.9 us
     - 20 us at most
   * - supply current after calibration
     - 17.42 uA analog plus 0.077 uA logic (estimate)
     -
     -
     - 20 uA at most

On the previous drawing, 4 of 20 mismatch samples at tt locked off frequency (444.5 to 652.1 kHz), most likely because the circuit still held the limit cycle described below (not proven sample by sample). On the present drawing, 20 samples at slow and 20 at fast (``make mismatch-corners``, run while the calibration transient still used a relative tolerance of 1e-4) all locked inside 576 to 624 kHz (591.7 to 615.7 kHz), Q spanned 1.97 to 2.49 with 13 of the 40 above 2.3, and 6 slow samples ended at code 63. On the present drawing at tt (the whole sign-off run above, 20 samples), every sample locked at 607.3 to 615.7 kHz with codes 25 to 39, and Q spanned 1.99 to 2.47 with 6 samples above 2.3; the error before calibration had a sigma of 3.9 % (-5.3 to +9.8 %).

The supply current is the analog current from the transient plus an estimate from OpenSTA's report_power on the synthesised cal_ctrl with its clock gate closed, which is not a simulation. The whole set of rows, with mismatch, is in the sign-off table that ``make test`` leaves in ``build/signoff/sieve_lock/spec/table.md``, and the rows not met are listed in ``signoff/pending``.

Layout
------

The core measures 228.6 um by 203.7 um (46,701 um2 by the sign-off's count). Each group of exponential units that share a source node is one row of 5 um by 2-finger units in a mirrored common-centroid order with a dummy at each end, every device sits in its own guard ring, and C1 and C2 are arrays of 26.6 um MIM units, C1 at both ends of two rows and C2 between. No dummy ring surrounds the capacitor array.

The picture below is drawn from the built GDS by ``make layout-png`` (layout/picture.py).

.. image:: core_layout.png

Known limits
------------

The THD at 0.5 uA peak is 1.3 to 1.5 % against 1 %. The integrators' source-node loops no longer set it. The compressor's input node v0, about 39 kohm, carries the source capacitance and the gates on v0, and its output alone shows most of the distortion.

Mismatch is not yet covered by the sizing. The lossless integrator's positive-term pfet mirror runs in weak inversion at about I_o and gives three quarters of the spread of Q and most of the 4 % sigma of f0 before calibration, so Q leaves 2.3 in about a third of the samples and the slow corner can run out of code.

On the first extraction the filter kept a limit cycle near f0 after start-up, because the wiring of the drawn core slowed the source-node loops until their sinks reached their current limits. The lossy drain capacitor is now 3 x 3 um and the limits are wider; start-up then takes 9.9 to 15.4 us, the loop testbench's least margin is 48.4 deg (tt), and the .noise total at tt, which had read nan, is 2.86 nA rms.

The readout holds 200 mV of swing at every corner and crossing of the specification, but at ff, 1.62 V, 70 C with the passives high its load falls to about 0.09 V.
