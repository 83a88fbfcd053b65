Excess Q from the positive-term mirrors
=======================================

With the source-node loops made fast and the loss set back to its ideal ratios (xbal at 2 I_o, xloss at I_o), the core peaked at Q = 2.72 and +1.46 dB at typical, code 29 (schematic, held-code AC deck). The first cut had hidden this with a fixed 10 % of extra loss (xbal at 2.1 I_o, xloss at 1.1 I_o), which gave Q = 2.13 at typical but 2.30 at fast, because the error it cancelled moved with corner.

Cause
-----

The integrators' admittances at 600 kHz, each normalised to the unit's transconductance (core terms testbench, typical, code 29), showed that the lossless integrator had a negative conductance of -0.036 and that the lossy integrator's loss was 0.894 instead of 1. The pfet mirrors that carry the positive terms onto the states had their diode at V_SD = V_SG (1.15 V) and their output at vdd minus the state (1.09 V). At l = 2 um that difference cost 3 to 4 % of mirror gain, which in the lossless integrator is a negative conductance of the same size and in the lossy one removes part of the loss.

Fix
---

Both mirrors are cascoded with their cascode gates on vbp. The mirror devices run near weak inversion (V_SG near 1 V), and vbp sits at vdd minus the strong-inversion diode's V_SG (1.23 V at typical), so each mirror device keeps about 0.2 V across it. The drains of xin, xbal and xstate are cascoded to one voltage as well, so that drain-induced barrier lowering does not part them. The 10 % of extra loss is gone.

=====================  ============  ============  =====================
admittance             ideal         before        after
=====================  ============  ============  =====================
lossy loss, Re y11     1             0.894         0.930
lossless, Re y22       0             -0.036        -0.004
lossless input phase   0 deg         -4.07 deg     -2.96 deg
lossy input phase      0 deg         -2.26 deg     -2.36 deg
=====================  ============  ============  =====================

The AC deck at typical, code 29, then gives Q = 2.14 and -0.34 dB, and the tune testbench (schematic, calibrated code) gives:

========  ======  ==========  =====  ===========
corner    code    f0 (kHz)    Q      gain (dB)
========  ======  ==========  =====  ===========
tt        32      606.9       2.143  -0.34
slow      57      605.3       2.159  -0.24
fast      11      609.3       2.139  -0.58
========  ======  ==========  =====  ===========

The remaining lag of the lossless input term comes from the mirror's pole and is what still lifts Q above 2.

Note that the gain moves with vcasc: 1.11 V (typical) gives -0.34 dB, 1.06 V gives -0.86 dB and 1.01 V gives -1.50 dB on the same deck. The reference devices' drains sit on drn, about 0.55 V, while the cascoded term drains sit at vcasc minus a cascode V_GS, and their barrier lowering differs by that distance.
