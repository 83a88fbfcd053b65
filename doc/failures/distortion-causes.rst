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
Once the calibration locked on 600 kHz instead of 1.2 to 2.2 % above it, the sign-off run (CI on commit d595627, extracted core) calibrated two codes lower and read THD of 1.99 % (tt, code 27), 1.82 % (slow, code 51) and 1.91 % (fast, code 7). The tt deck of that run, with only its code sources changed to code 29, gives 1.68 %. HD2 is 1.93 % at code 27 and 1.64 % at code 29 (phases 117 and 122 deg in ngspice's fourier output), HD3 0.42 % and 0.34 %. Two codes are about 2 % of I_o, so the distortion rises much faster than the signal's share of I_o; this was not taken further here.
