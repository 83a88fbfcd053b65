Extracted core slower than its schematic
========================================

The first extraction of the drawn core needed code 35 at typical and code 61 at slow in the core testbench, against code 32 and 57 for the schematic, so the slow corner kept only one code to the rail before mismatch.

Cause
-----
Each MIM unit's top plate is reached by a metal4 stub from its track, and Magic counts metal4 over metal3 (about 84 aF/um2) across the whole plate. That adds about 80 fF to every 27.3 um unit, 5.3 % of its capacitance (640 fF on v1, 337 fF on v2), and lowers f0 by about 2.7 %. The tracks of v1 and v2 first ran side by side and added 117 fF between the two states, which lowered Q by about 0.04.

Fix
---
The states take the first and last place in every routing channel and among the metal3 spines, which leaves 25 fF between them. The unit of C1 and C2 is drawn at 26.6 um instead of 27.3 um, 5 % less area, so that the extracted capacitance sits where the schematic's did. The core testbench on the extracted core then finds codes 31 (tt), 55 (slow) and 10 (fast), with Q of 2.205, 2.206 and 2.213.

The unit was later drawn at 26.85 um, 1.9 % more area, to centre the calibrated codes between the DAC's rails at slow and fast (Corners and crossings, section Mismatch at slow and fast).
