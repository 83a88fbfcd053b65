DAC weights from scaled widths
==============================

The first DAC drew its binary weights as wider unit devices. The current per micron differed by up to 48 % between w = 1 and w = 16 at l = 20.

Cause
-----
The kit's width bins and its narrow-width threshold term change the current density with width. Using nf shifts the current for the same reason.

Fix
---
Every weight is built from repeated identical unit cells, each its own instance with its own mismatch draw.
