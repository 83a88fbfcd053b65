No operating point for one mismatch sample's AC deck
=====================================================

In the clean-clone run of ``.ci/run`` on the drawing with the start-up repair, mismatch sample 1 at typical calibrated to code 31 (cal_done at 68.75 us from the start of the transient), but the tune bench's AC deck at that code found no operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the response it measured peaked at -62 dB near 1.45 MHz. The bench then stopped with no f0 or Q for that sample, so the rows f0_mismatch and q_mismatch have no value for it.

Cause
-----
The core has more than one operating point (the note on the integrator latch describes the collapsed and the high v2 states). For this sample Newton's method found no solution from the deck's own start, gmin and source stepping failed too, and ngspice's last resort, a transient from zero, settled in a state with no gain. The same deck run again gave the same response.

Fix
---
The small-signal and distortion decks at the calibrated code now start from the state the calibration transient ends in, which is the state the circuit is in when used: ngspice's wrnodev writes every node voltage at 80 us, and the decks take them as .nodeset lines for the nets the circuit itself sets (procedure sieve::nodeset in the bench library). The DAC's nets are left out, because its switch and mirror nets follow the code: with them at the code-31 levels the deck at code 32 still found no operating point, and without them it converged at once.

Runs in the folder of sample 1 (tt, same draw, extracted core):

- code 31 from the calibrated state: peak +0.54 dB at 610.1 kHz, Q 2.217, found by the first Newton solve;
- code 32 from the calibrated state without the DAC's nets: peak +0.54 dB at 616.9 kHz, the same as from the state of a 40 us transient that starts from the calibrated state with the code set to 32;
- code 32 with the DAC's nets in the starting state: no operating point, as before.

On the nominal netlist at tt the tune bench printed the same figures as before the change (code 32, 607.319 kHz, Q 2.2274). ``signoff sim signoff/sieve_lock.toml tune --corner tt --samples 20`` then gave every sample a value; its results are in the record of corners and mismatch.
