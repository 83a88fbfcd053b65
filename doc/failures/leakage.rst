Leakage through minimum-length pfets
====================================

The tone drew 1.3 nA with its enable low, and a hold capacitor in the readout drooped at the fast corner.

Cause
-----
Minimum-length pfets leak about 240 pA each at typical and 15 nA at the fast corner and 70 C.

Fix
---
Every logic and hold-off pfet in the calibration path is drawn at l = 0.35 um.
