Lock above 600 kHz on the revised core
======================================

On the revised and redrawn core the sign-off run calibrated to 612.9 kHz (tt), 610.5 kHz (slow) and 607.3 kHz (fast), and its 20 samples at tt to 606.1 to 616.9 kHz. The lock error testbench (``benches/blocks/lock_error.tcl``, extracted core) put the lock point, before the SAR floor, at +2.32 % (tt), +2.29 % (slow), +2.50 % (fast), +3.46 % (slow with the passives low) and +1.19 % (fast with the passives high).

Cause
-----
The output lags 13.5 to 19.2 deg at its own gain peak, because the loss that sets Q to 2 also carries the integrators' excess phase, and the copy path adds 1.5 to 2.1 deg. The tone enters at v0 and so misses 4.0 to 6.3 deg of lag that the signal sees at the input. Of the remaining 19 to 22 deg, the samplers' hold delay cancelled only 8.5 to 12.3 deg. That delay is res_high_po into a gate, so it follows the resistor's corner (39.2 ns with the passives low, 57.0 ns with them high), while the core's lag at 600 kHz is a fixed angle at the calibrated code: its poles are C n U_T / I_o like the filter's own, so at lock each is a fixed fraction of the tone period. The part that moves with the corner is the ratio of the parasitic capacitances to the MIM capacitors, which is largest with the passives low.

Fix
---
The samplers hold with no delay of their own (0.6 to 0.7 ns of gate delay remains), and the tone leads the hold by the path's lag. A lead from unit ratios and clock edges is exact at every corner, like the core's lag at lock, and needs no delay circuit. Each try below is the lock point from the lock error testbench on the extracted core, with the tone, readout and other blocks as schematics, at tt, slow, fast, slow with the passives low and fast with the passives high.

.. list-table::
   :header-rows: 1

   * - try
     - lock point (%)
     - result
   * - holds at the tone's crossings, tone 7, 13, 11, 2 units (11.9 deg lead), plain readout load
     - +0.95, +0.77 (tt and slow only)
     - lock still high; the readout's pfet sources then added about 25 fF on the load and 0.5 to 1.1 deg
   * - holds at the crossings, tone 8, 13, 11, 2 units (13.6 deg lead), pfet sources
     - +0.60, +0.52, +0.94, +1.17, -0.25
     - the held differences of identical slots differed by up to 29 mV at the calibration's reltol of 1e-3 and 2 ns step, and agreed at 1e-4 and 0.2 ns
   * - holds half a clock after the crossings, tone 3, 12, 13, 7 units (8.6 deg lag, 13.9 deg lead on the hold)
     - +0.84, +0.54, +1.28, +1.30, +0.60
     - slots agree within 0.01 mV and the spread over the crossings fell from 1.42 to 0.76 %, but the lock sits high
   * - holds half a clock after the crossings, tone 3, 13, 13, 7 units (7.6 deg lag, 14.9 deg lead on the hold)
     - +0.36, +0.11, +0.76, +0.89, +0.07, and +0.53 at fast with the low supply
     - kept until the lossy devices were widened (section Lossy devices two units wide); with C1 and C2 then re-centred, +0.28, +0.01, +0.65, +0.81, -0.06 and +0.38

The second try held at the tone's crossings, which are the clock's rising edges, so each hold fell on a step edge of the tone. The steps' switches inject charge into v0 at that instant, and the held level read that step: in one run the falling sampler's level jumped by about 37 mV at its hold, and how much of the step it caught depended on where the time steps fell. cal_ctrl now decodes the samples on the rising edge (ticks 23 and 27 of a slot) and retimes them on the falling edge, so each hold falls in the middle of a tone step, 22.5 deg after the crossing, and the tone's step weights set the lead on the hold.

The tone kept at that stage had a fundamental of 0.526 I_o and three groups of 3, 4 and 6 units a side. Its lock points sit 0.07 to 0.89 % above 600 kHz, so that the SAR floor, which ends 0 to 1 DAC step (0.87 to 1.47 %) below them, leaves f0 at 599.3 kHz (tt), 600.1 (slow), 598.5 (fast), 596.5 (fast, low supply), 601.3 (slow, passives low) and 596.1 (fast, passives high). The sign-off run (CI on commit d595627) calibrated to 599.3, 600.1 and 598.5 kHz, and its 20 samples at tt to 594.5 to 603.7 kHz; 20 samples each at slow and fast (``make mismatch-corners``) ended at 592.5 to 601.3 and 595.7 to 604.1 kHz. The figures and the causes at each corner are in Corners and crossings, section Lock error.

C1 and C2 were then drawn 1.9 % larger (26.85 um MIM units, commit 00fc8d9) to centre the calibrated codes between the DAC's rails. The lock points moved by -0.08 to -0.15 %, to -0.06 to +0.81 %, and f0 lies at 594.5 to 603.7 kHz over the six conditions. The sign-off run on that commit (CI, extracted) calibrated to 595.7 kHz (tt), 599.7 (slow) and 596.9 (fast), its 20 samples at tt to 593.3 to 602.1 kHz, and ``make mismatch-corners`` put 20 samples each at slow and fast at 592.5 to 600.9 and 593.7 to 604.1 kHz.

Lossy devices two units wide
----------------------------

With the lossy integrator's exponential devices drawn two units wide (commit a73d566) the sign-off run calibrated to 604.1 kHz (tt), 604.9 (slow) and 611.3 (fast), and the lock error testbench put the lock points at +1.88, +1.51, +2.36, +2.07 (fast, low supply), +2.36 (slow, passives low) and +1.52 % (fast, passives high). The causes were measured again (Corners and crossings, section Lock error): only the core lag moved, by 3.4 to 4.6 deg at every column, because the wider devices' capacitance on the lossy source node and on v1 adds to the output's lag at its gain peak. Like the rest of the core lag it is a fixed angle at the calibrated code, so it is cancelled where the rest is, by the tone's lead on the holds.

.. list-table::
   :header-rows: 1

   * - try
     - lock point (%)
     - result
   * - tone 3, 13, 13, 7 units (7.6 deg lag, 14.9 deg lead on the hold), lossy devices two units wide
     - +1.88, +1.51, +2.36, +2.07, +2.36, +1.52
     - lock high by about a DAC step and a half
   * - tone 4, 13, 13, 6 units (3.8 deg lag, 18.7 deg lead on the hold)
     - +0.20, -0.16, +0.71, +0.47, +0.81, -0.18
     - kept (commit 810f11f); the fundamental falls 0.7 % (0.5230 I_o for the ideal staircase against 0.5264)

The columns are tt, slow, fast, fast with the low supply, slow with the passives low and fast with the passives high. Of the step weights with the same 13 units a side and a fundamental within 1 % of the one before, 4, 13, 13 and 6 units give the lead nearest the 3.8 deg that the mean lock point asked for (from +1.95 % to the +0.35 % of the design before, at 2.3 to 2.5 deg per percent). The kept tone leaves f0 at 597.3 kHz (tt, code 28), 599.7 (slow, code 52), 602.5 (fast, code 9), 600.5 (fast, low supply, code 9), 598.9 (slow, passives low, code 30) and 592.9 (fast, passives high, code 24) in the lock error testbench.
