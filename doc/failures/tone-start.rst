Tone stuck at zero current
==========================

The tone block's first netlist with cascodes never turned on.

Cause
-----
The nfet cascode bias was fed from the pfet gate, which in turn needed that bias to start.

Fix
---
The nfet cascode bias is fed from the pfet cascode bias, which starts from the nfet gate.
