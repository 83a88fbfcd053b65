Source-node loops under 45 deg
==============================

The loop bench measured 41 deg on the expander's source-node loop and 46.5 deg on the compressor's, with input at 1.7 times bias.

Cause
-----
The expander's source node carries the four-unit readout copy as well as the output and reference devices, and the compressor's carries the whole input current, so their second pole lies lower than in the integrators.

Fix
---
The compensation capacitors on both loop nodes grew from 8 x 8 um to 14 x 14 um. The expander then measures 58 deg and more. A larger capacitor lowers the loop bandwidth, and an earlier trial showed that this lowers Q slightly, so the integrators keep 8 x 8 um.
