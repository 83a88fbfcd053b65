Source-node loops under 45 deg
==============================

Each exponential stage holds its common source node with a loop: the reference device keeps I_o, and a sink whose gate is on the loop node drn carries the rest of the source current. The loop testbench breaks each loop at the sink's gate and measures it by Middlebrook's double injection, on the extracted core inside the whole top, at codes 0 and 63 with the input at 0.3, 1.0 and 1.7 times bias, and the expander with the calibration path off and on.

Measurement
-----------

The testbench's probe injects its test current at drn, on the driving side of the probe's voltage source. For a current entering there the current ratio is (1 - fwd) / fwd, with fwd the share that flows into the gate side, but ``sieve::tian`` took it as -(1 - fwd) / fwd. The error grows with the gate side's share of the node's capacitance, and in the expander the 30 um sink's gate is a large part of drn. No margin that the testbench printed before the correction is a margin: neither the datasheet's least margins of 51.86 to 52.84 deg nor the margins in the design review's rows up to 21 and in the other failure notes.

``sieve::tian`` now takes the side on which the current enters. Its known-answer test (``tests/measure/run.tcl``) is a two-pole loop of controlled sources whose gate side loads the loop node as much as the node's own capacitance, with an exact margin of 66.16 deg. Probed from either side it reads 66.16 deg, the old combination read 87.91 deg, and a current read as entering on the other side gives no crossing at all.

With the corrected combination the testbench read, on the drawing of commit 04adf08 (``signoff sim signoff/sieve_lock.toml loop`` at each corner, extracted core, least over each loop's cases):

===============================  ==========  ==========  ==========
loop                             tt (deg)    slow (deg)  fast (deg)
===============================  ==========  ==========  ==========
compressor                       40.68       42.89       40.00
lossy integrator                 59.29       59.15       59.22
lossless integrator              71.30       71.65       71.52
expander, calibration path off   36.05       36.19       36.22
expander, calibration path on    67.92       68.58       66.68
===============================  ==========  ==========  ==========

Cause
-----

The expander's source node carries the reference device, the output device and the four-unit readout copy (w = 400 um) with about 289 fF of wiring. When the calibration path is off, the copy's current stops but its capacitance stays on src. The source node's pole then lies at about 4 MHz at tt, code 0, and about 6 MHz at slow, code 63, and the loop crossed at 4.9 and 8.0 MHz. With the copy on, its current triples the node's conductance and the loop keeps 67 deg and more. The compressor's loop loses its margin as the input rises: at 1.7 times bias its sink carries 2.7 I_o, and the crossing moves up toward the loop's second pole on v0 (tt, code 0: 51.5 deg at 0.3 times bias, 42.2 deg at 1.7 times).

One change at a time
--------------------

Loop decks of the testbench on the extraction of commit 04adf08, with the change made inside the deck's copy of the core. The expander's rows are at codes 0 and 63 with the input at bias and the calibration path off, the compressor's at codes 0 and 63 with the input at 1.7 times bias and at code 63 with 0.3 times bias. Each cell gives the least and the most over tt, slow and fast:

==========================================================================  ===============
expander loop, calibration path off                                         margin (deg)
==========================================================================  ===============
as drawn, 6 x 6 um loop capacitor                                           36.06 to 37.16
loop capacitor 14 x 14 um                                                   48.39 to 50.92
loop capacitor 20 x 20 um                                                   57.21 to 60.10
loop capacitor 26 x 26 um                                                   65.02 to 67.70
14 x 14 um behind 20 kohm                                                   53.54 to 56.71
20 x 20 um behind 20 kohm                                                   66.68 to 72.36
6 x 6 um kept, 16 x 16 um switched in by enb through an nfet (0.42 / 2 um)  62.75 to 73.84
the same with the calibration path on, switch open (code 63)                66.84 to 68.74
==========================================================================  ===============

==========================================================================  ==========================
compressor loop                                                             margin (deg)
==========================================================================  ==========================
as drawn, 12 x 12 um loop capacitor                                         40.00 to 51.16
loop capacitor 16 x 16 um                                                   44.74 to 60.96
12 x 12 um behind 10, 20, 40 or 80 kohm (least)                             45.53, 48.91, 54.75, 48.57
12 x 12 um behind an nfet, gate on vdd, w = 0.42 um, l = 1, 2 or 4 um        47.38, 52.09, 37.05 (least)
==========================================================================  ==========================

A larger capacitor lowers the crossing along a lag that the source node's pole already sets, so it gains slowly. A resistor in series with the capacitor puts a zero near that pole, until the resistor with the node's other capacitance makes a pole of its own. The expander's loop capacitor lags the readout copy too: its current, C n U_T d/dt ln(I_o + iout), comes out of xref and shifts the expander's phase at 600 kHz. With the path on it would add to the copy's lag, which the tone's fixed lead is set to cancel, and move the lock point, so it must not be there while calibrating.

Fix
---

The compressor's 12 x 12 um capacitor sits behind an nfet of w = 0.42 um, l = 2 um with its gate on vdd, about 33, 44 and 28 kohm at tt, slow and fast (0.45 V on its source). The expander keeps its 6 x 6 um capacitor, and a 28 x 28 um capacitor is switched onto drn through the same size of nfet, gated by enb, so it is there only while the readout copy is off. The switch's resistance is the zero's resistor. The core was redrawn with both (269.04 um by 234.98 um).

Distortion
----------

The expander's added capacitor lowered THD. The capacitor's current is the derivative of the log of the sink's current, I_o + iout, and its second harmonic, taken out of xref, opposes the core's own. THD at 600 kHz, 0.5 uA peak, on the linearity testbench's deck at tt, code 28, held from the calibrated state, with harmonic phases against n times the fundamental's:

==========================================================================  ========  =============  =============
netlist                                                                     THD (%)   HD2 (%, deg)   HD3 (%, deg)
==========================================================================  ========  =============  =============
extraction of commit 04adf08                                                1.700     1.628 at 152   0.461 at 88
drawing with 16 x 16 um switched in, switch held off                        1.736     1.664 at 152   0.467 at 88
the same, switch on enb                                                     1.242     1.149 at 145   0.446 at 95
the same, compressor's nfet replaced by a short                             1.234     1.139 at 146   0.449 at 95
the same, couplings of v1 to the two new nets removed (11.5 and 10.4 fF)    1.242     1.149 at 145   0.444 at 95
switched capacitor at 20 x 20 um                                            1.016     0.909 at 138   0.430 at 97
switched capacitor at 24 x 24 um                                            0.756     0.623 at 123   0.405 at 101
switched capacitor at 28 x 28 um                                            0.555     0.383 at 79    0.381 at 107
switched capacitor at 32 x 32 um                                            0.661     0.533 at 14    0.369 at 114
switched capacitor at 40 x 40 um                                            1.503     1.449 at -29   0.379 at 126
==========================================================================  ========  =============  =============

The 16 x 16 um capacitor adds an HD2 vector of 0.54 % at -14 deg, and the 28 x 28 um one 1.59 % at -15 deg, close to proportional to the capacitance and nearly opposite the core's 1.66 % at 152 deg. The same decks at slow (code 52) and fast (code 9) read 0.956, 0.724, 0.550, 0.663 and 1.014 % (slow) and 1.227, 1.070, 0.910, 0.800 and 0.837 % (fast) for 16, 20, 24, 28 and 32 um. 28 x 28 um leaves the least THD at the worst corner. The switch's resistance is part of the cancellation: with the switch at w = 2 um, l = 0.5 um instead, 28 x 28 um reads 0.744, 0.571 and 0.920 %.

The capacitor costs gain. Its current also takes a part in phase with the signal out of xref, so the output falls by 0.41 dB at tt with 28 x 28 um against the switch held off (0.25 dB with the wider switch), and the gain at f0 now reads -0.60 dB at tt and -0.83 dB at slow. The cancellation also counts on the source's own capacitance at iin, which gives a share of the core's HD2 through v0 (note on distortion at the compressor and the output), so THD holds for the 0.5 pF source of the testbenches. The loss put the gain past -1 dB at the hot slow crossings, and the capacitor is now 27 x 27 um with the expander's output device at 11 units (failure note Gain and distortion at the crossings).

Check
-----

Redrawn core, ``signoff sim signoff/sieve_lock.toml BENCH`` at each corner on commit 9d120e0 (extracted core, least over each loop's cases):

===============================  ==========  ==========  ==========
loop                             tt (deg)    slow (deg)  fast (deg)
===============================  ==========  ==========  ==========
compressor                       59.85       50.34       57.17
lossy integrator                 59.48       59.35       59.43
lossless integrator              71.60       71.94       71.84
expander, calibration path off   92.61       88.16       89.71
expander, calibration path on    68.96       69.56       67.78
===============================  ==========  ==========  ==========

The expander's loop with the path off now crosses at 1.41 MHz (tt, code 0, input at 1.7 times bias) with 92.3 deg, and keeps 33 dB of gain margin. The linearity testbench reads THD of 0.546, 0.688 and 0.792 % at codes 28, 52 and 9, the codes of the drawing before. At those codes the tune testbench finds f0, the output's gain peak, 2.0 kHz lower than before (595.3, 597.7 and 600.5 kHz), Q of 1.983, 1.955 and 1.988 and gain of -0.60, -0.83 and -0.70 dB, and the start-up testbench 11.2, 15.5 and 8.8 us against 11.2, 14.3 and 8.8 us. The clean-clone run of ``.ci/run`` on commit 7a96a02 printed the same figures.
