Readout swing short at the slow crossing
========================================

With the 144 kohm load, the readout swing was 168.7 mV peak at ss, 1.62 V and -10 C with res and cap low and the tuning current at 0.738 uA (readout block testbench, schematic), against the 200 mV that the latch's offset budget needs.

Cause
-----
The swing is 2 I_o R_load at unity gain. The calibrated I_o follows C n T, and res_high_po is 15 % low at that crossing and has a positive temperature coefficient, so I_o R_load spans a factor of 2.46 between that crossing and ff, 70 C with the passives high. The load was sized for typical.

Fix
---
The load was lengthened to l = 176 um (191 kohm at 27 C), which gives 211 mV at that crossing and 200 mV or more at every corner and crossing. The load's DC level then falls to 0.89 V at the slow corner, which left both sampling switches below threshold (Samplers below threshold at the slow corner). The copy cascode keeps 67 mV of V_DS at the least load level at the slow corner, with its gate on the bias block's replica of the core cascodes. At ff, 1.62 V and 70 C with the passives high, beyond the specification's crossings, the load falls to about 0.1 V and is not mended. Meeting both ends needs the copy's DC current taken off the load, for example by a pfet copy of I_o into the load node, which needs a bias port on the readout.

Current sources for the copy's DC
---------------------------------
The copy's DC now comes from four pfet sources of I_o each into icopy, taken from vbp through one copy of the vbp diode and an nfet mirror into a local pfet diode (failure note Readout current sources short of headroom). The load is a res_high_po divider from vdd to vss (l = 297.2 um over l = 461 um) with the old load's small-signal resistance, 176 kohm at typical, so it carries the signal alone around 0.608 vdd. The level does not move with I_o R, only with vdd. It was placed so that at ff, 1.62 V and 70 C with the passives high the sources keep 56 mV and the copy cascode 40 mV, and the same level leaves the cascode 85 mV at the slow corner.

Every readout device stays saturated at every corner and crossing, including that one, with the swing between 212 and 507 mV peak (Corners and crossings, section Readout). The sources and the divider are switched off with en, at the reference copy's drain, the local diode's gate and the divider's foot, and the readout then draws 0.06 nA at typical. The load node's lag at 600 kHz grew from 1.24 to 2.19 deg at typical with the sources' drains and the longer resistor, which moves the lock phase of the readout testbench by about +1 deg at every corner.
