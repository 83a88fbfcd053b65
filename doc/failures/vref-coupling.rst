Q of 4.6 from signal on vref
============================

The first core netlist peaked with a Q of 4.6 and a gain of +3.5 dB. The lossless integrator measured -105 deg from v1 to v2 at 100 kHz, which is a negative conductance on v2. vref moved by 12 % of v1.

Cause
-----
vref was a self-cascoded diode of about 230 kohm. Every balancing device has its gate on vref and its source on a state's source node, so the source nodes couple into vref through gate-source and gate-drain capacitance. The balancing terms then follow the states, which cancels part of the loss.

Fix
---
The balancing and reference devices whose drains swing are cascoded (lossless integrator, compressor and expander), vref is bypassed with 10 pF of MIM, and the vref branch runs at 2 I_o through a diode of two units. An ideal vref gives a Q of 2.25 in the same netlist, and 5 pF of bypass gave 2.31, so the bypass is kept at 10 pF.
