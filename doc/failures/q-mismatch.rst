Q spread over mismatch
======================

In the sign-off run on the extracted core, Q over the 20 mismatch samples at typical spread from 1.92 to 2.55, and 5 samples lay above 2.3.

Cause
-----
Each MOSFET of the extracted core (the merged netlist, 50 devices) was given, one at a time, a gate offset of one sigma of its threshold by the Pelgrom coefficients of the kit's mismatch models (3.36 mV um for nfet_01v8, 5.86 mV um for pfet_01v8, divided by the root of the gate area), and the core testbench's deck at typical, code 31, was run again (AC only, 2000 points a decade, so f0 resolves to 0.115 %). The shares of the variance of Q, summed over all devices:

==========================================================  ==============  ===========  ===========  ==========
device                                                      size (um)       dQ           df0 (%)      Q share
==========================================================  ==============  ===========  ===========  ==========
lossless, positive-term mirror diode (xpdiode, pfet)        w 8, l 0.5      +0.074       +2.57        38.6 %
lossless, positive-term mirror output (xpout, pfet)         w 8, l 0.5      -0.073       -2.61        37.5 %
lossy, plain loss sink (xloss, nfet on vbn)                 w 2, l 4        -0.042       0            12.3 %
lossy, reference load (xload, pfet on vbp)                  w 2, l 4        -0.021       -0.80        3.2 %
lossless, reference load (xload, pfet on vbp)               w 2, l 4        -0.020       -0.80        2.8 %
lossy, reference unit (xref)                                w 100, l 0.5    -0.017       -0.69        2.0 %
all 50 devices, root of the sum of squares                                  0.119        4.0
==========================================================  ==============  ===========  ===========  ==========

The sum, 0.119, matches the spread the samples showed. Three quarters of it comes from one pair: the lossless integrator's positive-term mirror runs in weak inversion at about I_o, where a threshold offset acts fully on the current (dI/I = dV_T / n U_T, 8.7 % for 2.9 mV). The error moves the balance of the lossless state, so v1 settles one offset away from vref and every exponential term of the lossy integrator and the expander moves with it; the same pair also gives most of the 4 % sigma of f0 before calibration.

Attempts
--------
Each attempt changed both devices of the lossless positive-term mirror in the merged extracted netlist and ran the same deck (typical, code 31):

=====================================================================  ==========================================================
mirror pair                                                            result
=====================================================================  ==========================================================
as drawn, w = 8 um, l = 0.5 um (4 um2, dV_T sigma 2.93 mV)             Q 2.229, f0 601.2 kHz; sigma of Q 0.119 and of f0 4.0 % over all devices
w = 16 um, l = 1 um (16 um2, 1.47 mV)                                  Q 2.385, f0 606.1 kHz, gain +0.63 dB; sigma of Q 0.094 and of f0 2.45 % (4.0 % as drawn). The mirror's pole lags, and Q leaves 1.7 to 2.3 at typical before any mismatch
30 kohm to 150 kohm in each source (emulated, ideal resistors)         no gain peak from 100 kHz to 4 MHz: the operating point is the collapsed-v2 state (v2 at 0.05 V, drn at vdd), also with .nodeset at the working point
w = 2 um, l = 4 um, in strong inversion (8 um2)                        no gain peak either: v2 at 0.04 V; the pair needs more source-gate voltage than the nfet cascode under it leaves
=====================================================================  ==========================================================

At the working point the pair's gate (pos) sits at 0.87 V, so the pfet takes 0.93 V of source-gate voltage at about I_o and the nfet cascode below it (xinc, gate at vcasc) showed 17.5 mV of saturation margin at slow, code 63, in the block bench of the design review's finding 12. Any drop added in the mirror's sources, or any mirror in strong inversion, takes that margin away at 1.8 V, and more so at 1.62 V.

Why it is not mended yet
------------------------
At about 1 uA the mirror's speed and its matching pull against each other. A larger gate area lowers the offset with the root of the area but slows the mirror's pole in proportion to the area, and a source resistor that lowers the error by a factor k also lowers the diode's conductance by k. The mirror's pole already sets much of the lossless integrator's excess phase: removing the extracted wiring capacitance on its input node pos and on the cascode node inc takes Q at typical from 2.229 to 2.170 and 2.166 (same deck, one change each). A mirror sized for 0.5 % would either lag several degrees at 600 kHz, need several times the current, or need headroom that the stack does not have at 1.62 V; each is a change to the integrator cell that needs its own review. They are listed for the next revision of the lossless integrator together with the excess phase of finding 12.

Schematic redesign
------------------

The positive-term mirrors were reworked on the schematic (sign-off headers, with the estimated wire loads except in the rows marked (a)). Each candidate for the lossless mirror pair below was judged by the phase error of the lossless input term y21 at 600 kHz (state admittance testbench, typical) and by whether the calibration from power-up ends in the working state (tune testbench, typical):

========================================================================  ================  ===========================================================
lossless mirror pair                                                      y21 (deg)         result
========================================================================  ================  ===========================================================
pfet_01v8 w = 8 um, l = 0.5 um, as drawn                                  -1.0              working; sigma of Q 0.103, of f0 4.0 % (code 26)
pfet_01v8_lvt w = 2 um, l = 8 um, strong inversion                        -14.3 (a)         too slow
pfet_01v8_lvt w = 3 um, l = 6 um                                          -8.6 (a)          too slow
pfet_01v8_lvt w = 8 um, l = 1 um, 170 kohm res_high_po in each source      -3.1 (a)          power-up ends with v2 at the rail; the resistors cap the mirror
as above, a pfet bypass across each resistor, gate on pos                 -3.6 (a)          calibrates at typical; the core testbench's dc solver finds no operating point at typical, code 32
as above, with the estimated wire loads                                   -6.5              as above
as above, the bypass on the output side only                                                dc solver converges; power-up ends in the high-v2 state with a 24 uA supply
pfet_01v8_lvt w = 4 um, l = 4 um, both mirrors lvt                                          power-up ends in the high-v2 state with a 25 uA supply
pfet_01v8 w = 64 um, l = 0.5 um (nf = 8), lossy pair w = 96 um            -3.3              working at all three corners
========================================================================  ================  ===========================================================

Source degeneration has the best ratio of matching to lag (the lag grows with 1 + gm R and the error falls by the same factor, while a larger gate area costs the square of the matching gained), but with the low-threshold pair the mirror leaks nanoamperes into v2 when v2 is high and v1 low, and with resistors the mirror cannot outpull xbal when v2 collapses. Both need a start-up arrangement of their own.

The pair at w = 64 um, l = 0.5 um runs deeper in weak inversion: the offset falls by the root of the area and pos rises by n U_T ln 8, which gives xinc its room at slow (see the note on small headroom). The lossy pair at w = 96 um does the same for xposc. The larger lag is taken up by the lossy integrator's loss (see the note on the excess phase of the integrator terms). One-sigma offsets, core testbench's deck at typical, code 23, schematic:

============================================  ==============  =========  ==========  =========
device                                        size (um)       dQ         df0 (%)     Q share
============================================  ==============  =========  ==========  =========
lossless, positive-term mirror output         w 64, l 0.5     +0.038     +1.04       27.2 %
lossless, positive-term mirror diode          w 64, l 0.5     -0.035     -0.92       23.7 %
lossy, reference load (xload)                 w 2, l 4        +0.027     +0.81       13.5 %
lossy, plain loss sink (xloss)                w 4.72, l 8     +0.022     0           8.9 %
lossy, reference unit (xref)                  w 100, l 0.5    +0.020     +0.69       7.4 %
lossless, reference load (xload)              w 2, l 4        +0.020     +0.81       7.4 %
all core devices, root of the sum of squares                  0.073      2.14
============================================  ==============  =========  ==========  =========

Sigma of Q is 3.6 % of Q. Sigma of f0 before calibration is 2.14 %, where the two reference loads, copies of the vbp diode (w = 2 um, l = 4 um), now give 1.1 % together. A larger copy needs the diode in the bias block to grow with it, since a copy at another length falls in another bin of the kit's model and carried about a fifth less current.

Twenty mismatch samples of the core testbench at typical (seeds 1 to 20, the kit's mismatch models switched on, schematic) gave Q from 1.91 to 2.32, mean 2.10 and sigma 0.084, with one sample above 2.3, and calibrated codes from 15 to 24 (sigma 2.2 codes). The gain at f0 spread from -0.45 to +1.20 dB (sigma 0.44 dB).
