Limit cycle near f0 after start-up on the extracted core
========================================================

With the core drawn and extracted, the start-up testbench read 57.8 us at typical and 21.9 us at slow, against 13.8 and 18.9 us on the schematic, and the loop testbench found no unity crossing of the lossy integrator's loop at code 0.

Cause
-----
The start-up deck at typical, run to 120 us with the core's nodes saved, showed no slow settling but a steady oscillation at about 480 kHz: the output current swung between 0 and 3.6 uA around its 1.0 uA bias, and the drains of the two integrators' source-node loops swung between 0.5 V and the rail. In each cycle one integrator's sink ran into its current limit (the node between sink and xlim rose to 0.18 to 0.20 V), so that integrator stopped following its state and the filter lost its damping at large amplitude. The operating point itself is stable: a 5 us burst of 2 uA at 600 kHz, applied at 20 us to the schematic and to the extracted core with its wiring capacitance removed, died out within 5 us of the burst, while the full extracted core kept oscillating.

The extraction adds 113 to 140 fF of wiring to each drain of a source-node loop, against 77 fF for a 6 x 6 um MIM capacitor, and 181 to 324 fF to the source nodes. The loops are then two to three times slower in large signal, and a sink that must also charge its source node reaches its limit.

Each change below was applied to the merged extracted netlist and run through the start-up deck from zero state: the settle time to 1 % of the final output current (20 us allowed; the first three rows at tt ran to 120 us and took the final current from 115 to 120 us, the others to 60 us as the testbench does), and the same deck with a burst of 2 or 4 uA peak at 600 kHz from 20 to 25 us. "Settles" means that the output was within 1 % again before 35 us.

======================================================================  ========  ========  ========  ==============================
extracted netlist, one change                                           tt (us)   slow      fast      after the burst
======================================================================  ========  ========  ========  ==============================
as drawn                                                                57.8      21.9      10.4      oscillates (2 uA, tt)
wiring capacitance of the four drains removed                           16.2
wiring capacitance of the four source nodes removed                     23.9
both integrators' drain capacitors removed                              20.4      19.0      10.4      settles (2 uA tt, 4 uA slow)
all four drain capacitors removed                                       23.9                          settles (2 uA, tt)
both sink limits 1.5 times wider (60 and 24 i_o)                        12.0      18.6      9.9       settles (2 and 4 uA, tt)
both sink limits 2 times wider (80 and 32 i_o)                          12.5      14.1      9.7       settles (2 and 4 uA, all three)
lossy drain capacitor 3 x 3 um and limits 1.5 times wider               12.9      15.4      9.9       settles (4 uA, tt and slow)
======================================================================  ========  ========  ========  ==============================

The limits at twice their width let the operating point of the loop testbench settle in the high-v2 state (v1 at 0.18 V, v2 at 0.82 to 0.92 V) at code 63, which the note on the integrator latch describes, so that change was not taken. With both integrators' drain capacitors removed, the lossless loop's gain stays between 0.9 and 1.1 from 10 MHz to 1 GHz at 0.3 of bias, and the loop testbench again finds no crossing.

Fix
---
The lossy integrator's drain capacitor is 3 x 3 um instead of 6 x 6 um, the drain's wiring of about 0.13 pF now being most of its dominant pole. The sink limits are 1.5 times wider: xlim of the lossy integrator w = 30 um (near 60 i_o) and of the lossless integrator w = 12 um (near 24 i_o). The layout was drawn again with these sizes and extracted.

Check
-----
On the new extraction, through `signoff sim signoff/sieve_lock.toml startup --corner C --samples 0`: 15.4 us at tt, 14.3 us at slow and 9.9 us at fast. `signoff run signoff/core.toml`: drc, lvs and pex pass, and core_q reads 2.227 to 2.235 over tt, slow and fast (2.205 to 2.213 before). The loop testbench at tt finds a unity crossing in every case; its worst margin is that of the compressor (48.4 deg at code 63, 1.7 of bias).

Again on the revised core
-------------------------
With the integrators' positive-term mirrors widened (w = 96 um and 64 um), the lossy loss at 1.2 I_o and the output cascode on its own bias, the first extraction calibrated at tt to code 57 with 44.3 uA of supply and f0 at 800.6 kHz: v1 fell to about 0.25 V 8 us after the supply ramp and kept a relaxation cycle with v2 near 0.75 to 0.79 V until the end (calibration deck of the tune testbench, values of v1 and v2 read at 3 to 79 us). The same deck run without ngspice's hs compatibility mode settled, so the working point and the cycle lie close together. One change at a time on the merged extraction, tune testbench at tt:

======================================================================  ====  ==========  ===========
change                                                                  code  f0 (kHz)    supply (uA)
======================================================================  ====  ==========  ===========
as drawn                                                                57    800.6       44.3
lossy mirror back to w = 24 um                                          31    617.3       17.9
lossless mirror back to w = 8 um                                        32    623.7       18.1
both sink limits twice as wide (120 and 48 i_o)                         30    620.1       17.7
======================================================================  ====  ==========  ===========

The limits were widened (lossy xlim w = 60 um, lossless w = 24 um), since the mirrors' width is what the matching and the cascodes' room at slow need. The same netlist locked at slow and fast as well (codes 55 and 9).
