Source-node loops under 45 deg
==============================

The loop bench measured 41 deg on the expander's source-node loop and 46.5 deg on the compressor's, with input at 1.7 times bias. The expander's source node carries the four-unit readout copy as well as the output and reference devices, and the compressor's carries the whole input current, so their second pole lies lower than in the integrators. The compensation capacitors on both loop nodes grew from 8 x 8 um to 14 x 14 um, and the expander then measured 58 deg and more.

Weak-inversion sinks
--------------------

With the sinks moved to weak inversion (see the note on the source-node loops), the compressor with a 4 um sink and a 6 x 6 um capacitor measured 5 to 7 deg at typical, code 63. Its reference cascode had come out of triode once vcasc fell to 1.11 V, which raised the loop's gain, and the loop's second pole is on v0, the log diode with every gate on it. A 20 um sink with 10 x 10 um gave 48 to 62 deg, and the cell carries 12 x 12 um. The loop bench at typical then reads 49.4 deg at the least (compressor, code 63, input at 1.7 times bias), and the expander 58.7 deg.

Wrapped phase
-------------

In the integrators the loop phase rises through zero before the crossing, because the reference device's gate-source capacitance feeds the state forward onto src. ngspice unwraps that phase, and the first readings were 540 to 570 deg. The loop bench now folds the phase into (-180, 180] before it takes the margin. The lossy loop at typical, code 0, input at bias, crosses at 6.7 MHz with a loop phase of +18.6 deg, a margin of 161 deg, and its phase reaches 169 deg at 20 MHz where the gain is 0.79, so its gain margin is only about 2 dB.
