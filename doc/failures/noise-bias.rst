Noise of 3.26 nA from the bias line
===================================

The first noise run at typical gave 3.26 nA rms over 300 kHz to 1.2 MHz, referred to the input, against the specification's 3 nA. The DAC gave 26 % of the output noise power and the bias block 17 %.

Cause
-----
Every filter current copies the vbp diode, and the output's class-A bias is one of them, so noise on the I_o line reaches the output directly. The pfet diode is about 125 kohm, so the line had no filtering in the band.

Fix
---
vbp is bypassed with 5 pF of MIM, a pole near 250 kHz. A trial on the noise deck at typical gave 2.83 nA with 5 pF and 2.76 nA with 10 pF, and the smaller capacitor keeps the line's time constant near 0.6 us against the 5 us that each bit of the search allows for settling.
