Gain and f0 moved by the source capacitance
===========================================

With the input source modelled as 1 Gohm in parallel with 2 pF, the gain at code 27 fell from -0.76 to -1.13 dB and f0 moved by 0.7 %.

Cause
-----
The compressor's input is a diode-connected log device, so the input node is about 35 kohm (n U_T / I_o). A source capacitance of 2 pF is 133 kohm at 600 kHz and takes a share of the signal current with a phase shift. The tone is injected at the same node, so calibration sees the same shift.

Fix
---
None in this netlist. The benches model the source as 1 Gohm in parallel with 0.5 pF, an on-chip driving stage, and the datasheet states that limit. A regulated input node with a lower impedance would remove the limit.
