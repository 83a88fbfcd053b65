Corners and crossings
=====================

The blocks of the calibration path (DAC, tone, readout and latch) are run through their own testbenches at the three corners of the specification and at the crossings that its ranges allow. These runs are outside CI. They use the configuration ``benches/crossings/crossings.toml``, which declares the corners below and one bench for each block, and every figure here comes from the schematic with junction areas and estimated wire loads.

Each table row was made by one command of this form, with the bench and corner of that row:

.. code-block:: sh

   signoff sim benches/crossings/crossings.toml BENCH --corner CORNER -j 1 --out FOLDER

A mismatch run adds ``--samples 20``, which draws fixed seeds.

Conditions
----------

The tuning current io_cal is the current that the calibration settles at. It is 0.955 uA at typical, scaled by the capacitor corner (1.126 high, 0.874 low), the slope factor (1.311 at ss, 1.289 at ff) and the absolute temperature. The readout and tone testbenches are biased with it, and the DAC testbench takes I_ref = 1 uA (T / 300.15 K) iref_scale.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temp (C)
     - res and cap
     - iref_scale
     - io_cal (uA)
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - 1.0
     - 0.955
   * - slow
     - ss
     - 1.62
     - -10
     - high
     - 0.878
     - 0.951
   * - fast
     - ff
     - 1.98
     - 70
     - low
     - 1.173
     - 0.946
   * - fast_low_supply
     - ff
     - 1.62
     - 70
     - low
     - 1.173
     - 0.946
   * - slow_passives_low
     - ss
     - 1.62
     - -10
     - low
     - 0.878
     - 0.738
   * - fast_passives_high
     - ff
     - 1.98
     - 70
     - high
     - 1.173
     - 1.219
   * - fast_passives_high_low_supply
     - ff
     - 1.62
     - 70
     - high
     - 1.173
     - 1.219

The slow corner is also the slow and cold crossing. fast_low_supply is the fast and hot crossing at low supply, and slow_passives_low and fast_passives_high set the passives against the transistors. The last row combines every extreme that lowers the readout load at once, and goes beyond the crossings that the specification asks for.

DAC
---
The DAC testbench sweeps all 64 codes at the operating point, loaded by a pfet diode of the size that the bias block uses (w = 2 um, l = 4 um), and feeds I_ref from a current source with 1 Gohm across it. The base and the step are the fitted I_o = I_ref (base + code step), which a behavioural model can take as its parameters. The cascode margin is V_DS - V_DSAT of the conducting output cascodes, and the saturation margin is the least V_DS - V_DSAT over every conducting device of the DAC, both at codes 0, 32 and 63.

.. list-table::
   :header-rows: 1

   * - corner
     - I_ref (uA)
     - code 0 (uA)
     - code 32 (uA)
     - code 63 (uA)
     - base
     - step
     - largest DNL (step)
     - monotonic
     - least cascode margin (mV)
     - least saturation margin (mV)
   * - tt
     - 1.001
     - 0.652
     - 1.008
     - 1.353
     - 0.65094
     - 0.011109
     - 0.003
     - yes
     - 291
     - 124
   * - slow
     - 0.771
     - 0.502
     - 0.776
     - 1.041
     - 0.65076
     - 0.011102
     - 0.014
     - yes
     - 129
     - 91
   * - fast
     - 1.343
     - 0.874
     - 1.352
     - 1.814
     - 0.65123
     - 0.011112
     - 0.003
     - yes
     - 431
     - 149

The least cascode margin is at code 63 at every corner. At the slow corner the load diode holds the output at 0.32 V for code 63, and the output cascodes keep 129 mV above their saturation voltage. The testbench also moves the output 0.2 V below the diode's level at code 63, which changes the current by 3.8 % at the slow corner and by 0.04 % at typical, so the slow corner has little room left below the diode.

Twenty mismatch samples (seeds 1 to 20) at each corner give the spread below. Every sample is monotonic.

.. list-table::
   :header-rows: 1

   * - corner
     - largest DNL (step)
     - largest INL (step)
     - base, least to most
     - step, least to most
     - least cascode margin at code 63 (mV)
   * - tt
     - 0.300
     - 0.221
     - 0.64766 to 0.65565
     - 0.011065 to 0.011157
     - 266
   * - slow
     - 0.323
     - 0.247
     - 0.64713 to 0.65600
     - 0.011055 to 0.011156
     - 110
   * - fast
     - 0.269
     - 0.196
     - 0.64832 to 0.65541
     - 0.011072 to 0.011154
     - 403

At the crossings the DAC testbench gives the same base and step as at the corner of its process (ff at 1.62 V: base 0.65106, step 0.011107), and stays monotonic. The least cascode margin at code 63 falls to 81 mV in ff at 1.62 V and 70 C, where the 1.62 V supply leaves the least room under the load diode.

Tone
----

The tone testbench biases the block from a pfet copy of io_cal, as the bias block does, and loads its output with an nfet diode held near the compressor's input level. It runs six tone periods and judges the last: the fundamental against I_o (0.4872 for an ideal eight-step staircase), the fundamental's lag behind the ideal staircase, the worst step level against its ideal, the time each step takes to settle within 1 % of I_o, and the supply current with the enable low.

.. list-table::
   :header-rows: 1

   * - corner
     - I_o (uA)
     - fundamental / I_o
     - lag (deg)
     - worst level error (%)
     - slowest settling to 1 % (ns)
     - off current (nA)
   * - tt
     - 0.958
     - 0.4884
     - 0.26
     - 1.37
     - 26
     - 0.07
   * - slow
     - 0.949
     - 0.4897
     - 0.23
     - 1.54
     - 207
     - 0.05
   * - fast
     - 0.953
     - 0.4857
     - 0.52
     - 1.26
     - 50
     - 0.26
   * - fast_low_supply
     - 0.948
     - 0.4888
     - 0.24
     - 1.24
     - 30
     - 0.21
   * - slow_passives_low
     - 0.737
     - 0.4899
     - 0.25
     - 1.62
     - 208
     - 0.05
   * - fast_passives_high
     - 1.227
     - 0.4866
     - 0.44
     - 1.21
     - 40
     - 0.26
   * - fast_passives_high_low_supply
     - 1.221
     - 0.4890
     - 0.23
     - 1.20
     - 25
     - 0.21

The tone works at every corner and crossing. At ss and -10 C two steps (0 and 7) still carry a slow tail and reach 1 % of I_o only at the end of their 208 ns, as recorded in the note Tone steps drifting within a step. The tail is small enough that the fundamental stays within 0.5 % of the ideal staircase and lags it by 0.25 deg.

Readout
-------

The readout testbench draws the copy current (4 io_cal, with 2 io_cal peak at 600 kHz) through a replica of the expander's copy cascode, with the copy device's drain junction on its source and its gate on the two nfet diodes at io_cal / 2 of the bias block's cascode bias. The samples and the strobe come through 1 kohm with 1 ns edges, timed as cal_ctrl times them: sample_r falls at the current's rising crossing, sample_f four clocks later and the strobe one clock after that. The latch is the load on the hold nodes. The least level is the lowest load voltage over a tone period, and the least cascode V_DS is that of the copy cascode over the same period. The hold drift is the change of each held voltage from 60 ns after its hold to just before the strobe.

.. list-table::
   :header-rows: 1

   * - corner
     - swing (mV peak)
     - DC level (V)
     - least level (V)
     - least cascode V_DS (mV)
     - rise hold drift (mV)
     - fall hold drift (mV)
     - load (kohm)
   * - tt
     - 336
     - 1.13
     - 0.79
     - 377
     - -0.03
     - -0.00
     - 191
   * - slow
     - 363
     - 0.89
     - 0.53
     - 67
     - -0.01
     - -0.00
     - 207
   * - fast
     - 301
     - 1.38
     - 1.08
     - 727
     - -0.06
     - -0.01
     - 173
   * - fast_low_supply
     - 301
     - 1.02
     - 0.72
     - 371
     - -0.04
     - -0.01
     - 173
   * - slow_passives_low
     - 211
     - 1.20
     - 0.99
     - 522
     - -0.05
     - -0.01
     - 155
   * - fast_passives_high
     - 518
     - 0.94
     - 0.43
     - 78
     - 0.08
     - 0.07
     - 231
   * - fast_passives_high_low_supply
     - 504
     - 0.58
     - 0.09
     - 3
     - 0.02
     - 0.01
     - 231


The swing is 200 mV or more at every corner and crossing. The copy cascode's gate comes from the bias block's replica of the core cascodes (w = 10 um over w = 20 um, both at l = 0.5 um), which keeps the copy cascode saturated down to the least load level at every corner and crossing of the specification, with 67 mV left at the slow corner and 78 mV at ff, 1.98 V and 70 C with the passives high. With the earlier bias of two w = 1 um, l = 1 um diodes (vcasc of 1.45 V at the slow corner) the cascode had left saturation near the current peak in both cases. At ff, 1.62 V and 70 C with the passives high, beyond the specification's crossings, the load and the copy device's drain fall to about 0.09 V near the current peak, so the copy itself leaves saturation there. Its lock phase stays within 1.3 deg of typical in this testbench, but the case is not mended. A plain resistor cannot meet it together with the slow, passives-low crossing, because I_o R_load differs by a factor of 2.46 between the two.

Lock error
----------

The lock phase is the phase of the copy current, against the tone, at which the held difference at the strobe is zero. It comes from a straight-line fit over five runs with the copy's phase at -10, -5, 0, 5 and 10 deg. The core's own lag from the tone to its copy is not in this testbench, so the table gives the lock phase against typical and the centre-frequency error that the readout alone adds, which is the phase difference divided by 2Q.

.. list-table::
   :header-rows: 1

   * - corner
     - hold delay (ns)
     - lock phase (deg)
     - held difference (mV/deg)
     - lock phase against tt (deg)
     - f0 against tt (%)
   * - tt
     - 33.3
     - -4.34
     - 12.5
     - +0.00
     - +0.00
   * - slow
     - 34.7
     - -3.92
     - 13.4
     - +0.42
     - +0.18
   * - fast
     - 31.4
     - -4.59
     - 11.0
     - -0.25
     - -0.11
   * - fast_low_supply
     - 27.8
     - -3.52
     - 11.3
     - +0.82
     - +0.36
   * - slow_passives_low
     - 26.8
     - -3.09
     - 7.7
     - +1.25
     - +0.55
   * - fast_passives_high
     - 40.6
     - -5.75
     - 18.9
     - -1.41
     - -0.62
   * - fast_passives_high_low_supply
     - 35.8
     - -3.12
     - 21.5
     - +1.22
     - +0.53


Latch
-----

The latch testbench feeds the two inputs through 10 kohm and strobes the latch twice for each of 16 cases: common-mode levels of 0.6, 0.7 and 1.3 V and vdd - 0.2 V, with differences of +2, -2, +0.5 and -0.5 mV that change sign between the strobes. The offset comes from a bisection of nine strobes from reset. Without mismatch it shows the testbench's resolution (31 uV).

.. list-table::
   :header-rows: 1

   * - corner
     - wrong decisions of 16
     - slowest decision (ns)
     - offset without mismatch (mV)
     - idle current (nA)
   * - tt
     - 0
     - 9.1
     - -0.03
     - 0.034
   * - slow
     - 0
     - 22.6
     - -0.03
     - 0.029
   * - fast
     - 0
     - 4.8
     - -0.03
     - 0.123
   * - fast_low_supply
     - 0
     - 5.0
     - 0.03
     - 0.094
   * - slow_passives_low
     - 0
     - 22.6
     - -0.03
     - 0.029
   * - fast_passives_high
     - 0
     - 4.8
     - -0.03
     - 0.123
   * - fast_passives_high_low_supply
     - 0
     - 5.0
     - 0.03
     - 0.094

The latch decides every case correctly at every corner and crossing, within 23 ns of the strobe against the clock period of 208 ns. Its tail is held at vdd between strobes, as the note Held voltages moved by the other sampler explains. The latch has no passives, so the passive crossings repeat the figures of their process and supply.

Core and whole circuit
----------------------

The core testbench (``benches/core.tcl``) finds the code that puts the drawn core's gain peak nearest 600 kHz, with the bias and DAC blocks from their schematics and the digital ports held, and measures Q and the gain there. It simulates the extracted core with its parallel fingers merged, as the sign-off does. The crossings were run by ``signoff sim benches/crossings/core_crossings.toml core --corner slow,fast_low_supply,slow_passives_low,fast_passives_high -j 1``, which declares the same crossings as the calibration path's configuration:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - f0 (kHz)
     - Q
     - gain (dB)
   * - slow
     - 56
     - 601.21
     - 2.227
     - +0.20
   * - fast_low_supply
     - 10
     - 597.76
     - 2.237
     - -0.07
   * - slow_passives_low
     - 33
     - 597.76
     - 2.300
     - +0.51
   * - fast_passives_high
     - 27
     - 602.60
     - 2.165
     - -0.36

These figures are from the core as drawn after the change in the note on the limit cycle after start-up on the extracted core (lossy drain capacitor 3 x 3 um, wider sink limits), which raised Q by about 0.02 everywhere. Every crossing keeps the code inside 1 to 62, and Q stays inside 1.7 to 2.3, but slow_passives_low sits on its upper bound (2.2997). The passives move the code most, because C scales f0 directly.

Mismatch at slow and fast
~~~~~~~~~~~~~~~~~~~~~~~~~

On the revised drawing (commit a21d469), ``make -j2 mismatch-corners JOBS=4`` ran the tune bench over 20 mismatch samples (seeds 1 to 20) at the slow and at the fast corner, passives included, on the extracted core with the calibration path as schematics. Every sample locked, and f0 and Q stayed inside their limits:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - f0 before calibration (%)
     - f0 (kHz)
     - Q
     - gain (dB)
     - samples at code 0 or 63
   * - tt (sign-off run)
     - 24 to 32
     - sigma 2.4
     - 606.1 to 616.9
     - 1.906 to 2.186 (sigma 3.5 %)
     - -1.10 to +0.66
     - 0
   * - slow
     - 47 to 58
     - -20.3 to -12.0 (sigma 2.2)
     - 605.7 to 613.7
     - 1.882 to 2.178 (sigma 3.5 %)
     - -1.31 to +0.54
     - 0
   * - fast
     - 5 to 11
     - +31.8 to +41.7 (sigma 2.7)
     - 605.7 to 612.9
     - 1.916 to 2.183 (sigma 3.4 %)
     - -1.16 to +0.50
     - 0

No sample reached either end of the DAC, but the range is still short of five codes beyond 3 sigma at both ends: 3 sigma of f0 before calibration is about 8 % at fast, about 7 steps, and the fast corner's nominal code is 8. The gain over mismatch leaves +/- 1 dB in two samples at each corner. The sigma of Q is 3.4 to 3.5 %, within the 4 % aimed for, and the sigma of f0 before calibration is 2.2 to 2.7 %, above the 2 % aimed for.

The rest of this section records the drawing before the revision.

``make -j2 mismatch-corners JOBS=4`` ran the tune bench over 20 mismatch samples (seeds 1 to 20) at the slow and at the fast corner of the specification, passives included, on the extracted core with the calibration path as schematics (``signoff sim signoff/sieve_lock.toml tune --corner slow --samples 20`` and the same at fast, each in its own run folder). Every sample locked and kept f0 inside 576 to 624 kHz:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - f0 before calibration (%)
     - f0 (kHz)
     - Q
     - gain (dB)
     - samples with Q above 2.3
     - samples at code 63
   * - slow
     - 47 to 63
     - -25.9 to -12.0
     - 591.7 to 613.7
     - 1.97 to 2.49
     - -0.33 to +2.13
     - 7
     - 6
   * - fast
     - 6 to 16
     - +23.2 to +39.6
     - 606.9 to 615.7
     - 2.02 to 2.46
     - -0.52 to +1.54
     - 6
     - 0

The code range does not hold at slow: 6 of 20 samples end at code 63, the two lowest at 591.7 and 592.5 kHz, still inside the limits but no longer locked to 600 kHz. Finding 14 asks for 5 codes beyond 3 sigma at both ends. The sigma of f0 before calibration is about 3.5 % at slow and 4.2 % at fast (population spread of the 20 samples), so 3 sigma is about 12 % of f0, or about 11 DAC steps of 1.1 % each near code 32, and with 5 more the slow corner would need its nominal code near 47 instead of 58 (the mean over the samples). The range, the spread, or both must change. Three quarters of the spread of Q, and most of that of f0, come from the lossless integrator's positive-term mirror (failure note Q spread over mismatch). Q and the gain over mismatch are not met at either corner.

At tt, ``signoff sim signoff/sieve_lock.toml tune --corner tt --samples 20`` on the same drawing, after the small-signal decks were made to start from the calibrated state (failure note No operating point for one mismatch sample's AC deck) and the calibration transient was moved to ngspice's default relative tolerance (failure note Extracted core too slow to simulate), gave every sample a value: codes 25 to 39, f0 before calibration -5.3 to +9.8 % (sigma 3.9 %), f0 607.3 to 615.7 kHz, Q 1.99 to 2.47 with 6 of 20 above 2.3, gain -0.34 to +1.90 dB. Every sample locked above 600 kHz, by +1.2 to +2.6 %, which is the lock offset of the samplers' hold delay plus the SAR keeping the largest code that is not too fast.

The whole circuit was run through the tune bench by ``signoff run signoff/sieve_lock.toml`` in a clean run of ``.ci/run``, on the extracted core with the calibration path above. The phase is the lock error that the f0 error implies at 600 kHz for Q = 2. The SAR keeps the largest code that is not too fast, so it can also sit up to one step low.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - f0 (kHz)
     - f0 error (%)
     - phase (deg)
     - Q
     - gain (dB)
     - locked
   * - tt
     - 32
     - 608.92
     - +1.49
     - +3.4
     - 2.205
     - +0.09
     - 1
   * - slow
     - 58
     - 613.32
     - +2.22
     - +5.1
     - 2.206
     - +0.14
     - 1
   * - fast
     - 11
     - 609.32
     - +1.55
     - +3.6
     - 2.212
     - -0.11
     - 1

Every corner locks 1.5 to 2.2 % high, which points at the core's own lag from the tone to the copy against the readout's hold delay rather than at a corner effect. Each nanosecond of extra hold delay moves the lock 0.22 deg lower. The crossings were not run through the tune bench.
