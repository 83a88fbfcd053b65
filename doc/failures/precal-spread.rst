Spread of f0 before calibration
===============================

Over 20 mismatch samples of the tune bench on the extracted core, f0 at the reset code 32 spread with a sigma of 2.4 % at typical, 2.2 % at slow and 2.7 % at fast. With the nominal calibrated codes at 53 (slow) and 8 (fast), and one code worth about 0.93 % of I_o at slow and 1.5 % at fast, neither end keeps 5 codes to the DAC's rail beyond 3 sigma.

Cause
-----
The block testbench ``benches/blocks/precal_spread.tcl`` switches the kit's mismatch models on for one block at a time (seeds 1 to 20, extracted core, the sign-off's corner headers with their passives, digital ports held at code 32 as in the tune bench). The vbp diode in the bias block gives as much of the spread as the whole core:

=========  =====  =====  =====  ===============
corner     DAC    bias   core   every block
=========  =====  =====  =====  ===============
tt         0.20   1.83   1.67   2.19
slow       0.23   2.14   1.91   2.54
fast       0.18   1.54   1.47   2.26
=========  =====  =====  =====  ===============

Figures are the sigma of f0 in percent of the samples' mean. With 20 samples a sigma is known to about 16 %. Within the bias block the diode alone gives 1.79 % at typical, and vref's pfet and diode under 0.03 %. Every pfet current source in the filter copies the diode at its own size (w = 2 um, l = 4 um), so the diode's threshold offset, 2.1 mV sigma, scales every current at once and f0 with them. Within the core, the one-sigma table of ``benches/blocks/core_mismatch.tcl`` (typical, code 29) puts most of the rest on the lossless positive-term mirror pair (1.3 % together), the two integrators' reference loads, which are copies of the diode (1.1 %), and the three reference and input units at w = 100 um (1.0 %).

Attempts
--------
Each attempt changed only the bias block's diode.

=====================================================  ==============================================================================================
diode                                                  result
=====================================================  ==============================================================================================
4 x 4 of the copies' unit, four in parallel at each    the copies carry 38 % more than I_o at typical, since the stacked units sit at different source
of four levels in series                               voltages
w = 10 um, l = 14 um, width set for a copy ratio of    bias share 0.46, 0.52 and 0.40 %, every block 1.65, 1.87 and 1.48 % at tt, slow and fast; but the
1.000 at typical                                       copies follow I_o with a smaller slope, and over codes 0 to 63 span 0.89 to 0.91 of the DAC's
                                                       range. The tune bench calibrated to code 28 at tt, 55 at slow and 7 at fast, so both ends came nearer the rails.
=====================================================  ==============================================================================================

The long diode sits in another bin of the kit's model and in weaker inversion than its copies (g_m / I_D of 9.3 against 7.9 per volt at typical), so a copy's current goes as about the 0.85th power of I_o. An array of the copies' own unit keeps the ratio only when every unit carries I_o, and each extra unit then costs about 1 uA of supply.

Why it is not mended yet
------------------------
The diode can only grow together with every copy of it, which are the reference loads of both integrators, the compressor's and expander's sources, and the bias block's and tone's copies. At w = 10 um, l = 14 um for all of them the diode's share would fall to about 0.45 % and the reference loads' to about 0.25 %, but the copies' drains add capacitance on the source-node loops' dominant-pole nodes and on v0, so the change needs the core's loops and its layout reviewed again.
