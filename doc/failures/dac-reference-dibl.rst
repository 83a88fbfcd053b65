DAC range 3 % short
===================

The first DAC gave ratios of 0.631 and 1.309 at codes 0 and 63 instead of 0.65 and 1.35.

Cause
-----
The reference diode's drain sat at about 0.55 V while the cascoded outputs sat at 0.19 V, and at l = 20 the drain-induced barrier lowering was enough to offset the ratio.

Fix
---
The reference cells sit under their own cascode, so every cell sees the same drain voltage. The ratios are then 0.651 and 1.351.
