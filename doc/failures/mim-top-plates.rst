MIM units joined across their bottom plates
===========================================

A metal4 bar between neighbouring MIM units, meant to join their top plates, shorted top to bottom.

Cause
-----
The kit's generator always draws a metal4 strip for the bottom plate of cap_mim_m3_1, even with bconnect set to 0, so metal4 between units reaches the bottom plate connection.

Fix
---
Each unit has its own metal4 stub from its top plate up to one track for every group of units on the same net, and the tracks are joined on metal3 outside the array.
