DAC bits that never turned on
=============================

A transient showed the DAC's cascode gates still at 0.2 V after 28 us, with I_o stuck near the code-0 value, while the operating point looked correct.

Cause
-----
The bits were switched by pfet pass devices from the 0.72 V cascode bias. The kit's pfet threshold is near 1 V, so the pass devices could not turn on. The operating point hid this because the gates draw no current.

Fix
---
The pass devices are nfets driven straight from the code inputs, and each bit's inverter drives an nfet clamp to vss.
