Small headroom on io
====================

The pfet diode that takes I_o from the DAC drops 1.28 to 1.32 V at code 63, not the 0.6 to 0.9 V first assumed, so io sits at 0.30 V at the slow corner.

Cause
-----
The kit's pfet_01v8 at w = 2 um, l = 4 um and 1 uA is in strong inversion with a threshold near 1 V.

Fix
---
The DAC's cascodes run in weak inversion and were re-centred for 93 mV of saturation margin at slow. A wider pfet diode would give more compliance and is left for the corner work.
