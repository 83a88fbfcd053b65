Samplers below threshold at the slow corner
===========================================

With the longer readout load, the lock phase of the readout testbench moved from -4.2 deg at typical to +11.2 deg at ss, 1.62 V and -10 C with res and cap high, and the held difference fell from 12.3 to 7.7 mV per degree (schematic).

Cause
-----
The load's DC level is 0.89 V at that corner. A sampling switch with its source there has the nfet's gate drive of 0.73 V against a threshold raised by body effect, and the pfet's 0.89 V against a threshold near 1 V, so both devices of the transmission gate were below threshold. The hold nodes, which carry the latch's input gate as well, tracked the load through several hundred kilohms, which added lag and left part of the previous sample. Keeping the copy cascode in saturation (with a lower gate bias in the testbench) did not change the figure, which ruled out the copy path.

Fix
---
The four sampling switches are nfet_01v8_lvt and pfet_01v8_lvt at the same sizes. The lock phase at that corner is then -7.1 deg with 12.7 mV per degree. Off, each switch is held beyond zero gate drive by the load's distance from the rails, so the low threshold costs no hold leakage.
