Readout swing short at the slow crossing
========================================

With the 144 kohm load, the readout swing was 168.7 mV peak at ss, 1.62 V and -10 C with res and cap low and the tuning current at 0.738 uA (readout block testbench, schematic), against the 200 mV that the latch's offset budget needs.

Cause
-----
The swing is 2 I_o R_load at unity gain. The calibrated I_o follows C n T, and res_high_po is 15 % low at that crossing and has a positive temperature coefficient, so I_o R_load spans a factor of 2.46 between that crossing and ff, 70 C with the passives high. The load was sized for typical.

Fix
---
The load was lengthened to l = 176 um (191 kohm at 27 C), which gives 211 mV at that crossing and 200 mV or more at every corner and crossing. The load's DC level then falls to 0.89 V at the slow corner, which left both sampling switches below threshold (Samplers below threshold at the slow corner). The copy cascode keeps 67 mV of V_DS at the least load level at the slow corner, with its gate on the bias block's replica of the core cascodes. At ff, 1.62 V and 70 C with the passives high, beyond the specification's crossings, the load falls to about 0.1 V and is not mended. Meeting both ends needs the copy's DC current taken off the load, for example by a pfet copy of I_o into the load node, which needs a bias port on the readout.
