Sieve-lock datasheet
====================

Sieve-lock is a class-A log-domain band-pass filter for SKY130 with a centre frequency of 600 kHz, a Q of 2 and unity current gain at f0. It calibrates its own centre frequency at start-up against a 600 kHz tone derived from the 4.8 MHz clock, then switches its calibration path off. It is meant for the carrier in the receive channel of a bio-impedance patch.

Every figure in this sheet comes from the schematic, with junction areas and estimated wire loads, and names the run that made it. No block is drawn yet.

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
     - signal current, AC only. The source must have no more than 0.5 pF to vss, because the input node is about 35 kohm.
   * - iout
     - output
     - I_o plus the filtered signal, sunk from the next stage's pfet diode (node at 0.6 V or above)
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

Performance at typical
----------------------

Figures from the tune bench of ``signoff run signoff/sieve_lock.toml`` at tt, 1.8 V, 27 C (schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - specification
   * - calibrated code
     - 29
     - 1 to 62
   * - f0
     - 597.7 kHz
     - 576 to 624 kHz
   * - Q
     - 2.15
     - 1.7 to 2.3
   * - gain at f0
     - -0.13 dB
     - -1 to +1 dB
   * - f0 at code 32, before calibration
     - +2.8 %
     - reported
   * - calibration time from reset release
     - 48.75 us
     - 80 us at most
   * - supply current after calibration
     - 16.89 uA analog plus 0.077 uA logic (estimate)
     - 20 uA at most

The logic's part is an estimate from OpenSTA's report_power on the synthesised cal_ctrl with its clock gate closed, not a simulation. The whole set of rows at every corner, with mismatch, is in the sign-off table that ``make test`` leaves in ``build/signoff/sieve_lock/spec/table.md``, and the rows not met are listed in ``signoff/pending``.

Known limits
------------

The measured path lags the filter's gain peak. At typical, code 32, the copy's phase crosses zero at 590 kHz while the output peaks at 617 kHz. The lag comes from the input node, the integrators' local loops and the copy path. Both samplers therefore hold about 26 ns after the tone's crossings, set by an RC of res_high_po and MIM, and the lock then falls within 0.4 % of 600 kHz at typical. The delay moves with the resistor, capacitor and gate-threshold corners.

The slow corner needs more current than code 63 gives, and the fast corner locks at code 4, so the DAC's range is not centred on the corners' needs. The gain at f0 moves by -2.3 and +1.3 dB at the slow and fast corners, and Q leaves its range in 6 of 20 mismatch samples.

The exponential devices depart from the ideal law by 4 to 5 % in ln-slope over 0.3 to 2.3 times their bias, against the 1 % the design review asked for, and the THD at 0.5 uA peak is 3.6 % at typical.
