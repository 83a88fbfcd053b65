OpenSTA crash in the idle-power estimate
========================================

OpenSTA 3.1.0 ended with a segmentation fault in report_power when set_case_analysis 0 was put on the clock gate's enable.

Cause
-----
A fault in the tool, met with this netlist.

Fix
---
The script disables timing through the gate's clock input and gives the gate latch's output zero activity and zero duty. The gated clock and every register pin then report zero activity.
