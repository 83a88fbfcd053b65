Held voltages moved by the other sampler
========================================

The readout's rise hold drifted 15.3 mV between its hold and the strobe at ss, -10 C with the passives low, while the fall hold drifted 0.1 mV (readout block testbench, schematic). The drift always raised the rise hold, which favoured one decision of the latch.

Cause
-----
Between strobes the latch's tail node floated. The input pair charged it to about one threshold below the higher input, and it stayed there. While the fall sampler tracked the load, the tail followed vf, and the tail coupled into vr through the gate-source capacitance of the rise input device. The rise hold is four clocks older than the fall hold, so only vr was disturbed. Leakage added only about 3 mV in 600 ns.

Fix
---
A pfet holds the tail at vdd while the strobe is low, so the input pair is off with its source fixed and neither held voltage can reach the other. The same testbench then measured -0.05 mV and -0.01 mV of drift at that crossing, and -0.03 mV and 0.00 mV at typical.
