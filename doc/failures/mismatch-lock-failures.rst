Mismatch samples locked far from 600 kHz
========================================

In the sign-off run on the extracted core, 3 of the 20 mismatch samples at typical ended off frequency: sample 1 at code 32 and 652.1 kHz, sample 2 at code 32 and 640.9 kHz, and sample 9 at code 0 and 444.5 kHz. The first cut's samples had all locked, between 588 and 606 kHz.

Cause
-----
Sample 1 was run again with the code bits, the latch decision and both held voltages written out at every strobe. Its first decision, at code 32 and 33.1 us (13.1 us after reset release), read vr - vf = +323 mV, which says the filter is too slow. Every later decision read the filter too fast, by -444 mV at code 48 down to -228 mV at code 33, so the sign flipped between codes 32 and 33 where the phase cannot. The first measurement therefore came before the filter and its readout had settled from the calibration path's turn-on, and the search kept the top bit on a wrong decision. Sample 9 decided too fast at every code down to 1, which points to the same start-up state lasting through the whole search; it was not run again.

Not mended
----------
The start-up from zero state meets 20 us on the nominal netlist, but the mismatch samples were not run through the start-up bench, and the first measuring period starts 4 tone periods after the calibration path turns on. The fix is to be found in how the core and the readout leave their start-up states under mismatch (the release device on the lossless state and the sink limits are the first suspects), with the start-up bench run over the same samples.

Later
-----
The start-up deck on the same drawing, run to 120 us, showed that the filter did not settle after start-up at all but kept a limit cycle near f0 (note on the limit cycle after start-up on the extracted core), which would explain a first decision of the wrong sign; the failing samples were not run again on the old drawing to confirm it. After the repair, the 20 samples at slow and the 20 at fast (``make mismatch-corners``) all locked inside 576 to 624 kHz, and in the clean-clone run at typical sample 1 calibrated to code 31 (its AC deck then failed, see the note on the operating point of that deck).
