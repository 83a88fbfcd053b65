Gain and distortion at the crossings
====================================

The sign-off runs the gain and THD rows at tt, slow and fast only, where the calibrated I_o lies near 1 uA. The crossings testbench (``benches/crossing.tcl`` in ``benches/crossings/filter_crossings.toml``) runs the whole circuit around the extracted core at those corners and at seven crossings of supply, temperature and passives, each calibrated from power-up, and measures the gain at the peak and THD for 0.5 uA peak at that peak, with the 0.5 pF source and with no source capacitance. On the drawing of commit f05a745 (``signoff sim benches/crossings/filter_crossings.toml crossing``, every corner, extracted core):

========================  ====  ========  =====  =========  =======  ========  ========  ==============
corner                    code  f0 (kHz)  Q      gain (dB)  THD (%)  HD2 (%)   HD3 (%)   THD, no source
========================  ====  ========  =====  =========  =======  ========  ========  ==============
tt                        28    595.3     1.983  -0.60      0.592    0.447     0.366     0.602
slow                      52    597.7     1.955  -0.83      0.689    0.487     0.457     0.969
fast                      9     600.5     1.988  -0.70      0.788    0.738     0.264     0.418
fast_cold                 8     596.5     2.083  -0.34      1.356    0.815     0.983     1.620
fast_cold_low_supply      8     594.1     2.087  -0.42      1.293    0.707     0.976     1.654
slow_passives_low         31    603.7     2.086  -0.28      1.382    0.613     1.113     1.945
slow_hot_low_supply       51    592.5     1.892  -1.08      0.365    0.331     0.148     0.443
slow_hot                  51    594.5     1.894  -1.00      0.541    0.524     0.132     0.427
fast_passives_high        24    590.9     1.894  -1.18      0.607    0.598     0.102     0.368
typical_hot_low_supply    29    596.1     1.938  -0.93      0.484    0.441     0.191     0.370
========================  ====  ========  =====  =========  =======  ========  ========  ==============

fast_cold and fast_cold_low_supply are ff at -10 C with the passives low, slow_passives_low is ss at 1.62 V and -10 C with the passives low, the two slow_hot columns are ss at 70 C with the passives high, fast_passives_high is ff at 1.98 V and 70 C with the passives high, and typical_hot_low_supply is tt at 1.62 V and 70 C.

Gain
----

The expander's 28 x 28 um capacitor, switched onto its loop node drn while the calibration path is off, carries C d(v_drn)/dt out of xref. The loop then holds xref's current only to within that current, which at 600 kHz, with the loop crossing at 1.4 MHz, is a large share of the signal in the sink, and the part of it in phase with the signal lowers the output. With the switch's gate on vss instead of enb the gain rises by 0.41 to 0.54 dB. The gain without the capacitor is already lowest at the hot corners (-0.52 dB at slow_hot), so the capacitor put it past -1 dB there.

Each cell below is the gain at the peak and THD at the peak from the crossing testbench's decks at the code that corner calibrated to on commit f05a745, with one change in a copy of the extracted core. The switch is the drawn nfet of w = 0.42 um, l = 2 um (28 to 44 kohm), one of w = l = 1 um (about a fifth of that resistance by its W/L), one of w = 2 um, l = 0.5 um (about a twentieth) or a 1 ohm resistor:

==================  ==============  ==============  ==============  ==============  ==================
switch, capacitor   tt (dB / %)     slow (dB / %)   fast (dB / %)   slow_hot        fast_passives_high
==================  ==============  ==============  ==============  ==============  ==================
0.42 / 2, 24 um     -0.44 / 0.70    -0.65 / 0.53    -0.56 / 0.90    -0.82 / 0.50    -1.02 / 0.57
0.42 / 2, 28 um     -0.60 / 0.59    -0.83 / 0.69    -0.70 / 0.79    -1.00 / 0.54    -1.18 / 0.61
0.42 / 2, 32 um     -0.81 / 0.78    -1.02 / 1.05    -0.89 / 0.84    -1.21 / 0.74    -1.37 / 0.79
1 / 1, 24 um        -0.35 / 0.78    -0.51 / 0.51    -0.50 / 0.95    -0.72 / 0.59    -0.95 / 0.63
1 / 1, 28 um        -0.47 / 0.75    -0.65 / 0.60    -0.61 / 0.90    -0.84 / 0.70    -1.06 / 0.71
1 / 1, 32 um        -0.63 / 1.00    -0.84 / 1.05    -0.76 / 1.03    -1.01 / 0.97    -1.22 / 0.94
2 / 0.5, 24 um      -0.33 / 0.80    -0.47 / 0.52    -0.48 / 0.96    -0.69 / 0.60    -0.93 / 0.64
2 / 0.5, 28 um      -0.44 / 0.77    -0.59 / 0.61    -0.58 / 0.91    -0.80 / 0.72    -1.03 / 0.73
2 / 0.5, 32 um      -0.59 / 1.03    -0.75 / 1.05    -0.73 / 1.05    -0.95 / 1.00    -1.17 / 0.96
1 ohm, 24 um        -0.32 / 0.81    -0.46 / 0.53    -0.48 / 0.96    -0.69 / 0.60    -0.92 / 0.64
1 ohm, 28 um        -0.42 / 0.78    -0.56 / 0.61    -0.57 / 0.92    -0.79 / 0.72    -1.02 / 0.73
1 ohm, 32 um        -0.56 / 1.03    -0.71 / 1.03    -0.71 / 1.06    -0.93 / 1.00    -1.15 / 0.97
==================  ==============  ==============  ==============  ==============  ==================

The switch's resistance gives about 0.2 dB of the loss, and the capacitor itself the rest, because the loop's own lag puts part of its error in phase with the signal. Every change that lowers the loss also lowers the capacitor's second harmonic, which cancels the core's, and raises THD at tt or fast by more than a tenth. The loss cannot be taken out of the capacitor while it cancels the distortion.

The loss was then made up in the signal path. The lossy integrator's input term at 24 units (1.2 I_o) with its balance term at 40 units, so that v1's balance stays where it was, raises the gain by 0.73 dB, but it raises the states' swing with it, and THD at the peak rose from 0.689 to 0.886 % at slow and HD3 at fast_cold from 0.98 to 1.32 %. At the expander's output the internal swing stays as it was. With xout at 11 units against xref's 10, by capacitor size:

===========  ==============  ==============  ==============  ==============  =================  ==================
capacitor    tt (dB / %)     slow (dB / %)   fast (dB / %)   fast_cold       slow_passives_low  fast_passives_high
===========  ==============  ==============  ==============  ==============  =================  ==================
26 um        +0.27 / 0.63    +0.04 / 0.58    +0.15 / 0.84    +0.52 / 1.42    +0.60 / 1.38       -0.31 / 0.62
27 um        +0.22 / 0.63    -0.01 / 0.65    +0.11 / 0.83    +0.48 / 1.34    +0.55 / 1.30       -0.36 / 0.64
28 um        +0.18 / 0.66    -0.06 / 0.73    +0.07 / 0.83    +0.44 / 1.27    +0.50 / 1.25       -0.40 / 0.67
29 um        +0.13 / 0.70    -0.11 / 0.83    +0.03 / 0.84    +0.39 / 1.21    +0.45 / 1.20       -0.45 / 0.72
30 um        +0.07 / 0.75    -0.16 / 0.93    -0.02 / 0.86    +0.35 / 1.18    +0.39 / 1.19       -0.50 / 0.76
===========  ==============  ==============  ==============  ==============  =================  ==================

27 um keeps THD at tt, slow and fast within a tenth of the drawing before (+6, -7 and +5 %), and it is built (commit 517e6a3).

Distortion where I_o is lowest
------------------------------

Cold transistors and low capacitance need the least I_o for 600 kHz. At fast_cold and slow_passives_low the DAC gives about 0.76 uA, against 0.95 to 1.0 uA at tt, slow and fast, so the 0.5 uA input is about two thirds of the bias, and HD3 there grows faster than the square of the input (0.40 % at 0.35 uA and 0.91 % at 0.5 uA at fast_cold). At the calibrated code of each crossing on the present drawing, with the 0.5 pF source:

==============  ================  =================
input (uA)      fast_cold (%)     slow_passives_low (%)
==============  ================  =================
0.35            0.487             0.566
0.40            0.691             0.745
0.45            0.956             0.989
0.50            1.294             1.319
==============  ================  =================

The capacitance at iin cancels part of the core's HD3 and adds HD2, and it costs gain through the input pole. With the source's capacitance raised on the drawing of commit f05a745 (fast_cold / slow_passives_low, THD in %, HD3 in %, gain in dB):

=============  =====================  =====================
source         fast_cold              slow_passives_low
=============  =====================  =====================
none           1.657, 1.293, -0.26    1.987, 1.415, -0.18
0.5 pF         1.356, 0.983, -0.34    1.381, 1.113, -0.28
1 pF           1.566, 0.803, -0.48    1.131, 0.922, -0.46
1.5 pF         1.934, 0.753, -0.68    1.209, 0.823, -0.73
2 pF           2.274, 0.763, -0.92    1.412, 0.766, -1.06
=============  =====================  =====================

No on-chip capacitance at iin gives THD under 1 % at both crossings, and each picofarad costs 0.3 to 0.5 dB. The distortion testbench by cause (``benches/blocks/thd_causes.tcl`` at fast_cold, code 9 held, from the crossing run's calibrated state, 600 kHz) reads 1.252 % as drawn (HD2 0.771 % at 106 deg, HD3 0.891 % at 100 deg). With vref held by an ideal source HD3 falls to 0.415 %, but HD2 rises to 2.136 % and THD to 2.187 %, so vref's movement, which the balancing gates couple from the states' source nodes, cancels more of the second harmonic than it adds of the third. With the compressor's input capacitance cancelled HD3 rises to 1.384 %, and with the lossy units ideal exponentials to 1.217 %. The run stopped at the lossy loop's ideal variant, whose transient ended on a time step too small at 2.45 us, so the loop rows were not taken. THD at 0.5 uA peak at these crossings is therefore a matter of the modulation index, and it is listed in ``signoff/pending`` with its figures.

Result
------

``make crossings`` on commit 517e6a3 (extracted core) reads a gain of -0.35 to +0.55 dB at every corner of the crossings configuration, Q of 1.894 to 2.089 and a least loop margin of 48.85 deg. THD is 0.39 to 0.83 % at the three corners and the four hot crossings, and 1.224 to 1.319 % at the three crossings above (1.506 to 1.840 % with no source capacitance). The table by corner is in the corners record, section Whole circuit at the crossings.
