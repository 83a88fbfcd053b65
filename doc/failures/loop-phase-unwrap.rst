Loop margins read several turns off
===================================

After the integrators' sinks were widened, the loop testbench printed margins of 541 to 573 deg for the integrators' source-node loops, and with the principal phase alone a three-pole loop past -180 deg read a margin of 337 deg instead of -23 deg.

Cause
-----
The margin was taken as 180 deg plus the loop's phase at the unity crossing. The principal phase folds a lag past -180 deg into a lead, and a sharp pole-zero doublet below the crossing (the lossy loop reads +4.8 deg at 100 kHz and a jump of more than half a turn between two sweep points near 1 MHz) makes the unwrapped phase gain a whole turn.

Fix
---
sieve::tian takes the phase continuous from the start of the sweep, so a lag past -180 deg reads as a negative margin, and the loop testbench takes whole turns above +180 deg off that phase before it measures the distance to 180 deg. The measurement tests hold a two-pole loop of known margin and a three-pole loop whose margin is negative.
