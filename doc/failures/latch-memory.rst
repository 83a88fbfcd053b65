Latch remembering its last decision
===================================

The first latch showed an input offset of about 7.6 mV that followed its previous decision.

Cause
-----
A NAND latch on the StrongARM's outputs loaded one output more than the other, depending on the state it held.

Fix
---
Each output goes through an inverter into a NOR latch, so the comparator sees the same load in either state.
