Spread of f0 before calibration
===============================

Over 20 mismatch samples of the tune bench on the extracted core, f0 at the reset code 32 spread with a sigma of 2.4 % at typical, 2.2 % at slow and 2.7 % at fast. With the nominal calibrated codes at 53 (slow) and 8 (fast), and one code worth about 0.93 % of I_o at slow and 1.5 % at fast, neither end kept 5 codes to the DAC's rail beyond 3 sigma.

Cause
-----
The block testbench ``benches/blocks/precal_spread.tcl`` switches the kit's mismatch models on for one block at a time (20 seeds, extracted core, signoff corner headers, digital ports held at code 32 as in the tune bench). The vbp diode in the bias block gave as much of the spread as the whole core:

=========  =====  =====  =====  ===============
corner     DAC    bias   core   every block
=========  =====  =====  =====  ===============
tt         0.20   1.83   1.67   2.19
slow       0.23   2.14   1.91   2.54
fast       0.18   1.54   1.47   2.26
=========  =====  =====  =====  ===============

Figures are the sigma of f0 in percent of the samples' mean. Within the bias block the diode alone gave 1.79 % at typical, and the vref and its source devices under 0.03 %. Every pfet source in the filter copies the diode at w = 2 um, l = 4 um, so its threshold offset (2.1 mV sigma) scales every current at once, and f0 with them.

Fix
---
The diode is w = 10 um, l = 14 um (140 um2, 0.5 mV sigma). A longer diode at the copies' w / l falls in another bin of the kit's model and carried about 24 % more in each copy, so its width was set for a copy ratio of 1.000 at typical. Across the bins the ratio tracks to +2.5 % at slow and -2.1 % at fast, which moves f0 at code 32 by +2.0 % at slow and lowers it at fast, so each corner's calibrated code moves away from its rail. The MIM bypass on vbp shrinks by the diode's 0.7 pF of gate to keep 5 pF on the line. A diode built from 4 x 4 of the copies' own unit, four in parallel at each of four levels, was tried first and gave the copies 38 % more current at typical, because the stacked units sit at different source voltages.

The same testbench with the new diode:

=========  =====  =====  =====  ===============
corner     DAC    bias   core   every block
=========  =====  =====  =====  ===============
tt         0.17   0.46   1.67   1.65
slow       0.19   0.52   1.89   1.87
fast       0.16   0.40   1.47   1.48
=========  =====  =====  =====  ===============

With 20 samples a sigma is known to about 16 %, which is why every block together can read below the core alone. In the whole-circuit tune bench at typical (``signoff sim signoff/sieve_lock.toml tune --corner tt --samples 0``, extracted core) the code moved from 29 to 28, f0 from 612.9 to 608.9 kHz, Q stayed at 2.026 and the supply fell from 17.51 to 17.38 uA. The core's own devices now dominate: the lossless positive-term mirror pair and the two integrators' reference loads, which are copies of the old diode's size.
