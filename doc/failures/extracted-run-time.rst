Extracted core too slow to simulate
===================================

With the core's extraction in place of its schematic, 10 us of the calibration transient took 122 s against 47 s, so one calibration run of 100 us exceeded the testbench's 15-minute limit for ngspice.

Cause
-----
The exponential devices are drawn as units of two 5 um fingers for the common-centroid rows, and Magic writes every finger as its own transistor. The core grew from about 60 transistors to about 400.

Fix
---
layout/merge_fingers.tcl joins the parallel fingers of each device (same gate, bulk, length and pair of drain and source nets) into one instance with their total width, area and perimeter and their finger count, and leaves every capacitor and parasitic as extracted. The kit's mismatch scales with the total w l of an instance, so the merged device draws the sigma of its fingers together. The sign-off simulates this netlist through the configurations' extracted key, and its match against the schematic is still judged by lvs and pex. The same 10 us then took 50 s.
