Residual Q of 2.42
==================

With vref bypassed, the core still peaked at a Q of 2.42 at I_o = 1 uA, above the specification's 2.3.

Cause
-----
Phase lag in the loop from the pfet mirror of the lossless integrator and from the finite bandwidth of the source-node loops. The lossless integrator measures -91.7 deg at 600 kHz.

Fix
---
The lossy integrator's balancing term is drawn at 2.1 I_o and its plain sink at 1.1 I_o. The sum of the terms stays zero at rest, and the small-signal loss rises by 10 %, which brings Q to 2.1 at typical. The gain at f0 falls by the same ratio, which the extra damping trades against Q.
