Calibration at twice the clock rate in co-simulation
====================================================

In the first d_cosim run, cal_done rose after 29.2 us instead of 48.3 us.

Cause
-----
The input bridge reports an unknown level while an input ramps between its two thresholds, and Icarus counts 0 to X to 1 as two rising edges.

Fix
---
The co-simulation wrapper keeps the last known 0 or 1 of each input bit, so an edge through the unknown band counts once.
