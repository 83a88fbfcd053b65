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
     - tune at every corner (row f0). The logic bench (``benches/logic.tcl``) runs cal_ctrl in Icarus against the filter's law with Q = 2 and the images' lead of 0.0166 rad, over 221 offsets of f0 before calibration from 360 to 1020 kHz and 27 runs locked exactly at a code: every final code is the ideal one, or within one step of it where a decision falls inside the latch's 13 mV band (failures = 0). The lead of 0.0166 rad is taken as given there; an ideal biquad fed by the eight-step tone was not simulated to confirm it.
   * - 4
     - Exponential devices sized for an inversion coefficient of 0.1 leave a large second harmonic.
     - high
     - Every exponential device is a unit of w/l = 200 (l = 0.5 um), an inversion coefficient near 0.01 by the EKV specific current.
     - exp_law deck (schematic, typical): n = 1.51 at bias, and the ln-slope of each term over 0.3 to 2.3 times its bias departs from its slope at bias by 3.5 to 3.7 %, against the 1 % the review asked for. Still open. The THD at 0.5 uA peak is in row 11.
   * - 5
     - The slow corner's code sits near the rail, and mismatch takes it to 63.
     - high
     - C1 and C2 are centred for code 27 at typical with n measured on the project's own devices (1.4 to 1.5 at the raised source).
     - Core bench on the extracted core: codes 31 (tt), 55 (slow) and 10 (fast) before the start-up repair, 56 at slow after it. ``make mismatch-corners`` (20 samples of tune at slow and fast, present drawing): 6 of 20 slow samples end at code 63, still inside 576 to 624 kHz (591.7 kHz the lowest). Not met.
   * - 6
     - The logic in d_cosim draws nothing from vdd, so the supply figure leaves it out.
     - medium
     - tune adds an OpenSTA report_power estimate of the synthesised cal_ctrl with its clock gate closed, and prints both parts.
     - tune prints idd_analog_ua and idd_logic_estimate_ua (0.077 uA with the gate closed, 4.66 uA with it held open). The logic bench checks that the gated clock inside cal_ctrl has no edge after cal_done. A planted patch that holds the gate open and raises the logic part is not built.
   * - 7
     - At the ss, -10 C, passives-low crossing the readout swing falls under 200 mV.
     - medium
     - The readout is sized for 200 mV at that crossing.
     - Readout block bench at every corner and crossing (schematic): 211 mV at the ss, -10 C, passives-low crossing and 301 mV or more elsewhere, with a 191 kohm load. At ff, 1.62 V, 70 C with the passives high, beyond the crossings asked for, the load falls to about 0.09 V, which is listed as not met (row 16).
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

The first cut was then read against its own runs at the three corners, and seven more cases were found. Rows 11 to 17 keep them with what the runs of the mended circuit printed. Figures marked extracted come from the drawn core, simulated as its extraction with the parallel fingers merged, and the rest from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run, and what it printed
   * - 11
     - THD of 3.6 % at typical and 6.0 % at fast for 0.5 uA peak, mostly from the integrators' source-node loops, whose gain at 600 kHz was only 4 to 7.
     - high
     - The sinks run in weak inversion with small compensation capacitors, each behind a series current limit that keeps a collapsed state from latching, and a release device frees a high lossless state. The equations of both integrators are unchanged.
     - Loop bench at typical (schematic): loop gain at 600 kHz 25 to 270, least margin 49.4 deg. On the extracted core the loops first kept a limit cycle after start-up; after the repair in the note on that limit cycle, the loop bench (``signoff sim ... loop``, extracted) gives least margins of 48.4 (tt), 49.7 (slow) and 49.0 deg (fast), the compressor's. Held-code THD deck, one change at a time, in the note on distortion from the source-node loops: 3.30 % for the first cut, 1.58 % for the present netlist at code 29. Linearity bench (sign-off run, extracted): 1.54 % (tt), 1.33 % (slow), 1.48 % (fast) against 1 %. Still open: the compressor's input node now dominates.
   * - 12
     - Q and gain followed the corner (Q 2.04 to 2.30, gain -2.34 to +1.25 dB) because the cascodes had no headroom, the next stage held iout at 0.32 to 0.82 V and a fixed 10 % of extra damping cancelled excess phase at typical only.
     - high
     - vcasc comes from a replica of the core's cascodes (1.11 V at typical, 1.22 V at slow, 0.98 V at fast), the term drains and both positive-term mirrors are cascoded, the extra damping is removed and the bench's next stage is a w = 40 um, l = 1 um pfet diode.
     - Tune bench (sign-off run, extracted): Q 2.205 (tt), 2.206 (slow), 2.212 (fast), gain +0.09, +0.14 and -0.11 dB. Block benches core_margins and core_terms (schematic, slow, code 63): least saturation margins xoutc 0.3 mV, xposc 14.6 mV, xinc 17.5 mV and the compressor's xcasc 26.3 mV against the 50 mV asked for, and the lossless input term lags 2.9 deg against the 0.5 deg asked for. Both are still open.
   * - 13
     - Mismatch set Q (1.91 to 2.54 in 20 samples) and the code (22 to 34), because the ratio pairs were 50 um2 units and the pfet copies 8 um2.
     - high
     - Not mended. The kit's Pelgrom coefficients (3.36 mV um for the nfet's vth0, 5.86 mV um for the pfet's, and 7 mV um for the nfet's voff) ask for about 1000 um2 a device for 0.5 % sigma in weak inversion, which loads every node far more than the loops can take.
     - Tune bench over 20 samples at typical (sign-off run, previous drawing): Q 1.92 to 2.55, 5 of 20 above 2.3, f0 444.5 to 652.1 kHz, 4 of 20 outside 576 to 624 kHz, which decided wrongly, most likely because the drawn core then held a limit cycle after start-up (not proven sample by sample). ``make mismatch-corners`` on the present drawing: every sample locked inside 576 to 624 kHz, Q 1.97 to 2.49 at slow and 2.02 to 2.46 at fast (13 of 40 above 2.3). Sign-off run on the present drawing, 20 samples at tt: f0 607.3 to 615.7 kHz, codes 25 to 39, Q 1.99 to 2.47 (6 of 20 above 2.3). One device at a time, one sigma each, on the extracted core at typical: the lossless positive-term pfet mirror gives three quarters of the variance of Q (sigma 0.119 in all) and most of the 4 % sigma of f0; three attempts on it are in the failure note Q spread over mismatch.
   * - 14
     - The slow corner ran out of code, and the fast corner locked at code 4.
     - high
     - The core's headroom repair restored how f0 follows I_o at slow, and C1 and C2 are drawn 5 % small because extraction adds about 5 % of metal4 over each plate.
     - Core bench on the extracted core: codes 31 (tt), 55 (slow), 10 (fast), and 33 and 26 at the passives-against-transistors crossings. Tune bench (sign-off run, extracted): codes 32 (tt), 58 (slow) and 11 (fast), and 0 to 42 over the 20 mismatch samples at tt. ``make mismatch-corners`` (present drawing): codes 47 to 63 at slow, with 6 of 20 samples at code 63, and 6 to 16 at fast, so the slow corner does not keep 5 codes beyond 3 sigma.
   * - 15
     - Noise of 3.24 nA rms at slow, with a gain of 0.76 at f0.
     - medium
     - The gain repair of row 12 first. The budget's fallback (the lossless state at Q I_o) is not built.
     - Noise bench (sign-off run on the present drawing, extracted): 2.80 nA rms at slow with a gain of 1.023 at f0, so the gain repair met the row there, and 2.86 nA rms at tt with a gain of 1.016. At tt the .noise total had read nan on the previous drawing.
   * - 16
     - The readout swing was 178 mV at the ss, -10 C, passives-low crossing, and the samplers' hold delay cancelled the path lag at typical only.
     - medium
     - A longer load (191 kohm at 27 C), lvt sampling switches, a hold delay from a gate capacitor and an lvt nand pfet, and the latch tail held at vdd between strobes.
     - Readout bench at every corner and crossing (schematic, in the corners record): swing 211 mV at the slow passives-low crossing and 301 to 518 mV elsewhere, hold drift under 0.08 mV, lock shift from the readout -0.62 % to +0.55 %. At ff, 1.62 V, 70 C with the passives high, a case beyond the crossings asked for, the load falls to about 0.09 V. That case is listed as not met.
   * - 17
     - The README's start-up figures were not those of the run it named, and its slow corner left out the passive corners.
     - low
     - Every figure in the README and the datasheet names its run. The figures of the whole circuit come from ``signoff run``, which sets the specification's corners, passives included.
     - The README's table, read against the sign-off run's values.

The drawn core was then read as netlists and its extraction re-run one change at a time, and rows 18 to 24 keep what it found. Rows 22 and 24 concern the calibration path and were taken up with it afterwards; their figures name their own runs. Row R1 is the review of the one cell whose circuit changed here, the expander's output cascode bias, by a reviewer who was given only the specification and the cell with its equations. Figures marked CI come from the clean-clone run of ``.ci/run`` on commit a21d469. Rows L1 and L2 were found afterwards, in the loop testbench's measurement and in the datasheet, and row C1 in the whole circuit's crossings testbench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run, and what it printed
   * - 18
     - THD of 1.53 % (tt), 1.26 % (slow) and 1.33 % (fast), with no single dominant cause.
     - high
     - Decomposed as vectors with simulation-only ideal elements (``benches/blocks/thd_causes.tcl``, failure note Distortion of the drawn core by cause). The largest single cause is the lossy state term, half through its cascode node's swing and half through the unit's own law, whose ln-slope falls 5 to 7 % per decade of current in the kit model at any width or length tried, about a fifth less at twice the width. The lossy integrator's devices are now two units wide. The output cascode now has its own bias and the output no longer depends on the next stage. A compressor with a regulated input was built in six forms and none kept 45 deg of margin with better THD (failure note Distortion at the compressor and the output), so the log diode stays. Met since row L1, whose expander capacitor cancels most of the second harmonic.
     - ``thd_vector`` block bench (schematic, tt, code 27): THD 1.298 to 1.301 % with iout held from 0.6 to 0.9 V. Linearity bench (CI, extracted): 1.68 % (tt, code 29), 1.59 % (slow, code 53), 1.72 % (fast, code 8), against 1.53, 1.26 and 1.33 % on the previous drawing, so the revision of rows 19 to 21 raised it. After row 22 (CI on commit d595627) the calibration ends about two codes lower and THD reads 1.99, 1.82 and 1.91 % at codes 27, 51 and 7; that run's THD deck at tt held at code 29 gives 1.68 % again. With C1 and C2 re-centred (CI on commit 00fc8d9): 1.98, 1.73 and 1.87 % at codes 28, 53 and 8. THD rises by about 8 % of itself for each 1 % that the input lies above f0, so the code's effect and the held-code comparisons before were partly detuning; compared with the input at each variant's own f0, the lossy devices twice as wide remove a quarter of THD (1.90 to 1.40 %), and the best combination of ideal elements reaches 1.17 %. Meeting 1 % by scaling every current and C1 and C2 would need about 1.6 times the bias, about 28 uA of supply and 3.4 nA of noise (failure note Distortion of the drawn core by cause, sections Detuning to Bias against noise and supply). With the lossy devices two units wide (CI on commit a73d566): 1.52, 1.29 and 1.40 % at codes 29, 53 and 10, with the lock point 1.6 % high; with the tone re-set so that the lock sits where it did (CI on commit 810f11f): 1.70, 1.44 and 1.58 % at codes 28, 52 and 9, so the wider devices remove 14 to 17 % at the same lock. With row L1's capacitor (CI on commit 7a96a02): 0.55, 0.69 and 0.79 % at codes 28, 52 and 9, met.
   * - 19
     - Q of 2.23 at every corner from 2.7 deg of excess phase in the loop.
     - high
     - The lag is located by one change at a time (failure note Excess phase of the integrator terms): the state cascode, the lossy source-node loop and the gates of each integrator on the other's source node. Each local cure moved lag between terms, so the loss is raised by 1 + Q theta instead (xloss 1.175 I_o, xbal 21 units), which the note shows to be a ratio of capacitances steady within 0.34 deg over the corners. The terms' phases are not within 0.5 deg of ideal.
     - State admittance bench (extracted, tt, slow, fast): loop lag -5.17, -5.01, -5.35 deg. Tune bench (CI, extracted): 2.026 (tt), 2.003 (slow), 2.031 (fast), and core_q 2.001 to 2.030 (core configuration), gain -0.30, -0.45 and -0.44 dB.
   * - 20
     - Q over 20 samples at tt from 1.99 to 2.47 (6 above 2.3) and sigma of f0 before calibration 3.9 %, mostly from the lossless positive-term mirror.
     - high
     - Both positive-term mirrors deeper in weak inversion and wide (w = 96 um and 64 um at l = 0.5 um), and Q centred at 2. An lvt mirror in moderate or strong inversion lagged 8.6 to 14.3 deg or started in the high-v2 state, and the lossless integrator at 2 I_o with C2 doubled was set aside on the supply (failure note Q spread over mismatch).
     - One-at-a-time threshold table (``benches/blocks/core_mismatch.tcl``, schematic, tt): sigma of Q 3.6 %, of f0 before calibration 2.14 % (2 % asked, not met). Tune bench over 20 samples at tt (CI, extracted): Q 1.906 to 2.186, sigma 3.5 %, all 20 inside 1.7 to 2.3; gain -1.10 to +0.66 dB (one sample outside the +/- 1 dB aimed for). The precalibration error over those samples has a sigma of 2.38 %, since the DAC and the bias copies vary too (not met). With the lossy devices two units wide (CI on commit a73d566 at tt, ``make mismatch-corners`` on the same commit at slow and fast): Q 1.840 to 2.177 (sigma 4.4 %) at tt, 1.807 to 2.165 (4.7 %) at slow and 1.857 to 2.164 (4.0 %) at fast, all 60 inside 1.7 to 2.3; gain -1.42 to +0.59, -1.67 to +0.50 and -1.51 to +0.37 dB; sigma of the precalibration error 2.7, 2.5 and 3.0 %. With the tone re-set (commit 810f11f, same runs): Q 1.839 to 2.178 (4.4 %), 1.807 to 2.165 (4.7 %) and 1.855 to 2.165 (4.0 %); gain -1.43 to +0.59, -1.67 to +0.50 and -1.51 to +0.37 dB. Sigma of Q of 4 % is not met at tt and slow, and the gain over mismatch leaves +/- 1 dB.
   * - 21
     - Saturation margins at slow, code 63, of 0.3 to 26 mV in four cascodes.
     - high
     - The output cascode has its own bias branch, the compressor's cascode is 2 um wide, and the wider, deeper positive-term mirrors leave the term cascodes more room under a vcasc unchanged. The term cascodes are not yet biased from the top of the stack.
     - Core margins block bench (schematic, slow, code 63, 0.5 uA peak, iout held at 0.6 V, least over rest and both peaks): 60.3 mV (bias xlift), 67.8 mV (compressor xcasc), 82.7 mV (xposc), 110.7 mV (xoutc), 115.1 mV (xinc). Row R1 found less at fast and at slow under mismatch.
   * - 22
     - The lock is high because the calibration path's lag is cancelled by a delay that tracks none of it: the copy lags 7.4 deg at 600 kHz at tt, the samplers' RC hold delay of about 36 ns (7.8 deg) follows the resistor's corner and the nand's threshold, not the core's poles, and the tone at v0 misses the input network's lag that the signal sees (1.2 deg against 5.7 deg). Every corner and sample locked 1.2 to 2.75 % high.
     - high
     - The RC hold delay is removed. cal_ctrl retimes the samples on the falling clock edge, so each hold falls half a clock (22.5 deg) after the tone's crossing, in the middle of a tone step, and the tone's steps carry 3, 13, 13 and 7 units, 7.6 deg behind the clock, so that the tone leads the holds by 14.9 deg. A lead made of unit ratios and clock edges is a fixed angle, like the core's lag at lock, whose poles scale with I_o as the filter's do. The lock point is set about half a DAC step above 600 kHz, so that the SAR's floor centres f0. The input network's difference is a fixed angle too and is cancelled by the same lead. Settling of 2 tone periods a bit was not tried, since CI already takes 21 minutes (failure notes Lock above 600 kHz on the revised core and Hold delay that moved with corner).
     - Lock error testbench by cause (``signoff sim benches/crossings/lock_crossings.toml lock_error``, extracted core, corners record section Lock error): lock point +0.28 % (tt), +0.01 % (slow), +0.65 % (fast), +0.38 % (fast, low supply), +0.81 % (slow, passives low), -0.06 % (fast, passives high), on the drawing with C1 and C2 re-centred, against +2.32 to +3.46 % before; the latch offset over 10 samples moves it by at most 0.21 %. Tune bench (CI on commit 00fc8d9, extracted): f0 595.7 kHz (tt, code 28), 599.7 (slow, code 53), 596.9 (fast, code 8); 20 samples at tt 593.3 to 602.1 kHz. Mismatch at slow and fast (``make mismatch-corners``, same commit): f0 592.5 to 600.9 kHz (slow) and 593.7 to 604.1 kHz (fast), 20 samples each, all locked. With the lossy devices two units wide (CI on commit a73d566): f0 604.1 kHz (tt, code 29), 604.9 (slow, code 53), 611.3 (fast, code 10); the lock error testbench put the lock points at +1.51 to +2.36 %, the core lag having grown by 3.4 to 4.6 deg. The tone's steps were then changed to 4, 13, 13 and 6 units (18.7 deg lead on the hold, commit 810f11f), and the same testbench puts the lock points at +0.20, -0.16, +0.71, +0.47, +0.81 and -0.18 % in the order above (failure note Lock above 600 kHz on the revised core, section Lossy devices two units wide). Tune bench (CI on commit 810f11f, extracted): f0 597.3 kHz (tt, code 28), 599.7 (slow, code 52), 602.5 (fast, code 9); over mismatch 592.9 to 602.1 (tt), 590.9 to 599.7 (slow) and 595.3 to 603.7 kHz (fast), all locked.
   * - 24
     - The readout's DC, 4 I_o, flows through a plain resistor, and I_o R moves by 2.46 times over the crossings; at ff, 1.62 V, 70 C with the passives high the load falls to 0.09 V. The DAC's range is short at slow: the corners need codes 12 to 58 before mismatch, and a 3.9 % sigma of f0 before calibration takes slow samples past 63.
     - high
     - The copy's DC comes from four pfet sources of I_o fed from vbp, and a res_high_po divider at 0.608 vdd carries only the signal; en switches both off (failure note Readout current sources short of headroom). The sigma of f0 before calibration fell to 2.2 to 2.5 % with the core's revision (row 20), and the lock moved to 600 kHz, so the corners now need codes 7 (fast) to 51 (slow). C1 and C2 are drawn 1.9 % larger (26.85 um MIM units), which moves the codes up by one or two and leaves both ends the same room. 5 codes to the rail beyond 3 sigma at both ends would need a sigma near 1.6 %, and the sigma is set by the bias block's vbp diode and the core's copies (failure note Spread of f0 before calibration). Not met.
     - Readout testbench at every corner and crossing (``signoff sim benches/crossings/crossings.toml readout``, schematic, corners record section Readout): swing 212 mV peak or more, every device saturated, the least margins 56 mV (sources) and 40 mV (copy cascode) at ff, 1.62 V, 70 C with the passives high. Codes over mismatch (CI on commit 00fc8d9 at tt, ``make mismatch-corners`` at slow and fast): 24 to 34 (tt), 46 to 61 (slow), 5 to 13 (fast); sigma of f0 before calibration 2.7, 2.5 and 3.0 %, so about 1.4 codes remain beyond 3 sigma at slow and 1.6 at fast. Core signoff (CI, same commit): core_q 2.017, 1.997 and 2.025, area 51,646 um2. With the lossy devices two units wide (CI on commit a73d566 at tt, ``make mismatch-corners`` on the same commit): codes 25 to 34, 47 to 59 and 6 to 13, with a sigma of 3.2 codes at slow and 1.8 at fast, so 3 sigma from the nominal codes reaches code 62.7 at slow and 4.5 at fast; core_q 1.965 to 2.002, area 55,236 um2. With the tone re-set so that the lock sits within a step of 600 kHz again (commit 810f11f): codes 23 to 32, 45 to 57 and 5 to 12, sigma 3.3 codes at slow and 1.8 at fast, so 3 sigma from the nominal codes 52 and 9 reaches 61.9 and 3.7. Not met.
   * - 23
     - Noise of 2.86 nA (tt) and 2.80 nA (slow) left 5 % to the 3 nA limit.
     - medium
     - Not mended beyond the revision above. The budget's fallback (the lossless state at 2 I_o with C2 doubled) would take the supply past its margin with the present bias.
     - Noise bench (CI, extracted): 2.76 nA rms (tt) and 2.66 nA rms (slow); of the output noise power the core gives 77.6 %, the bias block 17.7 % and the DAC 4.7 % at tt (the extracted core is flat, so the shares within it are not printed) against the 2.6 nA aimed for. With the lossy devices two units wide (CI on commit a73d566): 2.70 nA rms (tt) and 2.61 nA rms (slow); with the tone re-set (CI on commit 810f11f), 2.68 and 2.59 nA rms, so 2.6 nA is not reached at tt.
   * - R1
     - Review of the expander with its output cascode bias: alone, driven by an exactly logarithmic v1, it gives THD of 1.16 % (tt, iout at 0.6 V) because outd swings n U_T ln x through xout's drain sensitivity and about 80 fF; held at drn, 0.52 %. xoutc has -4 mV of margin at fast with I_o at 1.35 of nominal, iout at 0.6 V and the lowest output, since outd sits 0.29 to 0.33 V above src where 0.17 V was meant, and 43 mV at slow in the worst of 30 mismatch samples. The gain ratio varies from -3.5 % (slow) to +0.5 % (fast).
     - high (THD), medium (margin), low (gain)
     - Not mended here. The cure the review names for all three is an outd that tracks the reference's drain (a regulated cascode, or ocas taken from a replica of drn), the same cure that the state term's cascode node needs.
     - The reviewer's own decks (ideal log drive, corners tt, ss and ff at both temperatures, 30 mismatch samples). Start-up of the bias branch, settling of ocas (1 mV ripple), the l = 16 um device and mismatch of the small devices were found sound.
   * - L1
     - Loop bench's current ratio had its sign flipped; the expander's loop had 36 deg, the compressor's 40.
     - high
     - Compressor capacitor behind a triode nfet; expander gets 28 x 28 um switched in with the copy off.
     - Loop bench, CI on 7a96a02: 50.34 deg.
   * - L2
     - The datasheet gave no input range, no overload behaviour and no ramp for its start-up figure.
     - medium
     - Peak input below I_o; rst_n after an overload or a supply dip; start-up from a 5 us ramp.
     - Datasheet, read against the start-up row.
   * - C1
     - Cold, low-capacitance crossings calibrate I_o to 0.76 uA: THD 1.3 %. Hot slow crossings: gain -1.18 dB.
     - high
     - Expander output 11 units against 10; THD there pending.
     - ``make crossings``: gain -0.35 to +0.55 dB.
