Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second reading of the plan added two cases. The table keeps each failing case, its severity, the fix and the test or run that covers it, with what that run printed. Every figure here comes from the schematic at the typical corner unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run, and what it printed
   * - 1
     - Balancing terms built as plain currents turn the lossless integrator lossy and the filter stops being a band-pass.
     - high
     - Every balancing term is an exponential device driven from vref. Only the lossy integrator's loss term is a plain sink.
     - ``make review`` (lossless phase deck, code 27): phase from v1 to v2 is -91.7 deg at 600 kHz but falls to -171 deg at 6 MHz, so the test's range of -90 +/- 2 deg from 60 kHz to 6 MHz is not met at its upper end. Gain at 10 kHz is -39.5 dB (limit below -30 dB). Rows gain and q are run by the tune bench.
   * - 2
     - The readout copy's gate load on v1 is present while the code is found and gone afterwards, so f0 moves after calibration.
     - high
     - The copy is cascoded and switched off at its cascode gate.
     - ``make review`` (core at code 27 with the input switch closed, f0 from the -3 dB points): the copy moves f0 by -0.083 % (limit 0.1 %), with the readout block as the load. The readout block bench measured a lag of 2.8 ns at typical with a 115 kohm load. The load is now 144 kohm for a copy ratio of 4, and the readout bench has not been run again since.
   * - 3
     - The f0 error budget took the step and the tone images too small.
     - high
     - The budget is signed and taken at each corner's code.
     - tune at every corner (row f0). The logic bench with an ideal biquad is not built yet.
   * - 4
     - Exponential devices sized for an inversion coefficient of 0.1 leave a large second harmonic.
     - high
     - Every exponential device is a unit of w/l = 200 (l = 0.5 um), an inversion coefficient near 0.01 by the EKV specific current.
     - ``make review`` (exp_law deck): the ln-slope of each term over 0.3 to 2.3 times its bias departs from its slope at bias by 4.4 % (lossy input term), 4.6 % (lossy state term) and 5.2 % (lossless input term), against the 1 % the review asked for. The model's gm/Id is 7 % below its weak-inversion peak at 1 uA for this size. Still open. The linearity bench gives a THD of 3.63 % at typical, 2.80 % at slow and 5.99 % at fast (row thd, 1 %).
   * - 5
     - The slow corner's code sits near the rail, and mismatch takes it to 63.
     - high
     - C1 and C2 are centred for code 27 at typical with n measured on the project's own devices (1.4 to 1.5 at the raised source).
     - ``make mismatch-corners`` (20 samples of tune at slow and fast): not run yet.
   * - 6
     - The logic in d_cosim draws nothing from vdd, so the supply figure leaves it out.
     - medium
     - tune adds an OpenSTA report_power estimate of the synthesised cal_ctrl with its clock gate closed, and prints both parts.
     - tune prints idd_analog_ua and idd_logic_estimate_ua (0.077 uA with the gate closed, 4.66 uA with it held open). The planted fault that holds the gate open is not built yet.
   * - 7
     - At the ss, -10 C, passives-low crossing the readout swing falls under 200 mV.
     - medium
     - The readout is sized for 200 mV at that crossing.
     - readout block bench: 178 mV at the crossing, with R k_c held at 575 kohm so that the load stays above 0.45 V at the other extreme (0.473 V). The two limits cannot both be met with a plain resistive load, so this case is still open. The crossing runs outside CI are not run yet.
   * - 8
     - The noise budget counted every source as if it sat at the input.
     - medium
     - Noise is budgeted with the weights of each source's position.
     - noise bench (sign-off run): 2.83 nA rms at typical and 3.24 nA at slow against 3 nA. Shares of the output noise power at typical: lossless integrator 28.8 %, lossy integrator 27.7 %, bias 18.3 %, expander 13.0 %, compressor 6.3 %, DAC 5.8 %. The slow corner misses, and the budget's fallback (the lossless state at Q I_o) is not built yet. Dynamic range 31.5 dB at typical.
   * - 9
     - A carrier already present at iin during calibration shifts the measured phase and locks the filter far off frequency.
     - high
     - The compressor cuts iin off through a transmission gate while cal_en is high, and the tone drives the log node v0 directly.
     - carrier bench (the tune bench with a 0.5 uA carrier at 600 kHz, leading by 90 deg, at iin from power-up), row function_carrier at typical.
   * - 10
     - vref, as the gate voltage of a diode with its source at vss, leaves no room for the device that sinks each integrator's source node, and a compressor without a vref port cannot follow a raised reference.
     - high
     - The vref diode sits on a raised source of about 0.25 V made by a strong-inversion device in the bias block, and the compressor takes vref and refers v0 to it through a regulated source node, as the integrators do.
     - tune and startup benches (operating point: sref 0.25 V, integrator source nodes 0.24 to 0.25 V).
