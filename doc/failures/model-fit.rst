Model f0 and Q off the transistors'
===================================

The first fit of the behavioural model took the lossy integrator's time constant, input ratio and state ratio from the node voltages of the running core as v1 (1 + s tau1) = a v0 - k v2, with real coefficients fitted over 0.6 to 1.6 times f0. The model's f0 then missed the extracted core's by about 1 % at code 32, and its Q by about 3 %. With the tuning law I_o / (C n U_T) and a fixed n, code 0 missed by 2.8 %.

Cause
-----
The real relation is not that of three real coefficients. The state term carries excess phase (finding 19 of the design review puts 2.07 deg in it at typical), and v1 and v2 load the compressor's node v0 through the gates on it, so a fit with real coefficients spreads the phase over every term. The slope factor also rises with I_o, because the exponential devices move towards moderate inversion: about 2.6 % from code 0 to code 63.

Fix
---
The model bench brings v1 and v2 out as ports of a copy of the extracted core and injects a test current into each in turn, so that Kirchhoff's law at each state node gives C1, C2 and the lossless integrator's terms directly. The lossy integrator's loss, state and input ratios are then set so that the model's loop gives the core's own f0, Q and gain at code 32, so that code agrees by construction. The model bench therefore compares model and transistors at codes 8, 16, 24, 40, 48 and 56, where no parameter is set (0.41, 0.14 and 0.77 % at tt, slow and fast in the clean-clone run of ``.ci/run`` on commit 7a96a02). n takes an inversion term, n (1 + sqrt(1 + 4 IC)) / 2 with IC proportional to I_o, fitted to the expander's slope factor at codes 0, 32 and 63. The model bench then gave model_f0 of 0.44 % (tt), 0.27 % (slow) and 0.57 % (fast) on the present drawing, each from ``signoff sim signoff/sieve_lock.toml model --corner CORNER --samples 0 -j 1``.
