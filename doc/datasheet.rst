Sieve-lock datasheet
====================

Sieve-lock is a class-A log-domain band-pass filter for SKY130 with a centre frequency of 600 kHz, a Q of 2 and unity current gain at f0. It selects the carrier in the receive channel of a bio-impedance patch. At start-up it calibrates its own centre frequency against a 600 kHz tone derived from the 4.8 MHz clock, then switches its calibration path off.

The filter is synthesised by the externally-linear, internally-nonlinear (ELIN) method of "A general modular design of ELIN filters based on F^-1NF models" (Festila, Topa, Hintea, Cirlugea, Groza; Sections 2 and 3). Every block of a two-integrator band-pass is replaced by its exponential counterpart, built from subthreshold nfet_01v8 transconductors on cap_mim_m3_1 capacitors.

Features
--------

- 600 kHz centre frequency, Q of 2, unity current gain at f0
- Self-calibration in 48.75 us from reset release, against a tone divided from the 4.8 MHz clock
- 6-bit current DAC from a PTAT reference, tuning I_o from 0.65 to 1.35 times nominal
- 17.3 uA supply current after calibration at typical, calibration path and logic clock off
- Filter core drawn in Magic from the kit's device generators, with common-centroid exponential pairs
- Verilog-A behavioural model (OpenVAF) whose parameters are measured on the extracted core

Block diagram
-------------

.. code-block:: text

             tone (8 steps)                 readout copy (cascoded) -> divider load    -> samplers -> StrongARM --+
                  |                                     ^                                                          |
    iin --->+---->+--> compressor --v0--> lossy integ. (C1) --v1--> expander --> iout                              |
            |                               ^   |   ^                                                              |
     bias I_o                               |   v   |                                                              v
                                            lossless integ. (C2) <-v1                              clk --> cal_ctrl (SAR)
                                                v2                                                                 |
    iref --> DAC 0.65..1.35 --> I_o --> bias: mirrors and vref --> every filter current  <---------- code[5:0] ---+

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iin
     - input
     - signal current, AC only. The filter adds its own class-A bias I_o. The source must have no more than 0.5 pF to vss, because the input node is about 39 kohm.
   * - iout
     - output
     - I_o plus the filtered signal, sunk from the next stage's pfet diode. The testbenches load it with a pfet diode of w = 40 um, l = 1 um on its own supply, which holds iout about one V_SG below that supply.
   * - iref
     - input
     - PTAT reference, 1 uA at 27 C, sourced into the DAC's nfet mirror
   * - clk
     - input
     - 4.8 MHz, to cal_ctrl
   * - rst_n
     - input
     - active low. Calibration starts at its rising edge.
   * - cal_done
     - output
     - high once the code is frozen and the calibration path is off
   * - code[5:0]
     - output
     - the calibrated DAC code

The analog top (``cells/sieve_lock.spice``) also brings out the ports between the logic and the analog blocks (code, step, sample_r, sample_f, strobe, cal_en and dec), because cal_ctrl is synthesised logic placed beside it.

Operation
---------

Each state is a current I_o e^((v - vref)/n U_T) carried on a gate voltage. The compressor turns the input current I_o + x into v0, the lossy integrator on C1 forms v1 from v0 and v2, the lossless integrator on C2 forms v2 from v1, and the expander turns v1 back into the output current. Every term of each integrator is an exponential nfet pair sharing a source node, held by a local loop so that the device whose gate is the integrator's own state carries exactly I_o. The balancing terms are driven from vref, the gate voltage of a diode of two units carrying 2 I_o on a raised source of about 0.25 V.

The centre frequency is f0 = I_o / (2 pi n U_T) sqrt(Q / (C1 C2)). Both I_ref and U_T are proportional to absolute temperature, so the uncalibrated f0 moves with C, n and the reference resistor. The DAC sets I_o = I_ref (0.65 + code / 90), so one step is 1/(58.5 + code) of the current in use, 1.7 % at code 0 and 0.8 % at code 63.

Calibration
-----------

At the rising edge of rst_n, cal_ctrl turns the calibration path on and starts an eight-step tone at v0, whose fundamental is 0.52 I_o peak, with the DAC at code 32. A successive-approximation search then tries each bit from bit 5 down. In the last tone period of each bit, two samplers hold the readout load half a clock after the clock's rising and falling crossings of the tone, in the middle of a tone step, and the StrongARM latch compares them. Their difference is 2A sin(phi), where phi is the output's phase at 600 kHz against the holds, so the load's level and every even harmonic cancel. The tone's steps carry 4, 13, 13 and 6 unit currents, which put its fundamental 3.8 deg behind the clock's phase and so 18.7 deg ahead of the holds. That lead cancels the calibration path's lag at the calibrated code, a fixed angle because the path's poles scale with I_o as the filter's do, and puts the lock point about a quarter of a DAC step above 600 kHz on average, so that the search's floor, which ends 0 to 1 step below it, leaves f0 within about a step around 600 kHz. The load inverts the copy current, so a negative difference means the filter is too fast and the trial bit is cleared. The search keeps the largest code that is not too fast.

.. list-table::
   :header-rows: 1

   * - phase
     - clock edges after release
     - tone periods
     - time
   * - reset synchroniser
     - 1 to 3
     -
     - 0.6 us
   * - tone on at code 32, filter settles
     - ticks 0 to 31
     - 4
     - 6.7 us
   * - bits 5 to 0, each 3 periods settling and 1 measuring (samples decoded at ticks 23 and 27 of the slot and held on the falling edge at ticks 24.5 and 28.5, half a clock after the last period's rising and falling crossings, strobe at tick 29, decision at the next slot's first tick)
     - ticks 32 to 223
     - 24
     - 40.0 us
   * - calibration path off, cal_done high
     - ticks 224 to 231
     - 1
     - 1.7 us
   * - calibration done after reset release (tune bench)
     -
     -
     - 48.75 us

The counts are fixed, so the calibration time does not move with corner. While cal_en is high the compressor cuts iin off, so a carrier already present at the input cannot move the measured phase.

Electrical characteristics
--------------------------

Figures on the extracted core, with the DAC, bias, tone, readout and latch as schematics. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -10 C, res and cap high, I_ref 0.878 of nominal) and fast (ff, 1.98 V, 70 C, res and cap low, I_ref 1.173 of nominal). Minimum and maximum are taken over the three corners. The mismatch column gives 20 fixed-seed samples at tt from the same run, and 20 at slow and at fast from ``make mismatch-corners`` on the same commit. Every other figure comes from the whole ``signoff run signoff/sieve_lock.toml`` of a clean-clone run of ``.ci/run`` on commit 810f11f.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ (tt)
     - max
     - specification
     - mismatch
   * - f0, calibrated
     - 597.3 kHz
     - 597.3 kHz
     - 602.5 kHz
     - 576 to 624 kHz
     - tt 592.9 to 602.1 kHz; slow 590.9 to 599.7 kHz; fast 595.3 to 603.7 kHz
   * - calibrated code
     - 9 (fast)
     - 28
     - 52 (slow)
     - 1 to 62
     - tt 23 to 32; slow 45 to 57; fast 5 to 12
   * - f0 at code 32, before calibration
     - -17.4 % (slow)
     - +4.0 %
     - +32.9 % (fast)
     - reported
     - sigma 2.7 % at tt, 2.5 % at slow, 3.0 % at fast
   * - Q
     - 1.965
     - 1.993
     - 2.003
     - 1.7 to 2.3
     - tt 1.839 to 2.178 (sigma 4.4 %); slow 1.807 to 2.165 (sigma 4.7 %); fast 1.855 to 2.165 (sigma 4.0 %)
   * - current gain at f0
     - -0.33 dB
     - -0.18 dB
     - -0.18 dB
     - -1 to +1 dB
     - tt -1.43 to +0.59 dB; slow -1.67 to +0.50 dB; fast -1.51 to +0.37 dB
   * - THD, 0.5 uA peak at 600 kHz
     - 1.44 %
     - 1.70 %
     - 1.70 %
     - 1 % at most (not met)
     -
   * - noise, 300 kHz to 1.2 MHz, over the gain at f0 (tt and slow)
     - 2.59 nA rms
     - 2.68 nA rms
     - 2.68 nA rms
     - 3 nA rms at most
     -
   * - dynamic range, 1 % THD input over the noise (tt and slow)
     - 38.8 dB
     - 38.8 dB
     - 40.4 dB
     - 46 dB at least (stretch, not met)
     -
   * - calibration time from reset release
     - 48.75 us
     - 48.75 us
     - 48.75 us
     - 80 us at most
     -
   * - supply current after calibration (tt)
     -
     - 17.30 uA
     -
     - 20 uA at most
     -
   * - start-up from zero state
     - 8.8 us
     - 11.2 us
     - 14.3 us
     - 20 us at most
     -
   * - least phase margin of the local loops, codes 0 and 63
     - 51.86 deg
     - 51.86 deg
     - 52.84 deg
     - 45 deg at least
     -

The supply current is the analog current from the calibration transient (17.22 uA) plus an estimate of 0.077 uA for the logic from OpenSTA's report_power on the synthesised cal_ctrl with its clock gate closed, which is not a simulation. ngspice has no periodic noise analysis, so the noise is taken from .noise with the calibration path off and the digital ports held. The full table of rows is left by ``make test`` in ``build/signoff/sieve_lock/spec/table.md``, and the rows not met are listed in ``signoff/pending``.

Behavioural model
-----------------

``model/sieve_lock.va`` is a current-in, current-out Verilog-A model of the filter, compiled by OpenVAF. It holds the two ELIN states of the linear prototype, with I_o following the DAC code through a measured base and step, time constants C n U_T / I_o, and input, loss, state and feed ratios measured in the running core. Three shot-noise sources on C1, C2 and the output are scaled to the core's .noise. The model bench measures the parameters at each corner and at 10 C either side of it, then compares the model's f0 with the transistors' at codes 0, 32 and 63. The lossy integrator's ratios are set from the core's response at code 32, so that code agrees by construction and codes 0 and 63 test the tuning law. The records made with the model (calibration over 300 parameter draws, f0 from -10 C to 70 C, a long output spectrum) are in ``doc/records.rst``.

.. list-table::
   :header-rows: 1

   * - figure (model bench, sign-off run)
     - tt
     - slow
     - fast
     - specification
   * - model_f0, worst f0 error of the model at codes 0, 32 and 63
     - 1.25 %
     - 0.95 %
     - 1.64 %
     - 2 % at most
   * - f0 at code 0, model / transistors
     - 405.1 / 410.2 kHz
     - 322.7 / 325.9 kHz
     - 516.8 / 525.4 kHz
     -
   * - f0 at code 63, model / transistors
     - 834.0 / 827.1 kHz
     - 660.5 / 656.9 kHz
     - 1069.8 / 1054.5 kHz
     -
   * - model_drift, f0 over 10 C either side with the code held (code)
     - 0.00 % (29)
     - 0.22 % (52)
     - 0.64 % (9)
     - reported
   * - n at code 32
     - 1.601
     - 1.638
     - 1.561
     -

Calibration logic
-----------------

cal_ctrl is synthesisable SystemVerilog (``rtl/cal_ctrl.sv``): a divide by eight for the tone, the six-bit search, the sampler and strobe timing, the power-down and a latch-based clock gate that stops the logic's clock once cal_done is high. Its self-checking bench (``benches/logic.tcl``) runs it in Icarus against a model of the filter's phase at the tone and of the latch, sweeping the error before calibration over and past the DAC's range and asserting rst_n in 33 phases of the sequence. A reset test starts every register unknown and counts unknown or floating output bits after rst_n. The flow bench runs it through the kit's stock OpenROAD flow on sky130hd at 4.8 MHz to detailed route, and times the routed design at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5 % derate and extracted wiring.

.. list-table::
   :header-rows: 1

   * - figure (sign-off run)
     - result
     - specification
   * - failed checks of the logic bench
     - 0
     - 0
   * - unknown output bits after reset
     - 0
     - 0
   * - worst setup slack, slow and fast
     - 59.52 ns
     - 0 ns or more
   * - worst hold slack, slow and fast
     - 0.301 ns
     - 0 ns or more
   * - routing violations after detailed route
     - 0
     - 0

The sample outputs now leave falling-edge flops, half a clock after the other outputs, and their paths to the output ports set the worst setup slack (59.52 ns at slow, against an output delay of 0.2 of the clock period in flow/constraint.sdc).

Typical curves
--------------

Every curve below is drawn by ``make plots`` (``benches/plots/plots.tcl``) on the extracted core with the DAC, bias and readout as schematics, at the code that each corner's calibration found in the sign-off run named above. Each is an AC, noise or transient run of the core alone with its digital ports held.

Response at each corner, with its calibrated code:

.. image:: response.png

f0 against DAC code, transistors and model (the model from the model bench of the same run):

.. image:: f0_code.png

The code through the search at each corner, from the tune bench's calibration transient:

.. image:: calibration.png

THD against input amplitude at 600 kHz, at typical:

.. image:: thd.png

Output noise current density at typical and slow (the band of the noise row is marked):

.. image:: noise.png

Application notes
-----------------

**Recalibration.** rst_n resets cal_ctrl asynchronously from any state, including after cal_done, and reopens its clock gate. When rst_n rises again the calibration restarts from code 32. The code is lost while rst_n is low, so the output is on frequency again 48.75 us after the release. The supply must have settled and the core reached its operating point before the release: from a supply ramp the core settles within 15.4 us at every corner (start-up bench), and the testbenches release reset 20 us after the ramp starts.

**Input during calibration.** The compressor cuts iin off through a transmission gate while cal_en is high, and the tone drives v0 directly, so a carrier at the input during calibration does not move the code (a carrier of 0.5 uA at 600 kHz is held at iin in the carrier bench). The output carries the tone's response while cal_en is high, and the next stage should ignore it until cal_done.

**Reference and clock.** iref must be PTAT so that I_o tracks U_T. The clock is needed only during calibration. After cal_done the logic's clock gate is closed, and the clock may stop.

**Output.** iout must be sunk by a pfet diode or mirror, or held by the next stage anywhere from 0.6 V to 0.9 V. Every figure here was taken with the testbenches' pfet diode of w = 40 um, l = 1 um on its own supply, which holds iout near 0.87 V at typical. With iout held at 0.6, 0.75 or 0.9 V instead, THD reads 1.298, 1.301 and 1.301 % against 1.323 % with the diode (thd_vector block bench, schematic, tt, code 27, before the integrators' revision). The output cascode takes its gate from its own bias branch, which sits n U_T ln 80 above the expander's source node, so at slow, code 63, 0.5 uA peak and iout at 0.6 V every device of the signal and bias path keeps 60 mV or more beyond saturation (core margins block bench, schematic). The output compliance is 0.6 V to vdd - 0.9 V at slow and typical. At fast, with I_o at 1.35 of nominal and the lowest output current, the output cascode reaches the edge of saturation at 0.6 V (see Known limits).

Layout
------

The core measures 240.4 um by 229.1 um (55,236 um2 by the sign-off's count). Each group of exponential units that share a source node is one row of 5 um by 2-finger units in a mirrored common-centroid order with a dummy at each end, except the lossy group, whose devices are twice as wide and fill two equal rows, each in its own common-centroid order, every device sits in its own guard ring, and C1 and C2 are arrays of 26.55 um MIM units, C1 at both ends of two rows and C2 between. In each lossy row the input term (11 units) and the balance term (21 units) both have an odd count, so their middle units sit side by side, each half a pitch off the centre. No dummy ring surrounds the capacitor array. The picture is drawn from the built GDS by ``make layout-png`` (``layout/picture.py``).

The wiring capacitance of the sensitive nets, summed over every coupling that the extraction reports (``tclsh layout/net_capacitance.tcl build/layout/core_merged.spice NET ...``, present drawing), against the estimated wire loads that the schematic carries:

=========================  =====================  ======================
net                        extracted (fF)         schematic estimate (fF)
=========================  =====================  ======================
v0                         212                    none
vref                       239                    40 (bias block)
lossy statec               207                    210
lossy pos                  94                     70
lossy posc                 256                    260
lossless pos               62                     40
lossless inc               65                     60
compressor src             132                    none
lossy src                  628                    630
lossless src               188                    180
expander src               289                    none
expander ocas              109                    none
=========================  =====================  ======================

.. image:: core_layout.png

Known limits
------------

The THD at 0.5 uA peak is 1.44 to 1.70 % against 1 %, down from 1.73 to 1.98 % at nearly the same lock points before the lossy integrator's devices were drawn twice as wide. It goes nearly with the input's share of the bias (0.81 % at 0.25 uA peak on the drawing before), and near f0 it rises by about 8 % of itself for each 1 % that the input lies above f0, so it moves with the code that the calibration picks. Its causes are of similar size and partly cancel as vectors. The largest are the lossy integrator's devices, through the kit model's ln-slope, which falls 4 to 7 % per decade of current and less at lower current density, and the swing of the expander's output drain. Scaling every current and C1 and C2 up until 0.5 uA meets 1 % would take the supply to about 28 uA and the noise to about 3.4 nA, beyond both limits, and the best that simulation-only ideal elements reach on the drawn circuit short of ideal exponentials is 1.17 % (failure note Distortion of the drawn core by cause). The row stays unmet.

Each integrator term lags 2 to 4 deg at 600 kHz. The loop's lag is cancelled by a loss of 1.175 I_o, so Q sits at 1.97 to 2.00 over the corners. The output's own lag at its gain peak (16.7 to 23.4 deg) is cancelled in the calibration by the tone's lead on the holds, which is fixed; what of it moves with the ratio of parasitic to MIM capacitance leaves the lock point at -0.18 to +0.81 % over the corners and crossings (lock error testbench, extracted core of commit 810f11f). The lossy integrator's wider devices had added 3.4 to 4.6 deg to that lag and moved the lock point 1.6 % up, and the tone's steps were re-set to lead by 3.8 deg more (corners record, section Lock error).

Over 20 mismatch samples at tt (sign-off run on commit 810f11f), Q spreads with a sigma of 4.4 % and f0 before calibration with a sigma of 2.7 %, against 4 % and 2 % aimed for; at slow and fast (``make mismatch-corners`` on the same commit) Q's sigma is 4.7 and 4.0 % and that of f0 before calibration 2.5 and 3.0 % (each the standard deviation over the 20 samples, Q's over the nominal's Q). Every sample keeps Q inside 1.7 to 2.3 (1.807 to 2.178 over the 60). The gain at f0 over the same samples reaches -1.43 dB at tt, -1.67 dB at slow and -1.51 dB at fast, outside the +/- 1 dB aimed for over mismatch; the specification holds the gain to +/- 1 dB at the corners, where it reads -0.18 to -0.33 dB. Over 20 samples at each corner the codes were 45 to 57 (slow, nominal 52) and 5 to 12 (fast, nominal 9), and no sample reached either end. The codes' own sigma over those samples is 3.3 codes at slow and 1.8 at fast, so 3 sigma from the nominal codes reaches code 61.9 at slow, 0.1 codes from the top of the range, and code 3.7 at fast, short of the 5 codes beyond 3 sigma aimed for at each end. The calibrated f0 over the 60 samples lies within 590.9 to 603.7 kHz (-1.51 to +0.62 %).

At fast with I_o at 1.35 of nominal and iout held at 0.6 V, the output cascode has about -4 mV of saturation margin at the lowest output current (design review row R1), so the output compliance holds at slow and typical and not yet at fast.
