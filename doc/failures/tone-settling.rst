Tone steps drifting within a step
=================================

The first tone drifted by several per cent within each 208 ns step.

Cause
-----
The dump diode swung by 0.7 V and kicked the mirror gates through drain overlap capacitance, and the gates took about 100 ns to recover.

Fix
---
Every branch is cascoded, sources and sinks have separate dump nodes, and the input and copy diodes are cascoded too. At the slow corner the steps still settle to only about 208 ns, which is not mended.
