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

The tone testbench (``benches/blocks/tone.sp``) biases the block from a pfet copy of io_cal, as the bias block does, and loads its output with an nfet diode held near the compressor's input level. It runs six tone periods and judges the last: the fundamental against I_o (0.5230 for the ideal staircase of 4, 13, 13 and 6 units of I_o / 26), the fundamental's lag behind the clock's phase (3.80 deg for the ideal staircase), the worst step level against its ideal, the time each step takes to settle within 1 % of I_o, and the supply current with the enable low. The settling search ends 0.5 ns before the next step's edge; it used to run to that edge, and a step that stayed inside the band from its start then read the next edge as its settling, a full step of 208 ns. Each row comes from ``signoff sim benches/crossings/crossings.toml tone --corner C`` on commit 810f11f (schematic).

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
     - 0.5269
     - 4.40
     - 1.05
     - 35
     - 0.10
   * - slow
     - 0.949
     - 0.5287
     - 4.13
     - 1.29
     - 167
     - 0.08
   * - fast
     - 0.953
     - 0.5240
     - 5.08
     - 0.92
     - 64
     - 0.35
   * - fast_low_supply
     - 0.948
     - 0.5270
     - 4.38
     - 0.90
     - 32
     - 0.28
   * - slow_passives_low
     - 0.737
     - 0.5292
     - 4.17
     - 1.41
     - 206
     - 0.08
   * - fast_passives_high
     - 1.227
     - 0.5246
     - 4.83
     - 0.86
     - 49
     - 0.35
   * - fast_passives_high_low_supply
     - 1.221
     - 0.5270
     - 4.29
     - 0.85
     - 33
     - 0.28

The tone works at every corner and crossing. Its own delay adds 0.3 to 1.3 deg of lag to the ideal staircase's 3.80 deg, most at ff and 70 C; the lock error testbench measures the tone's phase in the running circuit and counts it there. At ss and -10 C a step still carries a slow tail and reaches 1 % of I_o only 167 to 206 ns into its 208 ns, as recorded in the note Tone steps drifting within a step. The samplers hold in the middle of a step, about 104 ns in, where that tail is still moving, and the lock error testbench's tone images row (0.19 to 0.42 deg) counts what it does to the held difference.

Readout
-------

The readout testbench (``benches/blocks/readout.sp``) draws the copy current (4 io_cal, with 2 io_cal peak at 600 kHz) through a replica of the expander's copy cascode, with the copy device's drain junction on its source and its gate on the two nfet diodes at io_cal / 2 of the bias block's cascode bias. The copy current stops when en falls, as the expander's copy does. vbp comes from a pfet diode of the bias block's size at io_cal with the bias block's 5 pF. The samples and the strobe come through 1 kohm with 1 ns edges: sample_r falls at the current's rising crossing, sample_f half a period later and the strobe after both, so the testbench reads the readout's own lag against its sample edges. In the circuit cal_ctrl holds half a clock after the tone's crossings, which the tone's step weights allow for (section Lock error). The latch is the load on the hold nodes.

The levels and margins are taken over the tone period before the first hold. The load is the small-signal resistance at icopy at 1 kHz, and the lag is that of the voltage at icopy behind a current drawn from it at 600 kHz, with every capacitance on the node and the samplers open. Each column comes from ``signoff sim benches/crossings/crossings.toml readout --corner C``, on the cell with the pfet current sources, the divider load and the samplers driven from their sample edges with no delay:

.. list-table::
   :header-rows: 1

   * - corner
     - swing (mV peak)
     - DC level (V)
     - least level (V)
     - most level (V)
     - load (kohm)
   * - tt
     - 335
     - 1.09
     - 0.75
     - 1.42
     - 176
   * - slow
     - 360
     - 0.96
     - 0.60
     - 1.32
     - 190
   * - fast
     - 301
     - 1.21
     - 0.91
     - 1.51
     - 159
   * - fast_low_supply
     - 300
     - 0.98
     - 0.68
     - 1.28
     - 159
   * - slow_passives_low
     - 212
     - 0.97
     - 0.76
     - 1.19
     - 144
   * - fast_passives_high
     - 507
     - 1.20
     - 0.69
     - 1.71
     - 210
   * - fast_passives_high_low_supply
     - 497
     - 0.96
     - 0.46
     - 1.45
     - 209

The saturation margins are the least V_DS - V_DSAT (V_SD - V_SDSAT for the pfets) over the period. The four sources share one figure, and the copy's margin is the copy cascode's source level against the saturation voltage of a w = 400 um replica at the same current, with its source at vss as in the stand-in. The diodes are left out. The sampler on-resistance is the larger of the two transmission gates', 10 ns before each hold, at the level being held. The hold drift is the change of each held voltage from 60 ns after its hold to just before the strobe.

.. list-table::
   :header-rows: 1

   * - corner
     - sources (mV)
     - copy cascode (mV)
     - copy (mV)
     - reference copy (mV)
     - nfet mirror (mV)
     - sampler (kohm)
     - rise hold drift (mV)
     - fall hold drift (mV)
   * - tt
     - 283
     - 284
     - 372
     - 933
     - 634
     - 10.1
     - -0.03
     - -0.00
   * - slow
     - 210
     - 85
     - 434
     - 715
     - 396
     - 23.7
     - -0.02
     - -0.00
   * - fast
     - 368
     - 496
     - 301
     - 1140
     - 882
     - 5.5
     - -0.04
     - -0.01
   * - fast_low_supply
     - 241
     - 268
     - 299
     - 778
     - 524
     - 9.6
     - -0.04
     - -0.01
   * - slow_passives_low
     - 354
     - 252
     - 428
     - 760
     - 421
     - 21.1
     - -0.02
     - -0.00
   * - fast_passives_high
     - 159
     - 272
     - 309
     - 1092
     - 848
     - 5.8
     - -0.04
     - -0.01
   * - fast_passives_high_low_supply
     - 56
     - 40
     - 304
     - 730
     - 489
     - 9.5
     - -0.03
     - -0.00

Every readout device is saturated at every corner and crossing, including fast_passives_high_low_supply, where the sources keep 56 mV at the top of the swing and the copy cascode 40 mV at its bottom. The swing is 212 mV peak or more. The load is a res_high_po divider from vdd to vss whose small-signal resistance is the plain load's, 176 kohm at typical, and the copy's DC comes from four pfet sources of I_o that saturate about 0.1 V below vdd (failure notes Readout swing short at the slow crossing and Readout current sources short of headroom). The level is 0.608 vdd, so it moves with the supply and not with I_o R. It was set where the sources and the copy cascode have about equal margin at fast_passives_high_low_supply, and the cascode then keeps 85 mV at the slow corner, its next tightest case.

With en high the readout draws 7.30 to 9.99 uA (8.45 uA at typical), of which 4 I_o goes to the copy, I_o each to the reference copy and the local diode, and the rest to the divider. With en low it draws 0.06 nA at typical and 0.81 nA at ff and 70 C (operating point). When en falls, vbp moves by 0.73 to 0.98 mV and settles back within 0.01 mV.

The hold delay is the sampling gate's own, from the sample edge to the switch gate at vdd / 2, and the lock phase is the phase of the copy current at which the held difference is zero, from a straight-line fit over the testbench's phases:

.. list-table::
   :header-rows: 1

   * - corner
     - load lag (deg)
     - hold delay, rise and fall (ns)
     - lock phase (deg)
   * - tt
     - 2.19
     - 0.46, 0.46
     - +3.51
   * - slow
     - 2.58
     - 0.61, 0.61
     - +4.01
   * - fast
     - 1.81
     - 0.36, 0.36
     - +3.05
   * - fast_low_supply
     - 1.85
     - 0.48, 0.48
     - +3.09
   * - slow_passives_low
     - 1.79
     - 0.61, 0.61
     - +3.14
   * - fast_passives_high
     - 2.60
     - 0.36, 0.36
     - +3.97
   * - fast_passives_high_low_supply
     - 2.64
     - 0.48, 0.47
     - +4.02

The readout alone lags 3.0 to 4.0 deg at its sample edges: the load's lag, the gate delay and 1.1 to 1.3 deg more, which this testbench does not split further. The RC hold delay of 46.6 to 57.0 ns that used to cancel part of the path's lag is gone (failure note Hold delay that moved with corner).

Lock error
----------

The calibration keeps the largest code at which the held difference vr - vf is positive, so it stops between the code below and the code above the lock point, the f0 at which the held difference would be zero. The lock error is the distance of that point from 600 kHz, and the SAR floor then puts the final f0 0 to 1 DAC step below it. The testbench ``benches/blocks/lock_error.tcl`` calibrates the whole circuit from power-up, holds the final code and the next code up by sources, and drives the tone, the samplers and the strobe at the ticks that cal_ctrl uses (read from ``rtl/cal_ctrl.sv``, the samples half a clock later than their decode, as cal_ctrl retimes them on the falling edge). Each held run starts from the calibrated state and lasts three slots, and the difference held at the last strobe has settled to within 0.01 mV. The lock point is the straight-line zero of the held difference between the two codes, converted to f0 through the gain peaks of the two codes' AC sweeps. One percent of f0 moves the output's phase at 600 kHz by 2.3 to 2.6 deg, which the testbench takes from the same two sweeps.

The causes are each measured with one change, in degrees of the tone at 600 kHz, and are positive when they move the lock above 600 kHz:

.. list-table::
   :header-rows: 1

   * - cause
     - how it is measured
   * - tone phase
     - fundamental of the tone current at v0 against the rising sampler's sample edge, in the held run (the tone's designed lag and the half clock from the crossing to the hold are in this row)
   * - tone images
     - held difference with the tone replaced by a sine current of the same mean, fundamental and phase (a simulation-only B-source), converted through the held difference's slope between the codes
   * - input network
     - lag of v0 for a current at v0 with cal_en high, less that for a current at iin through the 0.5 pF source with cal_en low (AC)
   * - core lag
     - lag from v0 to the copy current with cal_en high, less that from v0 to iout with cal_en low, both at 600 kHz, plus the lag of iout against iin at the output's gain peak (AC)
   * - large-signal core lag
     - the copy's fundamental in the held run against the tone's, less the small-signal lag from v0 to the copy
   * - copy and load
     - lag of the load voltage against the copy current (AC)
   * - hold delay
     - sample edge to the switch gate, both at vdd / 2, in the held run (a lead)
   * - sampling instant
     - the instant at which the load last had the held level, against the switch gate, mean of both samplers

Every figure below comes from the extracted core (``build/layout/core_merged.spice``) with the DAC, bias, tone, readout and latch as schematics, each column from ``signoff sim benches/crossings/lock_crossings.toml lock_error --corner C -j 1``, a configuration that carries this testbench alone at the sign-off's corner conditions with the res and cap corner of each column. A run takes 4.8 to 5.7 minutes on one thread, of which 2.1 to 2.5 are the calibration from power-up.

On the present drawing (commit ca89374: the expander's output device at 11 units, and its switched capacitor at 27 um, which is out of circuit while calibrating), the same six columns (``-j 6``, 7.3 to 8.3 minutes each) calibrated to codes 28, 52, 9, 9, 31 and 24 in the order of the columns below, with f0 at 594.9, 597.3, 600.1, 597.7, 602.9 and 590.1 kHz. The lock points lie at -0.07, -0.37, +0.47, +0.21, +0.58 and -0.46 %, the core lag at 17.9 to 24.5 deg and the left-over term within +/- 0.42 deg. The table of causes below is that of commit 810f11f.

The design as built (commit 810f11f: the lossy integrator's devices two units wide, C1 and C2 of 26.55 um MIM units): the samplers hold half a clock after the tone's crossings with no delay of their own, the tone's steps carry 4, 13, 13 and 6 units (3.8 deg behind the clock's phase, so 18.7 deg ahead of the hold), and the readout's DC comes from pfet sources of I_o. These columns ran six at once (``-j 6``), 6.0 to 6.6 minutes each:

.. list-table::
   :header-rows: 1

   * - cause (deg, %)
     - tt
     - slow
     - fast
     - fast_low_supply
     - slow_passives_low
     - fast_passives_high
   * - tone phase
     - -18.15, -7.58
     - -18.74, -7.93
     - -17.58, -7.39
     - -18.36, -7.37
     - -18.63, -7.15
     - -17.87, -7.98
   * - tone images
     - +0.24, +0.10
     - +0.31, +0.13
     - +0.26, +0.11
     - +0.26, +0.10
     - +0.42, +0.16
     - +0.19, +0.09
   * - input network
     - -4.82, -2.01
     - -5.73, -2.42
     - -5.04, -2.12
     - -5.18, -2.08
     - -6.40, -2.46
     - -4.04, -1.81
   * - core lag
     - +21.21, +8.86
     - +21.23, +8.98
     - +22.56, +9.49
     - +22.73, +9.12
     - +25.05, +9.62
     - +18.73, +8.37
   * - large-signal core lag
     - +0.46, +0.19
     - +0.86, +0.36
     - +0.35, +0.15
     - +0.43, +0.17
     - +0.70, +0.27
     - +0.41, +0.18
   * - copy and load
     - +1.13, +0.47
     - +1.37, +0.58
     - +0.90, +0.38
     - +0.91, +0.36
     - +0.85, +0.33
     - +1.43, +0.64
   * - hold delay
     - -0.15, -0.06
     - -0.15, -0.07
     - -0.14, -0.06
     - -0.15, -0.06
     - -0.15, -0.06
     - -0.14, -0.06
   * - sampling instant
     - +0.73, +0.31
     - +0.36, +0.15
     - +0.40, +0.17
     - +0.58, +0.23
     - +0.63, +0.24
     - +0.86, +0.39
   * - sum of the causes
     - +0.66, +0.28
     - -0.49, -0.21
     - +1.73, +0.73
     - +1.22, +0.49
     - +2.46, +0.94
     - -0.42, -0.19
   * - lock point, whole circuit
     - +0.48, +0.20
     - -0.37, -0.16
     - +1.68, +0.71
     - +1.16, +0.47
     - +2.12, +0.81
     - -0.40, -0.18
   * - left over (deg)
     - -0.18
     - +0.13
     - -0.05
     - -0.06
     - -0.34
     - +0.02
   * - code
     - 28
     - 52
     - 9
     - 9
     - 30
     - 24
   * - f0 (kHz)
     - 597.3
     - 599.7
     - 602.5
     - 600.5
     - 598.9
     - 592.9
   * - f0 at the next code (kHz)
     - 604.1
     - 604.9
     - 611.3
     - 608.9
     - 605.3
     - 600.1
   * - lock point (kHz)
     - 601.2
     - 599.1
     - 604.2
     - 602.8
     - 604.9
     - 598.9
   * - output lag at its gain peak (deg)
     - 19.5
     - 19.5
     - 20.7
     - 20.8
     - 23.4
     - 16.7


The core lag is the largest cause, 18.7 to 25.1 deg, most of it the output's own lag at its gain peak (19.5 deg at tt, 23.4 deg at slow_passives_low, 16.7 deg at fast_passives_high). It is 3.4 to 4.6 deg larger than with the lossy devices one unit wide (below), and the tone's steps of 4, 13, 13 and 6 units lead the holds by 3.8 deg more than the 3, 13, 13 and 7 before, which cancels it. The lock points lie at -0.18 to +0.81 % over the three corners and three crossings, +0.31 % on average, about a quarter of a DAC step (0.87 to 1.47 %) above 600 kHz, so that the SAR floor, which ends 0 to 1 step below them, leaves f0 within about a step around 600 kHz. Every calibrated f0 lies within 592.9 to 602.5 kHz (-1.18 to +0.42 %). The left-over term is within +/- 0.34 deg.

With the lossy devices one unit wide (commit 00fc8d9, C1 and C2 of 26.85 um MIM units) and the tone's steps of 3, 13, 13 and 7 units (7.6 deg behind the clock's phase, so 14.9 deg ahead of the hold):

.. list-table::
   :header-rows: 1

   * - cause (deg, %)
     - tt
     - slow
     - fast
     - fast_low_supply
     - slow_passives_low
     - fast_passives_high
   * - tone phase
     - -14.42, -5.66
     - -15.03, -6.39
     - -13.83, -5.44
     - -14.64, -6.04
     - -14.95, -5.74
     - -14.15, -6.37
   * - tone images
     - +0.02, +0.01
     - +0.05, +0.02
     - +0.06, +0.02
     - +0.05, +0.02
     - +0.22, +0.08
     - -0.09, -0.04
   * - input network
     - -4.75, -1.86
     - -5.66, -2.41
     - -5.04, -1.98
     - -5.18, -2.14
     - -6.26, -2.41
     - -3.96, -1.78
   * - core lag
     - +17.20, +6.75
     - +17.43, +7.41
     - +18.38, +7.23
     - +18.54, +7.65
     - +20.46, +7.86
     - +15.25, +6.87
   * - large-signal core lag
     - +1.00, +0.39
     - +1.42, +0.60
     - +0.77, +0.30
     - +0.81, +0.34
     - +1.67, +0.64
     - +0.77, +0.35
   * - copy and load
     - +1.13, +0.44
     - +1.37, +0.58
     - +0.90, +0.35
     - +0.91, +0.37
     - +0.85, +0.33
     - +1.44, +0.65
   * - hold delay
     - -0.15, -0.06
     - -0.15, -0.07
     - -0.14, -0.05
     - -0.15, -0.06
     - -0.15, -0.06
     - -0.14, -0.06
   * - sampling instant
     - +0.72, +0.28
     - +0.36, +0.15
     - +0.44, +0.17
     - +0.69, +0.29
     - +0.45, +0.17
     - +0.58, +0.26
   * - sum of the causes
     - +0.75, +0.29
     - -0.22, -0.09
     - +1.55, +0.61
     - +1.04, +0.43
     - +2.27, +0.87
     - -0.29, -0.13
   * - lock point, whole circuit
     - +0.71, +0.28
     - +0.01, +0.01
     - +1.64, +0.65
     - +0.93, +0.38
     - +2.11, +0.81
     - -0.14, -0.06
   * - left over (deg)
     - -0.04
     - +0.23
     - +0.10
     - -0.11
     - -0.16
     - +0.15

.. list-table::
   :header-rows: 1

   * - at the calibrated code
     - tt
     - slow
     - fast
     - fast_low_supply
     - slow_passives_low
     - fast_passives_high
   * - code
     - 28
     - 53
     - 8
     - 8
     - 31
     - 25
   * - f0 (kHz)
     - 595.7
     - 599.7
     - 596.9
     - 594.5
     - 603.7
     - 599.3
   * - f0 at the next code (kHz)
     - 602.1
     - 604.9
     - 605.3
     - 603.3
     - 610.1
     - 606.5
   * - lock point (kHz)
     - 601.7
     - 600.0
     - 603.9
     - 602.3
     - 604.9
     - 599.6
   * - DAC step (% of f0)
     - 1.07
     - 0.87
     - 1.40
     - 1.47
     - 1.07
     - 1.20

The core lag is the largest cause. It is mostly the output's own lag at its gain peak (15.5 deg at tt, 18.9 deg at slow_passives_low, 13.2 deg at fast_passives_high), which counts because the specification's f0 is the gain peak, and the copy path adds 1.6 to 2.0 deg. Both are fixed angles at the calibrated code, since the core's poles scale with I_o as the filter's do, and they move only with the ratio of parasitic to MIM capacitance, which is largest with the passives low. The tone's lead on the hold, a ratio of unit currents and a half clock, cancels them at every corner. The lock point lies at -0.06 to +0.81 % over the three corners and three crossings, within +/- 1 % before the SAR floor, and half a DAC step above 600 kHz on average, so that the floor, which ends 0 to 1 step below it, centres the result. Every calibrated f0 lies within 594.5 to 603.7 kHz (-0.91 to +0.62 %). On the drawing before, with 26.6 um MIM units (commit d595627, same testbench), the lock points were +0.36, +0.11, +0.76, +0.53, +0.89 and +0.07 % in the order of the columns, and f0 599.3, 600.1, 598.5, 596.5, 601.3 and 596.1 kHz at codes 27, 51, 7, 7, 29 and 23; the larger capacitors move every code up by one or two and the lock points by -0.08 to -0.15 %. The left-over term, the part of the lock point that the causes do not explain, is within +/- 0.25 deg.

With the lossy integrator's devices two units wide and C1 and C2 of 26.55 um MIM units (commit a73d566, same testbench, ``-j 6``, 6.1 to 6.6 minutes a column), and the tone still of 3, 13, 13 and 7 units:

.. list-table::
   :header-rows: 1

   * - cause (deg, %)
     - tt
     - slow
     - fast
     - fast_low_supply
     - slow_passives_low
     - fast_passives_high
   * - tone phase
     - -14.43, -6.12
     - -15.03, -6.42
     - -13.87, -5.70
     - -14.65, -6.00
     - -14.95, -5.94
     - -14.16, -6.15
   * - tone images
     - +0.28, +0.12
     - +0.35, +0.15
     - +0.29, +0.12
     - +0.30, +0.12
     - +0.44, +0.18
     - +0.22, +0.10
   * - input network
     - -4.77, -2.02
     - -5.72, -2.44
     - -4.96, -2.04
     - -5.10, -2.09
     - -6.33, -2.51
     - -3.95, -1.71
   * - core lag
     - +21.21, +8.99
     - +21.26, +9.09
     - +22.56, +9.27
     - +22.73, +9.31
     - +25.10, +9.98
     - +18.72, +8.14
   * - large-signal core lag
     - +0.57, +0.24
     - +0.96, +0.41
     - +0.48, +0.20
     - +0.56, +0.23
     - +1.00, +0.40
     - +0.54, +0.23
   * - copy and load
     - +1.13, +0.48
     - +1.37, +0.59
     - +0.90, +0.37
     - +0.91, +0.37
     - +0.85, +0.34
     - +1.43, +0.62
   * - hold delay
     - -0.15, -0.07
     - -0.15, -0.07
     - -0.14, -0.06
     - -0.15, -0.06
     - -0.15, -0.06
     - -0.14, -0.06
   * - sampling instant
     - +0.83, +0.35
     - +0.46, +0.20
     - +0.49, +0.20
     - +0.66, +0.27
     - +0.54, +0.21
     - +0.75, +0.33
   * - sum of the causes
     - +4.66, +1.98
     - +3.49, +1.49
     - +5.75, +2.36
     - +5.24, +2.15
     - +6.49, +2.58
     - +3.43, +1.49
   * - lock point, whole circuit
     - +4.43, +1.88
     - +3.53, +1.51
     - +5.75, +2.36
     - +5.05, +2.07
     - +5.93, +2.36
     - +3.49, +1.52
   * - left over (deg)
     - -0.23
     - +0.03
     - -0.01
     - -0.19
     - -0.56
     - +0.06
   * - code
     - 29
     - 53
     - 10
     - 10
     - 32
     - 26
   * - f0 (kHz)
     - 604.1
     - 604.9
     - 611.3
     - 608.9
     - 611.7
     - 606.9
   * - f0 at the next code (kHz)
     - 610.9
     - 610.1
     - 619.7
     - 617.3
     - 618.1
     - 613.7
   * - lock point (kHz)
     - 611.3
     - 609.0
     - 614.2
     - 612.4
     - 614.1
     - 609.1
   * - output lag at its gain peak (deg)
     - 19.5
     - 19.5
     - 20.7
     - 20.8
     - 23.5
     - 16.7


The core lag grew by 3.4 to 4.6 deg at every column, and the output's own lag at its gain peak with it (19.5 deg at tt against 15.5, 23.5 deg at slow_passives_low against 18.9): the wider devices add their gate and junction capacitance to the lossy integrator's source node and to v1, and the loss that cancels the loop's lag keeps Q at 2 but not the peak's phase. The other causes moved by 0.7 deg or less. The lock points sit at +1.51 to +2.36 %, so every calibrated f0 lies 0.7 to 2.0 % above 600 kHz (604.1 to 611.7 kHz), inside the 2 % of the stretch row but no longer centred by the SAR floor. The tone's steps were therefore changed to 4, 13, 13 and 6 units, the first table of this section.

The first try with the holds at the tone's crossings (13.6 deg lead, holds on the rising edge) locked at +0.60, +0.52, +0.94, +1.17 and -0.25 %, but there each hold fell on a tone step edge and identical slots held levels up to 29 mV apart (failure note Lock above 600 kHz on the revised core). With the holds in the middle of a step the spread of the lock point over the corners and crossings fell from 1.42 to 0.82 %.

Before, the samplers held 46.6 to 57.0 ns after the sample edges (140 kohm of res_high_po into an 8.6 x 8.6 um gate), the tone had no lead and the readout's DC flowed through its load. Those runs were made on commit f30a3d4:

.. list-table::
   :header-rows: 1

   * - cause (deg, %)
     - tt
     - slow
     - fast
     - slow_passives_low
     - fast_passives_high
   * - tone phase
     - +0.09, +0.04
     - -0.12, -0.05
     - +0.37, +0.15
     - -0.07, -0.03
     - +0.21, +0.09
   * - tone images
     - +1.14, +0.49
     - +1.23, +0.52
     - +1.10, +0.46
     - +0.80, +0.31
     - +1.44, +0.60
   * - input network
     - -4.71, -2.00
     - -5.67, -2.42
     - -5.04, -2.08
     - -6.27, -2.43
     - -4.00, -1.68
   * - core lag
     - +17.47, +7.43
     - +17.74, +7.57
     - +18.65, +7.70
     - +20.74, +8.03
     - +15.57, +6.52
   * - large-signal core lag
     - +1.02, +0.43
     - +1.33, +0.57
     - +0.72, +0.30
     - +1.52, +0.59
     - +0.71, +0.30
   * - copy and load
     - +0.24, +0.10
     - +0.30, +0.13
     - +0.19, +0.08
     - +0.19, +0.07
     - +0.31, +0.13
   * - hold delay
     - -10.34, -4.40
     - -10.63, -4.53
     - -10.06, -4.16
     - -8.47, -3.28
     - -12.32, -5.16
   * - sampling instant
     - +0.26, +0.11
     - +0.79, +0.34
     - +0.49, +0.20
     - -0.90, -0.35
     - +0.46, +0.19
   * - sum of the causes
     - +5.17, +2.20
     - +4.97, +2.12
     - +6.42, +2.65
     - +7.53, +2.92
     - +2.36, +0.99
   * - lock point, whole circuit
     - +5.46, +2.32
     - +5.38, +2.29
     - +6.06, +2.50
     - +8.95, +3.46
     - +2.84, +1.19
   * - left over (deg)
     - +0.29
     - +0.40
     - -0.36
     - +1.41
     - +0.48

There the hold delay followed the resistor's corner while the core's lag did not, and the lock point moved by 2.3 % between the two crossings.

The latch offset is the one cause that the held runs cannot show, since they have no mismatch. ``signoff sim benches/crossings/crossings.toml latch --corner tt --samples 10`` (schematic, seeds 1 to 10) gave offsets of +4.59, +0.16, -2.66, -2.59, +4.47, -1.91, +0.16, +3.16, +1.97 and -0.53 mV, a mean of +0.68 mV and a sigma of 2.75 mV. The held difference moves 8.5 to 17.0 mV per degree at lock (lock error testbench, latch_mv_per_deg), so the worst of the ten, 4.59 mV, moves the lock point by 0.27 to 0.54 deg, or 0.12 to 0.21 % of f0, most with the passives low, where the swing is least. That run ended with 8 of its 10 samples marked failed, because the testbench's decision cases (differences of +/- 0.5 and +/- 2 mV that change sign between two strobes) read a decision time only when the decision changes, and with an offset larger than the case's difference it does not; the offsets come from the bisection, which every sample completed.

The held runs have no code change at the start of a slot, so the lock point is that of a settled filter. The calibration decides about 4.8 us after each code change. In the held runs the first slot, which starts from the calibrated state with the tone just switched on, holds a difference 0.24 to 0.34 deg below the settled one, and the second is within 0.01 mV of the third. On the drawing before, at fast_low_supply, the rising sampler's level in the second slot at the final code read 14 mV above the other slots, with the drawn tone and with the ideal sine alike. The same deck at reltol 1e-4 and a 0.2 ns step instead of the calibration's 1e-3 and 2 ns held 28.26 mV in the second slot and 28.27 mV in the third, against 28.29 mV in the third at the coarse setting, so that reading was the transient's tolerance, and the lock point, taken from the third slot, stood.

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
     - 52
     - 599.83
     - 1.965
     - -0.33
   * - fast_low_supply
     - 9
     - 600.52
     - 2.003
     - -0.36
   * - slow_passives_low
     - 30
     - 598.45
     - 2.101
     - +0.20
   * - fast_passives_high
     - 25
     - 599.83
     - 1.898
     - -0.79

These figures are from the drawing with the lossy integrator's devices two units wide and C1 and C2 of 26.55 um MIM units (commit a73d566, ``-j 2``). Every crossing keeps the code inside 1 to 62 and Q inside 1.7 to 2.3 (1.898 to 2.101), and the gain inside -1 to +1 dB. The passives move the code most, because C scales f0 directly. On the drawing before (commit 00fc8d9, 26.85 um units) the same crossings gave codes 53, 9, 30 and 25, Q of 1.997, 2.024, 2.124 and 1.927 and gains of -0.48, -0.49, +0.00 and -0.87 dB. On the first drawing, before the core's revision, Q was 2.165 to 2.300 at these crossings.

Whole circuit at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossing testbench (``benches/crossing.tcl``) calibrates the whole circuit from power-up around the extracted core, as the tune bench does, then holds the code and measures the gain peak, Q and the gain there, and THD for 0.5 uA peak at the peak frequency, once with the testbenches' 0.5 pF source at iin and once with no source capacitance, the two ends of the range that the pins allow. The loop testbench runs beside it. Both are declared in ``benches/crossings/filter_crossings.toml`` with rows of their own for gain, THD, Q, f0 and the loops' margin, at the sign-off's three corners and at seven crossings, each crossing with the passives and reference scale of its transistors' corner except where the passives are set against them. fast_cold and fast_cold_low_supply are ff at -10 C with the passives low, slow_passives_low is ss at 1.62 V and -10 C with the passives low, the two slow_hot columns are ss at 70 C with the passives high, fast_passives_high is ff at 1.98 V and 70 C with the passives high, and typical_hot_low_supply is tt at 1.62 V and 70 C.

``make crossings`` on commit 517e6a3 (``signoff run benches/crossings/filter_crossings.toml -j 5``, extracted core, 24.5 minutes), with the margin the least over the loop testbench's cases:

========================  ====  ========  =====  =========  =======  =======  =======  ==============  ============
corner                    code  f0 (kHz)  Q      gain (dB)  THD (%)  HD2 (%)  HD3 (%)  THD, no source  margin (deg)
========================  ====  ========  =====  =========  =======  =======  =======  ==============  ============
tt                        28    594.9     1.985  +0.22      0.627    0.506    0.349    0.556           59.47
slow                      52    597.3     1.958  -0.01      0.642    0.442    0.436    0.898           50.34
fast                      9     600.1     1.990  +0.12      0.830    0.787    0.252    0.421           57.16
fast_cold                 9     604.5     2.085  +0.48      1.294    0.817    0.910    1.506           53.75
fast_cold_low_supply      9     602.1     2.089  +0.41      1.224    0.699    0.906    1.531           58.64
slow_passives_low         31    602.9     2.088  +0.55      1.319    0.563    1.070    1.840           48.85
slow_hot_low_supply       51    592.1     1.894  -0.26      0.394    0.366    0.140    0.410           52.05
slow_hot                  51    594.1     1.896  -0.17      0.572    0.557    0.124    0.401           58.60
fast_passives_high        24    590.1     1.894  -0.35      0.639    0.632    0.095    0.359           59.81
typical_hot_low_supply    29    595.3     1.939  -0.10      0.536    0.502    0.181    0.340           55.40
========================  ====  ========  =====  =========  =======  =======  =======  ==============  ============

The gain lies within -0.35 to +0.55 dB, Q within 1.894 to 2.089 and f0 within 590.1 to 604.5 kHz, and every loop keeps 48.85 deg or more. THD is met at the three corners and at the four hot crossings, with either source. It is missed where the calibrated I_o is lowest, at fast_cold, fast_cold_low_supply and slow_passives_low, where the DAC gives about 0.76 uA and the 0.5 uA input is two thirds of the bias: 1.224 to 1.319 % with the 0.5 pF source and 1.506 to 1.840 % with none. The run's verdict is SIGNOFF OPEN, with those two rows in ``signoff/pending`` (failure note Gain and distortion at the crossings).

Mismatch at slow and fast
~~~~~~~~~~~~~~~~~~~~~~~~~

With the expander's output device at 11 units and its switched capacitor at 27 um (commit ca89374, the design as built), ``make -j2 mismatch-corners JOBS=4`` ran the tune bench over 20 mismatch samples (seeds 1 to 20) at the slow and at the fast corner, passives included, on the extracted core with the calibration path as schematics. The tt row is the 20 samples of the clean-clone sign-off run on the same commit. Every sample locked, and every f0, Q and gain lies inside its limits. Each sigma is the standard deviation over the 20 samples (n - 1), and Q's is divided by the nominal's Q at that corner:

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
     - 23 to 34
     - -2.5 to +10.0 (sigma 3.0)
     - 592.1 to 599.7
     - 1.824 to 2.142 (sigma 4.3 %)
     - -0.12 to +0.86
     - 0
   * - slow
     - 44 to 59
     - -23.4 to -11.8 (sigma 2.8)
     - 590.9 to 599.3
     - 1.788 to 2.133 (sigma 4.7 %)
     - -0.39 to +0.70
     - 0
   * - fast
     - 5 to 13
     - +25.8 to +39.4 (sigma 3.4)
     - 594.5 to 603.7
     - 1.839 to 2.125 (sigma 3.9 %)
     - -0.19 to +0.67
     - 0

The calibrated f0 spans -1.51 to +0.62 % over the 60 samples. The codes' own sigma is 2.6 codes at tt, 3.5 at slow and 2.0 at fast, so 3 sigma from the nominal codes, 52 and 9, reaches code 62.6 at slow and 3.0 at fast, against five codes of room aimed for at each end. Q's sigma is above the 4 % aimed for at tt and slow, as it was on commit 810f11f below. The gain at f0 stays inside +/- 1 dB in every sample, since the output device's eleventh unit centres it (failure note Gain and distortion at the crossings). The redrawn extraction orders its devices differently, so the same seeds draw other samples than on the drawings below.

With the tone's steps of 4, 13, 13 and 6 units and the lossy integrator's devices two units wide (commit 810f11f, the design as built), ``make -j2 mismatch-corners JOBS=4`` ran the tune bench over 20 mismatch samples (seeds 1 to 20) at the slow and at the fast corner, passives included, on the extracted core with the calibration path as schematics. The tt row is the 20 samples of the clean-clone sign-off run on the same commit. Every sample locked, and every f0 and Q lies inside its limits. Each sigma is the standard deviation over the 20 samples (n - 1), and Q's is divided by the nominal's Q at that corner:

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
     - 23 to 32
     - -0.5 to +9.5 (sigma 2.7)
     - 592.9 to 602.1
     - 1.839 to 2.178 (sigma 4.4 %)
     - -1.43 to +0.59
     - 0
   * - slow
     - 45 to 57
     - -21.6 to -12.3 (sigma 2.5)
     - 590.9 to 599.7
     - 1.807 to 2.165 (sigma 4.7 %)
     - -1.67 to +0.50
     - 0
   * - fast
     - 5 to 12
     - +28.0 to +38.8 (sigma 3.0)
     - 595.3 to 603.7
     - 1.855 to 2.165 (sigma 4.0 %)
     - -1.51 to +0.37
     - 0

The calibrated f0 spans -1.51 to +0.62 % over the 60 samples, centred on 600 kHz again after the tone's lead was re-set (section Lock error). The codes' own sigma is 2.4 codes at tt, 3.3 at slow and 1.8 at fast, so 3 sigma from the nominal codes, 52 and 9, reaches code 61.9 at slow and 3.7 at fast: 0.1 codes of room remain below 62 at slow and 2.7 above code 1 at fast, against the five aimed for at each end. Q's sigma stays above the 4 % aimed for at tt and slow and meets it at fast, and the gain at f0 leaves +/- 1 dB in some samples at every corner (the specification holds it at the corners only, where it reads -0.18 to -0.33 dB). The f0 before calibration does not depend on the tone, and its ranges are those of the drawing before.

With the lossy integrator's devices two units wide and the tone still of 3, 13, 13 and 7 units (commit a73d566), ``make -j2 mismatch-corners JOBS=4`` ran the tune bench over 20 mismatch samples (seeds 1 to 20) at the slow and at the fast corner, passives included, on the extracted core with the calibration path as schematics. The tt row is the 20 samples of the clean-clone sign-off run on the same commit. Every sample locked, and every f0 and Q lies inside its limits:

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
     - 25 to 34
     - -0.5 to +9.5 (sigma 2.7)
     - 602.9 to 610.9
     - 1.840 to 2.177 (sigma 4.4 %)
     - -1.42 to +0.59
     - 0
   * - slow
     - 47 to 59
     - -21.6 to -12.3 (sigma 2.5)
     - 601.7 to 609.7
     - 1.807 to 2.165 (sigma 4.7 %)
     - -1.67 to +0.50
     - 0
   * - fast
     - 6 to 13
     - +28.0 to +38.8 (sigma 3.0)
     - 604.1 to 614.5
     - 1.857 to 2.164 (sigma 4.0 %)
     - -1.51 to +0.37
     - 0

Each sigma is the standard deviation over the 20 samples (n - 1), and Q's is divided by the nominal's Q. The calibrated f0 spans +0.3 to +2.4 % over the 60 samples, about 1 % higher than on the drawing before, because the wider devices moved the lock point up (section Lock error). The codes' own sigma over the samples is 3.2 codes at slow and 1.8 at fast, so 3 sigma from the nominal codes, 53 and 10, reaches code 62.7 at slow and 4.5 at fast: the slow end keeps no room beyond 3 sigma and the fast end 4.5 codes, against the five aimed for at each end. The gain at f0 leaves +/- 1 dB in some samples at every corner (the specification holds it at the corners only, where it reads -0.18 to -0.33 dB), and Q's sigma stays above the 4 % aimed for at tt and slow.

On the drawing before (commit 00fc8d9, C1 and C2 of 26.85 um MIM units and the lossy devices one unit wide):

With the calibration of section Lock error and C1 and C2 re-centred (commit 00fc8d9), ``make -j2 mismatch-corners JOBS=4`` ran the tune bench over 20 mismatch samples (seeds 1 to 20) at the slow and at the fast corner, passives included, on the extracted core with the calibration path as schematics. The tt row is the 20 samples of the clean-clone sign-off run on the same commit. Every sample locked, and every f0 lies within 600 kHz +/- 1.5 % (591 to 609 kHz):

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
     - 24 to 34
     - -2.8 to +9.2 (sigma 2.7)
     - 593.3 to 602.1
     - 1.903 to 2.224 (sigma 4.1 %)
     - -1.18 to +0.51
     - 0
   * - slow
     - 46 to 61
     - -24.1 to -13.1 (sigma 2.5)
     - 592.5 to 600.9
     - 1.871 to 2.203 (sigma 4.3 %)
     - -1.33 to +0.44
     - 0
   * - fast
     - 5 to 13
     - +26.7 to +40.0 (sigma 3.0)
     - 593.7 to 604.1
     - 1.919 to 2.225 (sigma 3.9 %)
     - -1.35 to +0.31
     - 0

The calibrated f0 spans -1.25 to +0.69 % over the 60 samples. The sigma of f0 before calibration is 2.5 % at slow and 3.0 % at fast over these samples, and the DAC's step at the nominal codes is 0.87 % of f0 at slow and 1.40 % at fast (lock error testbench), so 3 sigma is about 8.6 codes at slow and 6.4 at fast. From the nominal codes, 53 and 8, the range keeps about 1.4 codes beyond 3 sigma at slow and 1.6 at fast, short of the five aimed for at each end; the widest samples ended at codes 61 and 5. Both ends at five codes beyond 3 sigma would need a sigma of f0 before calibration near 1.6 %, which the bias block's vbp diode and the core's copies set (failure note Spread of f0 before calibration).

The extraction of the re-centred drawing orders its devices differently, so the same seeds draw other samples: the per-sample figures do not follow the nominal's shift. On the drawing before (26.6 um units, commit d595627) the same runs gave codes 45 to 55 (slow) and 4 to 9 (fast), f0 592.5 to 601.3 and 595.7 to 604.1 kHz, and a sigma of f0 before calibration of 2.2 and 2.7 %, which left about 4.5 codes beyond 3 sigma at slow and 1.5 at fast. The capacitors were drawn 1.9 % larger to move the codes up by one or two and so balance the two ends; with the larger spreads of the later draw the two ends are balanced at about 1.5 codes each. At tt the 20 samples of the run on commit d595627 gave codes 23 to 30 and f0 594.5 to 603.7 kHz.

On the revised drawing before this calibration (commit a21d469), locking 1.2 to 2.75 % high:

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
