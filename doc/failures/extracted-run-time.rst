Extracted core too slow to simulate
===================================

With the core's extraction in place of its schematic, 10 us of the calibration transient took 122 s against 47 s, so one calibration run of 100 us exceeded the testbench's 15-minute limit for ngspice.

Cause
-----
The exponential devices are drawn as units of two 5 um fingers for the common-centroid rows, and Magic writes every finger as its own transistor. The core grew from about 60 transistors to about 400.

Fix
---
layout/merge_fingers.tcl joins the parallel fingers of each device (same gate, bulk, length and pair of drain and source nets) into one instance with their total width, area and perimeter and their finger count, and leaves every capacitor and parasitic as extracted. The kit's mismatch scales with the total w l of an instance, so the merged device draws the sigma of its fingers together. The sign-off simulates this netlist through the configurations' extracted key, and its match against the schematic is still judged by lvs and pex. The same 10 us then took 50 s.

Later
-----
On the drawing with the start-up repair, a whole run of ``.ci/run`` took 63.5 minutes on 8 cores, most of it in the 29 calibration transients (tune at three corners and 20 samples, carrier, linearity at three corners and noise at tt and slow), each about 43,000 time points of 80 us and 10 to 11 minutes under full load with ngspice's Sparse solver at a relative tolerance of 1e-4.

Two changes, tried on the calibration transient of mismatch sample 1 at tt (one thread, the same deck):

- ngspice's KLU solver in place of Sparse: 6 min 35 s against 10 min 7 s, the same code, cal_done time and supply current, and every node of the circuit at 80 us within 0.1 mV.
- the calibration transient at ngspice's default relative tolerance of 1e-3, with KLU: 3 min 37 s, the same code, cal_done 0.1 ns later, the same supply current, every node within 2.1 mV.

The small-signal, noise and distortion decks keep 1e-4. Over the 20 samples at tt (``signoff sim signoff/sieve_lock.toml tune --corner tt --samples 20``), 12 of the 13 samples that the earlier clean-clone run had calibrated at 1e-4 ended at the same code, and the 11 of them that had an f0 and a Q in that run gave the same f0 and a Q within 0.00001; sample 2 ended one step higher, at code 39 and 615.7 kHz against code 38 and 609.3 kHz, so its last decision lies within the solver's tolerance of the latch's threshold. The whole tt run, 21 calibrations on 8 cores, took about 20 minutes, one calibration about 6.5 minutes under full load.

KLU was first set for every deck of the sign-off, and the clean-clone run of ``.ci/run`` on that revision failed at the noise bench: ngspice stops with "Noise simulation is not (yet) supported with 'option KLU'". The option now stands only in the calibration and distortion decks, and the AC, noise and start-up decks keep Sparse. ``signoff sim signoff/sieve_lock.toml noise --corner slow --samples 0`` then printed 2.80 nA rms with a gain of 1.023 at f0 and a dynamic range of 40.6 dB, in about 7 minutes.

The clean-clone run of ``.ci/run`` on commit 7f86a8c, which adds the model, logic and flow benches and their two faults, took 18 min 21 s on 8 cores (103 CPU-minutes, the sign-off's spec check 933 s of it) with nothing else running on the machine. The clean-clone run on commit 1cea5f9, with the same calibration, distortion and noise decks, had taken 38.0 minutes. The added benches cannot account for the difference, so the run time depends on the machine and on what else it runs, and a machine with fewer cores will take longer.
