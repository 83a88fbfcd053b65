Distortion of the drawn core by cause
=====================================

The sign-off run on the present drawing read THD of 1.53 % at tt, 1.26 % at slow and 1.33 % at fast for 0.5 uA peak at 600 kHz, against the specification's 1 %. The causes are of similar size and their harmonics partly cancel, so no single ideal element removes it, and each cause is given here as a vector.

Method
------

``benches/blocks/thd_causes.tcl`` runs the distortion transient of the whole circuit at a held code from the calibrated state, once as drawn and once for each variant in which one part is replaced by a simulation-only ideal element. Each harmonic's phase is taken against k times the fundamental's, so that the vectors of two runs can be subtracted. The cause of a variant is the as-drawn vector less the variant's, which is the part that the replaced element added. The ideal elements are:

- a negative capacitance on v0 (``b xdut.v0 0 i=-0.787e-12*ddt(v(xdut.v0))``);
- ideal voltage sources on vref and in place of the next stage;
- each exponential unit as a B-source i_d e^((v_g - v_s - V_GS)/n U_T), with i_d, V_GS and n = i_d / g_m U_T of that unit at the operating point. A B-source has no capacitance, so a second set puts each unit's capacitances at the operating point back as linear capacitors, and only the law then differs. A third form, with the source acting through g_m + g_mbs as in weak inversion, read within 0.02 % of the first and is not listed;
- an ideal source-node loop: an ideal integrator with a unity-gain frequency of 60 MHz moves the source node until the reference unit carries its operating-point current, and drn is held where it sat. A first form that held the reference unit's V_GS instead was wrong, because a weak-inversion unit whose source moves with its gate changes its current by (1 - n)/n of the move, and it read 3.26 % for the lossless loop. An algebraic loop without the integrator, or an integrator at 600 MHz, stopped the transient.

Results
-------

Extracted core of the present drawing at tt, code 32 held, started from the calibrated state of ``signoff sim signoff/sieve_lock.toml linearity --corner tt`` (``SIEVE_CORE=build/layout/core_merged.spice CORNER=tt tclsh benches/blocks/thd_causes.tcl 32 STATE``). Magnitudes are in percent of the fundamental and phases in degrees.

======================================================  =======  ==============  ==============  ==================  ==================
variant (one ideal element)                             THD (%)  HD2 (%, deg)    HD3 (%, deg)    cause HD2 (%, deg)  cause HD3 (%, deg)
======================================================  =======  ==============  ==============  ==================  ==================
as drawn                                                1.53     1.48 / 139      0.37 / 90                                             
v0: 0.787 pF cancelled by a negative capacitance        1.41     1.28 / 178      0.56 / 98       0.930 / 80          0.203 / -67       
next stage: ideal source at 0.87 V                      1.36     1.32 / 134      0.32 / 92       0.206 / 176         0.050 / 69        
next stage: ideal source at 0.6 V                       1.29     1.25 / 132      0.29 / 95       0.290 / 174         0.083 / 69        
vref held by an ideal source                            1.74     1.73 / 115      0.20 / 108      0.721 / -123        0.190 / 70        
vref held and v0 cancelled                              1.26     1.19 / 148      0.39 / 104      0.354 / 109         0.103 / -8        
compressor units: ideal exponentials                    1.59     1.53 / 147      0.41 / 88       0.197 / 39          0.039 / -108      
lossy units: ideal exponentials                         0.77     0.62 / -102     0.42 / 132      1.862 / 122         0.288 / 12        
lossless units: ideal exponentials                      1.90     1.89 / 134      0.17 / 91       0.437 / -66         0.193 / 88        
expander units: ideal exponentials                      1.82     1.79 / 111      0.26 / 99       0.849 / -124        0.121 / 68        
compressor units: exponentials with their capacitances  1.61     1.56 / 140      0.36 / 88       0.088 / -21         0.009 / 154       
lossy units: exponentials with their capacitances       0.54     0.40 / -129     0.34 / 123      1.543 / 124         0.209 / 22        
lossless units: exponentials with their capacitances    1.93     1.91 / 139      0.23 / 80       0.430 / -42         0.145 / 106       
expander units: exponentials with their capacitances    1.81     1.79 / 114      0.27 / 97       0.788 / -121        0.108 / 70        
lossy reference (gate v1) alone                         1.17     1.12 / 137      0.32 / 94       0.367 / 146         0.057 / 60        
lossy state term (gate v2) alone                        1.19     1.06 / -164     0.51 / 110      1.270 / 95          0.209 / -31       
lossy balance term (gate vref) alone                    1.29     1.26 / 123      0.27 / 91       0.441 / -169        0.095 / 86        
lossy input term (gate v0) alone                        1.55     1.50 / 140      0.37 / 88       0.020 / -7          0.011 / -141      
lossless input term (gate v1) alone                     1.71     1.68 / 143      0.29 / 73       0.223 / -14         0.125 / 131       
lossless balance term (gate vref) alone                 1.71     1.67 / 127      0.33 / 101      0.379 / -107        0.081 / 32        
lossless reference (gate v2) alone                      1.60     1.55 / 145      0.38 / 89       0.171 / 27          0.012 / -104      
expander output (gate v1) alone                         1.67     1.64 / 114      0.27 / 99       0.696 / -130        0.110 / 64        
expander reference (gate vref) alone                    1.65     1.60 / 136      0.36 / 87       0.145 / -73         0.015 / 168       
compressor source-node loop ideal                       1.37     1.31 / 143      0.39 / 92       0.190 / 115         0.028 / -50       
lossy source-node loop ideal                            1.58     1.57 / 110      0.23 / 76       0.781 / -139        0.156 / 110       
lossless source-node loop ideal                         1.63     1.58 / 155      0.40 / 82       0.426 / 44          0.061 / -147      
expander source-node loop ideal                         2.00     1.96 / 139      0.34 / 79       0.481 / -42         0.070 / 153       
every loop ideal                                        1.68     1.65 / 131      0.31 / 63       0.287 / -100        0.164 / 145       
every unit an exponential with its capacitances         0.73     0.71 / 111      0.16 / 152      0.916 / 161         0.325 / 63        
every loop and every unit ideal                         0.97     0.97 / 114      0.04 / 36       0.732 / 174         0.346 / 95        
======================================================  =======  ==============  ==============  ==================  ==================

The largest single cause is the lossy integrator's state term (xstate, two units with their gate on v2), whose departure from an exponential adds 1.27 % of HD2 at 95 deg. It carries 2 I_o e^((v2 - v1)/n U_T), which reaches about 4.4 I_o, the widest swing of any unit. Its drain is statec, under the cascode xstatec, and statec moves by n U_T times the log of that swing. The lossy balance and reference terms add 0.44 % and 0.37 %, and the expander's output unit adds 0.70 % at -130 deg, which cancels part of the rest. The compressor's input node adds 0.93 % at 80 deg, and vref's coupling 0.72 % at -123 deg, so that holding either alone lowers THD little. With every unit an exponential (capacitances kept) and every loop ideal, 0.97 % of HD2 is left, from v0, vref, the next stage, the positive-term mirrors and the cascode nodes.

Changes to the state term's surroundings, one at a time on the same deck:

==========================================================================  =======  ==============
netlist (a copy of the merged extraction, one change each)                  THD (%)  HD2 (%, deg)
==========================================================================  =======  ==============
as drawn                                                                    1.53     1.48 / 139
statec held by an ideal source, its current copied to v1                    1.33     1.25 / 165
posc held by an ideal source, its current copied to the mirror              1.57     1.53 / 135
lossy reference's drain held by an ideal source, its current copied to drn  1.31     1.27 / 135
every lossy unit twice as wide (inversion halved)                           1.36     1.29 / 136
every lossless unit twice as wide                                           1.86     1.79 / 151
every lossy unit at l = 1 um and twice as wide                              2.14     2.10 / 136
lossy state term alone at l = 1 um and twice as wide (ratio lost)           3.75     3.69 / 28
lossy loop's compensation capacitor removed                                 1.53     1.48 / 137
lossy sink twice as wide                                                    1.59     1.52 / 151
==========================================================================  =======  ==============

Holding statec removes about half of the state term's part (0.64 % at 82 deg), so the drain's swing through drain-induced barrier lowering of the l = 0.5 um units is one half, and the units' own law the other. Lower inversion alone helps less than its cost in area: twice the width lowers THD to 1.36 %, and a longer channel loads the source node and v2 and raises it. Removing the lossy loop's compensation capacitor changes nothing, so the loop's pole on drn is set by the rest of that node's capacitance, most likely the gate of the 60 um sink.


Revised drawing
---------------

The same bench on the revised core (commit a21d469: wider positive-term mirrors, the lossy loss at 1.175 I_o with xin at 1.1 I_o, the output cascode on its own bias, wider sink limits), extracted, tt, code 29 held, from the calibrated state of the sign-off run on that drawing:

======================================================  =======  ==============  ==============  ==================  ==================
variant (one ideal element)                             THD (%)  HD2 (%, deg)    HD3 (%, deg)    cause HD2 (%, deg)  cause HD3 (%, deg)
======================================================  =======  ==============  ==============  ==================  ==================
as drawn                                                1.68     1.64 / 147      0.34 / 86
v0: 0.787 pF cancelled by a negative capacitance        1.73     1.61 / -174     0.58 / 95       1.098 / 78          0.250 / -73
next stage: ideal source at 0.6 V                       1.57     1.53 / 144      0.32 / 88       0.124 / 175         0.031 / 65
vref held by an ideal source                            1.81     1.80 / 120      0.16 / 113      0.820 / -126        0.213 / 65
compressor units: exponentials with their capacitances  1.77     1.74 / 147      0.34 / 84       0.100 / -23         0.011 / 144
lossy units: exponentials with their capacitances       0.79     0.70 / -135     0.34 / 124      1.641 / 122         0.228 / 15
lossless units: exponentials with their capacitances    2.07     2.06 / 144      0.18 / 73       0.433 / -48         0.168 / 99
expander units: exponentials with their capacitances    1.87     1.85 / 120      0.23 / 93       0.830 / -122        0.122 / 72
lossy state term (gate v2) alone                        1.52     1.41 / -158     0.52 / 110      1.426 / 92          0.250 / -37
lossy balance term (gate vref) alone                    1.37     1.34 / 132      0.24 / 86       0.481 / -168        0.103 / 84
lossy reference (gate v1) alone                         1.31     1.27 / 146      0.29 / 91       0.366 / 148         0.059 / 58
lossy input term (gate v0) alone                        1.70     1.66 / 147      0.35 / 84       0.027 / 1           0.015 / -142
expander output (gate v1) alone                         1.73     1.71 / 121      0.23 / 96       0.750 / -131        0.123 / 67
compressor source-node loop ideal                       1.51     1.46 / 152      0.37 / 89       0.229 / 112         0.037 / -57
lossy source-node loop ideal                            1.70     1.68 / 116      0.19 / 70       0.876 / -136        0.171 / 103
lossless source-node loop ideal                         1.75     1.69 / 164      0.42 / 82       0.507 / 60          0.085 / -112
expander source-node loop ideal                         2.06     2.02 / 147      0.36 / 78       0.387 / -32         0.053 / -169
every loop ideal                                        1.69     1.66 / 140      0.31 / 64       0.182 / -120        0.130 / 150
every unit an exponential with its capacitances         0.72     0.70 / 129      0.15 / 169      0.994 / 159         0.361 / 60
every loop and every unit ideal                         0.84     0.84 / 130      0.01 / 29       0.868 / 163         0.336 / 88
======================================================  =======  ==============  ==============  ==================  ==================

THD rose from 1.53 % to 1.68 %. The lossy state term is still the largest single cause (1.43 % at 92 deg), the compressor's input node has grown to 1.10 % at 78 deg with the larger input term, and they are again partly cancelled by the expander's output unit, vref and the lossy loop. With every unit an exponential, THD falls to 0.72 %, so the units' law, through the kit model's falling ln-slope and the swing of the cascoded drains, holds most of the rest. A regulated cascode on statec and on the expander's outd (design review row R1) and a lower-impedance compressor input are the changes this table points to, and neither is built.

Calibrated code
---------------
Once the calibration locked on 600 kHz instead of 1.2 to 2.2 % above it, the sign-off run (CI on commit d595627, extracted core) calibrated two codes lower and read THD of 1.99 % (tt, code 27), 1.82 % (slow, code 51) and 1.91 % (fast, code 7). The tt deck of that run, with only its code sources changed to code 29, gives 1.68 %. HD2 is 1.93 % at code 27 and 1.64 % at code 29 (phases 117 and 122 deg in ngspice's fourier output), HD3 0.42 % and 0.34 %. Two codes are about 2 % of I_o, so the distortion rises much faster than the signal's share of I_o. The next section finds the cause: the input's detuning from f0, not I_o.

Detuning
--------

The sign-off's tt THD deck of the clean-clone run on commit e5b3887 (extracted drawing of commit 00fc8d9, code 28, f0 595.7 kHz), one ngspice run a row with only the input's frequency or the code sources changed. Phases are taken against k times the fundamental's, as in the tables above.

===================  ========  ==============  ==============
input (kHz), code    THD (%)   HD2 (%, deg)    HD3 (%, deg)
===================  ========  ==============  ==============
450, 28              2.51      2.43 / 5        0.60 / 169
500, 28              1.25      1.16 / 34       0.44 / 167
550, 28              1.08      1.03 / 118      0.27 / 127
590, 28              1.80      1.76 / 150      0.38 / 80
600, 28              1.98      1.93 / 154      0.42 / 75
610, 28              2.15      2.10 / 158      0.47 / 71
650, 28              2.68      2.61 / 169      0.60 / 66
700, 28              3.07      3.00 / 179      0.65 / 68
800, 28              3.46      3.41 / -168     0.60 / 80
600, 26              2.28      2.22 / 159      0.51 / 70
600, 27              2.13      2.08 / 157      0.46 / 72
600, 29              1.84      1.79 / 152      0.38 / 78
600, 30              1.69      1.65 / 149      0.35 / 82
600, 31              1.55      1.51 / 146      0.31 / 88
===================  ========  ==============  ==============

A code step moves f0 by about 1.1 %, and THD falls 7 to 8 % of itself a code; a step of the input by 1.7 % moves it by as much the other way (590 and 610 kHz at code 28 against codes 29 and 27 at 600 kHz). THD follows the input's frequency over f0, not I_o: near f0 it rises by about 8 % of itself for each 1 % that the input lies above f0. HD2 passes within 1 % of zero near 550 kHz and turns by about 170 deg between 450 and 800 kHz, so two groups of second harmonic of similar size turn against each other as the filter's phase between its input and its states changes. With v0's capacitance cancelled by a simulation-only negative capacitance the turn stays (0.9 pF: 1.29, 1.89 and 2.16 % at 550, 600 and 650 kHz; 0.5 pF: 1.08, 1.94 and 2.45 %), so v0's charge current is not the part that turns.

Every one-at-a-time table above holds the code. A change that moves f0 then changes THD through the detuning as well as through itself: a wider or longer unit adds capacitance and lowers f0, so its row reads too high, and a change that raises f0 reads too low.

Comparison at resonance
-----------------------

The same deck, with the extraction changed as each row says, and the input moved to the variant's own f0: the frequency at which the output's fundamental has the phase that the as-drawn circuit has at its f0 (163 deg in the deck's convention), found from the phase at 600 kHz with Q = 2. A held drain is a simulation-only B-source that drives a cascode's gate with a gain of 1000 so that its source stays at its operating point; a held reference drain is a new nfet cascode (w = 10 um, l = 0.5 um) between the reference device and the loop node, held the same way. Widening multiplies w, nf and the junction areas of every exponential device of the named groups.

=====================================================================  ===========  ========  ==============  ==============
variant of the extraction                                              input (kHz)  THD (%)   HD2 (%, deg)    HD3 (%, deg)
=====================================================================  ===========  ========  ==============  ==============
as drawn                                                               595.4        1.90      1.86 / 152      0.40 / 77
every cascoded drain and every reference drain held                    626.3        1.58      1.55 / 149      0.26 / 59
expander output drain outd held                                        599.4        1.57      1.54 / 141      0.29 / 76
statec, posc, inc, bald and outd held                                  611.7        1.54      1.52 / 149      0.26 / 60
every reference drain and outd held                                    613.9        1.63      1.60 / 142      0.30 / 75
lossy devices twice as wide                                            580.1        1.40      1.35 / 139      0.35 / 95
lossy devices four times as wide                                       546.4        1.23      1.16 / 93       0.35 / 128
devices of every group twice as wide                                   544.4        1.73      1.67 / 139      0.41 / 102
every drain held, lossy devices twice as wide                          611.1        1.17      1.16 / 130      0.15 / 69
every drain held, devices of every group twice as wide                 583.3        1.48      1.47 / 134      0.16 / 76
outd held, lossy devices twice as wide                                 583.9        1.20      1.17 / 122      0.25 / 98
outd held, lossy devices four times as wide                            550.3        1.35      1.32 / 78       0.27 / 137
=====================================================================  ===========  ========  ==============  ==============

Holding every drain removes a sixth of THD, and most of that is the expander's output drain. Wider lossy devices remove more: at half the current density their ln-slope falls about a fifth less over a decade of current (kit model, tt, 0.25 V drain, source at 0 V, l = 0.5 um: n of 1.50, 1.54 and 1.60 at 0.3, 1 and 3 uA for w = 100 um, 1.48, 1.51 and 1.56 for w = 200 um, and 1.47, 1.49 and 1.53 for w = 400 um). Four times as wide gains little more, and wider devices in the other groups add more through their capacitance than they remove. The best combination found, every drain held with the lossy devices twice as wide, reads 1.17 %; with every unit an ideal exponential (table above) 0.72 %.

Bias against noise and supply
-----------------------------

At resonance the same deck reads 0.81 % at 0.25 uA peak, 1.19 % at 0.35 uA and 1.90 % at 0.5 uA: THD goes nearly with the input's share of the bias, and the 1 % point is near 0.30 uA. The specification's 0.5 uA would meet 1 % with every current, and C1 and C2 with them, scaled up by about 1.9. The supply (17.3 uA) would then be about 33 uA against 20 uA, and the input-referred noise, which comes from shot noise in every block and scales as the root of the currents, about 3.8 nA against 3 nA (2.73 nA in the sign-off run). With the lossy devices two units wide as built (below, about 1.64 % at resonance) the scale needed is about 1.6, still about 28 uA and 3.4 nA. THD of 1 % therefore needs the units' law itself to be about twice as good, and the best that ideal elements on the drawn circuit reach short of ideal exponentials is 1.17 %.

Lossy devices two units wide
----------------------------

Built (commit a73d566): every exponential device of the lossy integrator is two units wide (xref 20 units, xin 22, xbal 42, xstate 40), drawn as two equal rows, each in its own common-centroid order, so that the core keeps its width (240.4 um by 229.1 um, 55,236 um2 against 51,646). C1 and C2 are drawn with 26.55 um MIM units instead of 26.85 um, since the wider devices' gates add to both, and the calibrated codes stayed where they were. The schematic's estimated wire loads on the lossy src, statec and posc follow the new extraction (630, 210 and 260 fF).

The clean-clone sign-off run on commit a73d566 (extracted core, calibrated codes 29, 53 and 10) read THD of 1.52 % at tt, 1.29 % at slow and 1.40 % at fast, against 1.98, 1.73 and 1.87 % on commit 00fc8d9 (codes 28, 53 and 8) in the same sign-off run. The same run read Q of 1.994, 1.965 and 2.004, calibrated f0 of 604.1, 604.9 and 611.3 kHz, input-referred noise of 2.70 nA at tt and 2.61 nA at slow, and 17.50 uA of supply at tt. Part of the fall is the lock point, which moved up by about 1.6 % with the wider devices' capacitance (595.7 and 596.9 kHz at tt and fast before), so the input lay below f0 (failure note Lock above 600 kHz on the revised core, section Lossy devices two units wide).

The tone's steps were then changed so that the lock point sits where it sat before (commit 810f11f). The clean-clone sign-off run on that commit calibrated to codes 28, 52 and 9 (597.3, 599.7 and 602.5 kHz) and read THD of 1.70 % at tt, 1.44 % at slow and 1.58 % at fast, with Q of 1.993, 1.965 and 2.003, noise of 2.68 and 2.59 nA and 17.30 uA of supply. Against commit 00fc8d9, whose lock points were nearly the same, the wider lossy devices lower THD by 14 to 17 %, not the quarter that the comparison at resonance above showed. That comparison widened the devices in the extraction of the drawing before, kept C1 and C2 at their size and moved the input to the variant's f0 of 580 kHz, while the built core has MIM units 2.2 % smaller in area, its own drawn wiring and the calibration's own code; which of these makes the difference was not separated by a run. Taken to resonance with the detuning slope above, the built core reads about 1.64 % at tt.

Cancelled at the expander
-------------------------

The units' law was not improved. The expander's loop capacitor, enlarged and switched in while the calibration path is off to give its loop 45 deg of margin, draws from xref a current C n U_T d/dt ln(I_o + iout) whose second harmonic lies nearly opposite the core's. At 28 x 28 um it adds 1.59 % of HD2 at -15 deg against the core's 1.66 % at 152 deg (tt, code 28 held), and THD at 0.5 uA peak is met at tt, slow and fast, at the price of about 0.4 dB of gain. It is not met at the crossings where the calibrated I_o is lowest (failure note Gain and distortion at the crossings). The table by capacitor size and the runs are in the failure note Source-node loops under 45 deg.
