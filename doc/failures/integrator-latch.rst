Integrator held at the rail by its own source node
==================================================

With wider sinks on the integrators' source nodes (w = 8 um, l = 1 um, chosen to make the loops faster), the calibration ended at code 63 with 54 uA of supply current, and the operating point with the calibration path off had v2 at 30 mV.

Cause
-----
When a state collapses, the device whose gate is that state turns off, its loop node rises to vdd and the sink pulls the source node to vss. The balancing device, whose gate is on vref, then carries a large current out of the state's capacitor and holds it at the rail. A wide sink can carry that current, so the circuit has a second stable state.

Fix
---
The integrators keep narrow, long sinks (w = 1 um, l = 2 um), which cannot carry the latch current. The expander, whose reference gate is vref and cannot collapse, keeps its wide sink.
