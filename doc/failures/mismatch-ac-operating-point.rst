No operating point for one mismatch sample's AC deck
=====================================================

In the clean-clone run of ``.ci/run`` on the drawing with the start-up repair, mismatch sample 1 at typical calibrated to code 31 (cal_done at 68.75 us from the start of the transient), but the tune bench's AC deck at that code found no operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the response it measured peaked at -62 dB near 1.45 MHz. The bench then stopped with no f0 or Q for that sample, so the rows f0_mismatch and q_mismatch have no value for it.

Cause
-----
Not traced. The core has more than one operating point (the note on the integrator latch describes the collapsed and the high v2 states), and the same solver found the collapsed-v2 state in the core testbench's deck when the lossless mirror was changed (note on the Q spread over mismatch). The transient of the same sample settled and calibrated normally.

Not mended
----------
The deck's operating point could start from the state the calibration transient ends in, which is the state the circuit is in when it is used. That change to the tune bench and a run of the 20 samples are left for the next revision; the row stays in the pending list.
