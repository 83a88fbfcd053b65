Start-up of 22 us
=================

From a supply ramp of 5 us, the output reached its operating point within 1 % only after 22.3 us, against the specification's 20 us.

Cause
-----
The DAC's mirror gate line carries about 30 pF of unit cells, sized for matching, and the reference current alone charged it in about 12 us. The vref bypass of 10 pF then charged from I_o for another 7 us.

Fix
---
The DAC has a power-on kick: a MIM capacitor from vdd couples a node high during the ramp, an nfet charges the gate line from vdd, and the line turns the kick off through a pull-down once it reaches about 0.45 V. No current flows afterwards. The vref branch runs at 2 I_o, which halves its charging time. Start-up then measured 15.8 us at typical.
