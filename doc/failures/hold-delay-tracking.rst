Hold delay that moved with corner
=================================

The samplers' hold delay, from the sample edge to the switch gate, measured 35.9 ns at typical, 49.1 ns at ss, 1.62 V and -10 C with the passives high, 47.3 ns at ff, 1.98 V and 70 C with the passives high, and 28.5 ns at the fast corner (readout block testbench, schematic). One nanosecond is 0.22 deg at 600 kHz, so the lock phase moved by up to 2.3 deg against typical, about 1 % of f0.

Cause
-----
The delay was a res_high_po resistor into a MIM capacitor, read by a nand. The kit moves both passives the same way at its corners, so their product spread by about 25 %. At ss, -10 C and 1.62 V the nand's pfet is near 1 V of threshold, so its trip point fell far below mid-supply and the falling delayed node took longer still to reach it.

Fix
---
The capacitor is an nfet gate, whose corner does not follow the resistor's, and the nand's pfet on the delayed node is a low-threshold device. The resistor was lengthened to 140 kohm, which holds 33.3 ns at typical. The delay then spans 26.8 to 40.6 ns over the corners and crossings, and the lock phase stays within -1.41 and +1.25 deg of typical (-0.62 to +0.55 % of f0), where it spanned -2.26 to +1.20 deg before. The longest delay is at ff and 70 C with the passives high, where the resistor is 14 % high and warm. A delay that does not depend on the passives at all can only come from the clock, for example a charge-balance delay that integrates over the one-clock sample pulse and discharges at a fixed current ratio, which is not built.

Revised core
------------
The revised core's input term lags about 2 deg more at 600 kHz (admittance bench, the wider lossy mirror), and with the 0.35 pF gate capacitor the extracted core locked at 620.1 kHz (tt), 621.3 kHz (slow) and 616.5 kHz (fast) in the tune testbench. The gate capacitor is 8.6 x 8.6 um (about 0.56 pF), which puts the same decks at 613.3, 610.9 and 607.7 kHz. The delay still does not track the core's poles.

Replaced
--------
On the revised core the delay had grown to 46.6 to 57.0 ns over the corners and two passive crossings, and the lock point spread over 2.3 % of f0 between the crossings (lock error testbench). The delay was removed. The samplers now hold at their sample edges, half a clock after the tone's crossings, and the tone's step weights set its lead on the hold instead, which the note Lock above 600 kHz on the revised core describes.
