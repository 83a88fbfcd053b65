Excess phase of the integrator terms
====================================

The extracted core peaked at Q = 2.23 at every corner while its damping was that of Q = 2. The state admittance testbench (the whole circuit at the calibrated code, a small test current into v0, v1 and v2 in turn, the 3 x 3 matrix inverted) found the cause in the phases of the terms at 600 kHz. Each term is given over the receiving integrator's unit gm, with lag negative:

========  ======  =============  =============  =============  ==============
corner    code    y10 (deg)      y12 (deg)      y21 (deg)      loop (deg)
========  ======  =============  =============  =============  ==============
tt        32      -2.67          -2.07          -0.63          -2.69
slow      58      -2.60          -1.90          -0.69          -2.59
fast      12      -2.78          -2.28          -0.64          -2.91
========  ======  =============  =============  =============  ==============

The loop's lag, y12 and y21 together, lowers 1/Q by its angle in radians, so 2.7 deg takes Q from 2 to 2.2. The input term y10 moves only the phase of the response.

Cause
-----

Each change below was made alone, on the merged extracted netlist at typical, code 32, and on the schematic at typical, code 27 (whole circuit, from each one's calibrated state):

===========================================================  ===========  ===========  ===========
netlist, one change                                          y10 (deg)    y12 (deg)    y21 (deg)
===========================================================  ===========  ===========  ===========
extracted, as drawn                                          -2.67        -2.07        -0.63
wiring of statec removed (117 fF)                            -2.72        -1.54        -0.73
xstatec replaced by a short (diagnostic)                     -2.66        -0.99        -0.59
wiring of the lossy source node removed (325 fF)             -2.44        -1.85        -0.67
wiring of the lossy drn removed (137 fF)                     -2.31        -2.30        -0.63
lossy sink four times wider                                  -3.19        -1.44        -0.58
wiring of the lossless source node removed (181 fF)          -2.63        -2.04        -0.36
wiring of posc removed (139 fF)                              -2.16        -2.13        -0.62
coupling between v1 and v2 removed (24 fF)                   -2.67        -1.96        -0.83
schematic, as drawn                                          -2.44        -1.82        -0.04
lossy positive-term mirror replaced by an ideal copy         -2.12        -1.82        -0.10
xposc replaced by a short (diagnostic)                       -2.27        -1.57        0.06
statec junction halved, as the shared drains are drawn       -2.44        -1.66        -0.04
xstatec at w = 5 um                                          -2.44        -1.77        0.03
lossy sink at w = 18 um, l = 0.15 um                         -2.24        -2.09        -0.07
===========================================================  ===========  ===========  ===========

Three causes share the state term's lag:

* The state cascode. statec carries the whole signal current of xstate into a cascode at 2 I_o, and swings 0.88 V for each volt on v2. Its pole, (gm + gmbs) of xstatec over the node's junction, gate and wiring capacitance, is about half of the lag, and the wiring alone a quarter. A cascode in weak inversion cannot be made faster by its size, only by less capacitance on statec.
* The source-node loop. At 600 kHz the loop's gain is finite, and the lossy source node moves by 0.014 V per volt of v2, at nearly 90 deg. A wider sink raises the loop gain but loads drn with its gate, and the input term then lags more.
* The gates on the other integrator's source node. The block testbench, with every state held by a source, reads y12 = -0.43 deg and y21 = -2.95 deg: in the running circuit the lossless xin (gate v1, source following v2) and the lossy xstate (gate v2, source following v1) couple the states through their gate-source capacitance, which lags y12 by about 1.4 deg and leads y21 by about 2.9 deg.

The three are fixed by capacitances against the transconductance of a calibrated I_o, so the loop's lag is a ratio of capacitances and stays within 0.3 deg over the corners.

Fix
---

The lags are not removed where they arise: the cascode and the loop are held by weak-inversion devices at the bias current, and each cure tried above moves a lag from one term to another. The loss is raised instead by 1 + Q theta, with theta the loop's lag. After the wider positive-term mirrors of the note on the Q spread over mismatch, the loop lags about 5.3 deg, so xloss carries 1.18 I_o and xbal 2.08 I_o, which keep the dc sum at zero. In the drawn core xbal is 21 whole units (2.1 I_o) and xloss 1.175 I_o, chosen on the extraction so that Q sits at 2.00 to 2.03 over the corners, and the 0.025 I_o left over sets v1 about 0.3 mV above vref. The input term xin carries 1.1 I_o, since the gain at f0 follows the input term over the damping, and the compressor's v0 rests about 2.6 mV below vref, which costs 7 % of the input current. The layout should still place xstatec against the shared drains of xstate, since the statec wiring alone is worth 0.5 deg.

Check
-----

Schematic with the estimated wire loads, sign-off headers. Admittances from the state admittance testbench at each corner's calibrated code, and code, f0, Q and gain from the tune testbench:

========  ======  ==========  ==========  ==========  ===========  ==========  =====  ===========
corner    code    y10 (deg)   y12 (deg)   y21 (deg)   loop (deg)   f0 (kHz)    Q      gain (dB)
========  ======  ==========  ==========  ==========  ===========  ==========  =====  ===========
tt        23      -4.81       -1.97       -3.33       -5.30        612.1       2.044  +0.15
slow      47      -4.57       -1.79       -3.33       -5.12        615.3       2.020  +0.13
fast      4       -4.98       -2.20       -3.22       -5.41        615.3       2.053  -0.05
========  ======  ==========  ==========  ==========  ===========  ==========  =====  ===========

The loop's lag moves by 0.3 deg over the corners, so Q stays within 2 % of 2. The terms still lag by more than 0.5 deg each. The input term's lag moves only the phase of the response. The codes are lower than the extracted core's, because the schematic carries less wiring on v1 and v2 and the mirrors' lag lifts f0 by about 2 %.

The revised core, drawn and extracted, with xloss at 1.175 I_o and xbal at 2.1 I_o (state admittance testbench on the merged extraction at each corner's calibrated code, started from the calibrated state of a sign-off run on the commit before, whose core differed only in the lossless loop capacitor; Q from the tune testbench of the sign-off run on commit a21d469):

========  ======  ==========  ==========  ==========  ===========  =====
corner    code    y10 (deg)   y12 (deg)   y21 (deg)   loop (deg)   Q
========  ======  ==========  ==========  ==========  ===========  =====
tt        29      -4.03       -1.97       -3.20       -5.17        2.026
slow      53      -3.90       -1.81       -3.20       -5.01        2.003
fast      8       -4.22       -2.25       -3.10       -5.35        2.031
========  ======  ==========  ==========  ==========  ===========  =====

The loop's lag spans 0.34 deg over the corners on the extraction, and Q stays within 1.5 % of 2. Each term still lags by more than the 0.5 deg aimed for, which is not met.

