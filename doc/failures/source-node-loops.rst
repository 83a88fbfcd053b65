Distortion from the source-node loops
=====================================

Each exponential stage holds its common source node with a flipped follower: the reference device keeps I_o, and a sink with its gate on the loop node drn carries the rest of the source current. In the first cut the sinks were narrow and long (w = 1 um, l = 2 um) and in strong inversion. drn then had to swing a few hundred millivolts to carry source currents of 0.3 to 2.3 times bias, and the compensation capacitor on drn drew that swing's current out of the reference device. The reference current erred by the source current's modulation over the loop gain, and that error multiplied every term. The loops crossed unity at 2.4 to 7 MHz, with a loop gain of 4 to 7 at 600 kHz (loop bench, typical, code 63: lossy 7.0, compressor 13.2).

Fix
---

The sinks run in weak inversion (compressor w = 20 um, lossy 60 um, lossless 30 um, expander 30 um, all at l = 0.5 um), so drn moves by n U_T ln of the current ratio, and the compensation capacitors shrank to 6 x 6 um (12 x 12 um in the compressor, whose second pole is on v0). The loop gain at 600 kHz rose to 25 to 270 (loop bench, typical, codes 0 and 63). A wide sink needs the current limit described in the note on the integrator latch.

THD at 600 kHz, 0.5 uA peak
---------------------------

Held code 29 at typical, through the bench's next stage, schematic, one change at a time:

===========================================================================  =========
netlist                                                                      THD (%)
===========================================================================  =========
first cut, without wire loads                                                3.30
weak-inversion sinks, no guard (lossless state latched at the rail)          2.95
weak-inversion sinks with a guard, 10 % extra damping kept                   0.62
as above, damping removed and positive-term mirrors cascoded                 0.80
present netlist (drain cascodes, sink limits, vcasc at 1.11 V)               1.58
present netlist, compressor capacitor 6 x 6 um                               1.49
present netlist, vcasc at 1.40 V from the first-cut bias                     1.15
present netlist without the drain cascodes                                   1.39
present netlist, next stage w = 10, 4 or 2 um instead of 40 um               1.56
present netlist, next stage w = 2 um, l = 4 um (iout at 0.57 V)              0.71
===========================================================================  =========

The linearity testbench at typical, which calibrates first (code 32), reads 1.30 %. At the codes that the tune testbench finds for the present netlist the same deck reads 0.67 % at slow (code 57) and 1.73 % at fast (code 11), and 0.63 % at slow, code 63, and 2.36 % at fast, code 4.

Remaining cause
---------------

The loops no longer dominate. In the present netlist the compressor's output, expressed as e^((v0 - vref)/n U_T), carries 3.9 % THD against 1.7 % for v1 and 1.1 % for v2 (typical, code 29). The input node v0 is the log diode, about n U_T / I_o = 39 kohm, and it carries the bench's 0.5 pF source capacitance behind the input switch as well as the gates on v0. The capacitor current is C n U_T (dX/dt) / X, which holds a second harmonic of roughly (w C n U_T / I_o)(m / 2), 2 to 3 % of the input at 50 % modulation. The band-pass passes about a third of it at 2 f0. With the bench's 0.5 pF cut to 0.01 pF the same deck gives 1.28 % at the output and 1.85 % in e^((v0 - vref)/n U_T), so the source capacitance and the on-chip load of v0 share the compressor's part about equally. A compressor whose input node is held at low impedance by its own loop, with the log device's gate driven from that loop, would remove it, and the same change is the fix named in the note on the source capacitance. A cascode on each integrator's reference device, tried on the same deck, gave only 1.43 %.

Integrators after the mirror and loss changes
---------------------------------------------

THD at 600 kHz, 0.5 uA peak, held code from the calibrated state (held-code distortion testbench, schematic with the estimated wire loads, sign-off headers). The rows after the first two keep the present netlist's calibrated state and code 23, so they compare the change and not a recalibrated f0:

====================================================================================  ========  =========
netlist                                                                               code      THD (%)
====================================================================================  ========  =========
integrators as first drawn, typical                                                   27        1.89
loss at 1.1 I_o, mirrors as drawn, typical                                            26        1.61
present netlist (wide mirrors, loss at 1.18 I_o), typical                             23        2.02
present netlist, slow                                                                 47        1.83
present netlist, fast                                                                 4         1.82
present netlist, lossless mirror back at w = 8 um                                     23        1.77
present netlist, lossy mirror back at w = 24 um                                       23        2.14
present netlist, lossy sink twice as wide                                             23        2.26
present netlist, every exponential device of both integrators twice as wide           23        2.38
====================================================================================  ========  =========

Neither larger units nor a higher loop gain lowers the distortion: both add capacitance at the source nodes and lag to the terms. The wide lossless mirror costs about 0.25 % at typical, the price of its matching and of the room it leaves xinc at slow.
