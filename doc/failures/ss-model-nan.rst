Operating point failing at the slow corner
==========================================

The slow-corner decks of the tone block stopped at the operating point with NaN currents.

Cause
-----
The kit's ss models return NaN for an nfet of w = 0.42 um and l = 20 um at -10 C.

Fix
---
That stack uses l = 16 um.
