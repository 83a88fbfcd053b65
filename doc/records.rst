Model records
=============

The behavioural model of Sieve-lock is a current-in, current-out two-port written in Verilog-A (``model/sieve_lock.va``). It holds the two ELIN states of the filter as in the Transfer function section of the Sieve-lock architecture, with measured ratios in place of the ideal 1 and 2, an ideal compressor at the input and an expander at the output. The tuning current follows the DAC code as I_o = I_ref (base + step code) with I_ref = 1 uA (T / 300.15 K) iref_scale, and each integrator's time constant is C n U_T / I_o with U_T taken from the simulation temperature. The model uses ``ddt()`` alone. ``make model`` compiles it with OpenVAF into ``build/model/sieve_lock.osdi``, which the records and the model's tests load with ``pre_osdi`` in their control sections. The model bench compiles its own copy into its run folder, so that a sign-off run never loads a stale build.

The records below are runs of the model that are too long for CI. Every figure on this page comes from the model, with its parameters measured by the model bench at typical on the extracted core, the DAC and the bias being schematics.

Parameters
----------

The model bench (``model`` in the sign-off configuration) measures every parameter at the corner's temperature and at 10 C below and above it, and writes them to ``sieve_lock.params`` in its run folder. The state nets v1 and v2 of the extracted core are brought out as ports of a copy of the core, so that a test current can be injected into each, and three AC runs excite the input, v1 and v2 in turn. The temperature coefficients are relative and linear (``leak_ratio`` has an absolute slope).

.. list-table::
   :header-rows: 1

   * - parameter
     - measured from
     - tt
   * - base, step
     - DAC output into its own bias block at codes 0 and 63, over I_ref
     - 0.6506, 0.011103
   * - n
     - expander transconductance at code 32, as I_o / (U_T gm), over the inversion factor
     - 1.503
   * - inversion
     - inversion coefficient per microampere of I_o, fitted to the expander's slope factor at codes 0, 32 and 63
     - 0.0415
   * - c1, c2
     - Kirchhoff's law at v1 and v2 over the three runs at code 32
     - 12.81 pF, 6.628 pF
   * - feed_ratio, leak_ratio
     - the lossless integrator's terms at v2, in units of I_o / (n U_T)
     - 1.0297, 0.0018
   * - loss_ratio, state_ratio, input_ratio
     - set so that the loop gives the core's own f0, Q and gain at code 32
     - 0.8788, 1.9401, 0.8965
   * - noise_scale
     - scales the shot-noise sources (14, 4 and 2 I_o on C1, C2 and the output) to the core's input-referred noise from 300 kHz to 1.2 MHz at code 32
     - 1.796

Because the lossy integrator's ratios are set from the code-32 response, code 32 agrees by construction, within the 0.12 % grid of the core's sweep. Codes 0 and 63 test the tuning law. The model bench gave these figures on the present drawing, each from ``signoff sim signoff/sieve_lock.toml model --corner CORNER --samples 0 -j 1``.

.. list-table::
   :header-rows: 1

   * - corner
     - f0 at code 0, model / transistors (kHz)
     - f0 at code 63, model / transistors (kHz)
     - Q at code 32
     - model_f0 (%)
     - model_drift (%)
   * - tt
     - 398.2 / 400.0
     - 805.2 / 804.5
     - 2.228
     - 0.44
     - 0.17
   * - slow
     - 315.8 / 316.6
     - 635.0 / 636.1
     - 2.221
     - 0.27
     - 0.31
   * - fast
     - 512.9 / 515.9
     - 1037.5 / 1034.0
     - 2.230
     - 0.57
     - 0.32

Note that the model is exactly linear from input to output while its exponentials are exact, as the ELIN method intends, so it says nothing about distortion.

Making the records
------------------

The records take the parameters of a model bench run at typical and run on one thread in under three minutes (about 70 s for the bench and 80 s for the records). ``make records`` runs both steps:

.. code-block:: sh

   signoff sim signoff/sieve_lock.toml model --corner tt --samples 0 -j 1 --out build/records/bench
   tclsh model/records.tcl build/records/bench/spec/model/tt/sieve_lock.params

``model/records.tcl`` takes another parameter file as its argument. It writes ``records.txt``, ``calibration.csv``, ``temperature.csv`` and ``spectrum.txt`` to ``build/records``. Every record below was made by these two commands, and none of them failed.

The calibration is applied to the model by the SAR's rule of the Calibration section of the Sieve-lock architecture: from code 32, six trials, each keeping its bit unless the model's output leads the input at 600 kHz. The model has none of the terms that lock the transistor circuit high (tone images, readout lag, latch offset), so its calibrated f0 lies up to one DAC step below 600 kHz, where the whole circuit on transistors reads 607.3 kHz at typical.

Calibration over drawn parameters
---------------------------------

300 draws with seed 1 scale f0 through C1 and C2 with a sigma of 3.9 % and Q through the loss ratio with a sigma of 5.8 %. These are the spreads of the mismatch run of the tune bench at typical (f0 before calibration, and Q from 1.99 to 2.47 over 20 samples taken as 3.7 sigma).

.. list-table::
   :header-rows: 1

   * - figure
     - result
   * - f0 error at code 32 before calibration, sigma
     - 3.93 %
   * - calibrated code
     - 22 to 42
   * - calibrated f0
     - 593.3 to 600.2 kHz, mean 596.8 kHz, sigma 1.87 kHz
   * - Q at the calibrated code
     - 1.91 to 2.48
   * - draws outside 576 to 624 kHz
     - 0 of 300
   * - draws at code 0 or 63
     - 0 of 300

Temperature
-----------

The nominal parameters at typical are run from -10 C to 70 C, once calibrated at each temperature and once with the code found at 27 C (30) held. The temperature laws are linear fits over 17 C to 37 C, so the figures outside that span are extrapolations.

.. list-table::
   :header-rows: 1

   * - temp (C)
     - code
     - f0, calibrated (kHz)
     - f0, code 30 held (kHz)
   * - -10
     - 31
     - 597.2
     - 590.8
   * - 0
     - 31
     - 598.2
     - 591.8
   * - 10
     - 31
     - 599.2
     - 592.8
   * - 20
     - 30
     - 593.8
     - 593.8
   * - 30
     - 30
     - 594.8
     - 594.8
   * - 40
     - 30
     - 595.9
     - 595.9
   * - 50
     - 30
     - 597.0
     - 597.0
   * - 60
     - 30
     - 598.1
     - 598.1
   * - 70
     - 30
     - 599.1
     - 599.1

Output spectrum
---------------

A 0.5 uA-peak sine at 600 kHz drives the model at code 30 and 27 C. The output is taken over 1 ms after 0.1 ms of settling and transformed with a Blackman window. The fourier command gives a THD of 0.0020 %, and harmonics 2 to 5 lie at -102.6, -107.4, -98.4 and -127.0 dBc. These are the numerical floor of the transient, because the model is linear. The distortion of the circuit comes from the linearity bench on the extracted core (1.53 % at typical).
