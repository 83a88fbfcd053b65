Calibration locked 5 to 12 % high
=================================

The first whole-circuit runs at typical ended at code 38 (f0 675 kHz), and after the expander was mended at code 32 (f0 617 to 635 kHz). Three of the first 18 mismatch samples locked above 624 kHz.

Cause
-----
Calibration finds the code at which the readout copy's phase crosses zero at 600 kHz, while f0 is the output's gain peak. Lag in the measured path separates the two. At first the expander's source node moved with the output and copy currents (9.5 deg of lag from v1 to iout, 22 deg with the copy on), because its loop was slow and its reference side was cascoded with little headroom. After that was mended, the copy's phase still crossed zero 4.5 % below the gain peak (input node 1.6 deg, the integrators' local loops and the copy path). The readout's 5 fF hold capacitors also drifted by 36 and 56 mV between hold and strobe, which favoured the "too slow" decision.

Fix
---
The expander's reference cascode was removed, its sink widened to w = 8 um, l = 1 um and its compensation set to 8 x 8 um, which gives 49 deg of phase margin. Both samplers now hold about 26 ns after the tone's crossings through an RC of res_high_po and MIM in front of their gate logic, which cancels about 6 deg of the path lag. The typical run then locked at code 29 and 597.7 kHz. How far the delay still moves with corner is recorded in the note Hold delay that moved with corner. The hold drift came from the latch's floating tail and is mended there (Held voltages moved by the other sampler).
The hold delay was later removed, as the note Lock above 600 kHz on the revised core records.
