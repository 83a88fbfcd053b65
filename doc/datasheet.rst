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
     - signal current, AC only. The filter adds its own class-A bias I_o. The peak signal must stay below I_o. The source must have no more than 0.5 pF to vss, because the input node is about 39 kohm.
   * - iout
     - output
     - 1.1 I_o plus the filtered signal, sunk from the next stage's pfet diode. The testbenches load it with a pfet diode of w = 40 um, l = 1 um on its own supply, which holds iout about one V_SG below that supply.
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

Each state is a current I_o e^((v - vref)/n U_T) carried on a gate voltage. The compressor turns the input current I_o + x into v0, the lossy integrator on C1 forms v1 from v0 and v2, the lossless integrator on C2 forms v2 from v1, and the expander turns v1 back into the output current. Every term of each integrator is an exponential nfet pair sharing a source node, held by a local loop so that the device whose gate is the integrator's own state carries exactly I_o. Each loop's capacitor sits on its sink's gate. The compressor's is behind a triode nfet, which adds a zero, and the expander's gets a 27 x 27 um capacitor switched in while the calibration path is off, when the readout copy's current no longer holds the source node. The current of that capacitor also cancels most of the core's second harmonic (failure note Source-node loops under 45 deg), and it takes 0.4 to 0.5 dB off the output, which the expander's output device, 11 units against its reference's 10, makes up (failure note Gain and distortion at the crossings). The balancing terms are driven from vref, the gate voltage of a diode of two units carrying 2 I_o on a raised source of about 0.25 V.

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

Figures on the extracted core, with the DAC, bias, tone, readout and latch as schematics. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -10 C, res and cap high, I_ref 0.878 of nominal) and fast (ff, 1.98 V, 70 C, res and cap low, I_ref 1.173 of nominal). Minimum and maximum are taken over the three corners. The mismatch column gives 20 fixed-seed samples at tt from the same run, and 20 at slow and at fast from ``make mismatch-corners`` on the same commit. Every other figure comes from the whole ``signoff run signoff/sieve_lock.toml`` of a clean-clone run of ``.ci/run`` on commit ca89374.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ (tt)
     - max
     - specification
     - mismatch
   * - f0, calibrated
     - 594.9 kHz
     - 594.9 kHz
     - 600.1 kHz
     - 576 to 624 kHz
     - tt 592.1 to 599.7 kHz; slow 590.9 to 599.3 kHz; fast 594.5 to 603.7 kHz
   * - calibrated code
     - 9 (fast)
     - 28
     - 52 (slow)
     - 1 to 62
     - tt 23 to 34; slow 44 to 59; fast 5 to 13
   * - f0 at code 32, before calibration
     - -17.8 % (slow)
     - +3.6 %
     - +32.4 % (fast)
     - reported
     - sigma 3.0 % at tt, 2.8 % at slow, 3.4 % at fast
   * - Q
     - 1.958
     - 1.985
     - 1.990
     - 1.7 to 2.3
     - tt 1.824 to 2.142 (sigma 4.3 %); slow 1.788 to 2.133 (sigma 4.7 %); fast 1.839 to 2.125 (sigma 3.9 %)
   * - current gain at f0
     - -0.01 dB
     - +0.22 dB
     - +0.22 dB
     - -1 to +1 dB
     - tt -0.12 to +0.86 dB; slow -0.39 to +0.70 dB; fast -0.19 to +0.67 dB
   * - THD, 0.5 uA peak at 600 kHz
     - 0.58 %
     - 0.58 %
     - 0.83 %
     - 1 % at most
     -
   * - noise, 300 kHz to 1.2 MHz, over the gain at f0 (tt and slow)
     - 2.58 nA rms
     - 2.67 nA rms
     - 2.67 nA rms
     - 3 nA rms at most
     -
   * - dynamic range, 1 % THD input over the noise (tt and slow)
     - 44.2 dB
     - 44.2 dB
     - 45.1 dB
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
   * - start-up from zero state, from the start of a 5 us supply ramp to iout within 1 %
     - 8.8 us
     - 11.2 us
     - 15.2 us
     - 20 us at most
     -
   * - least phase margin of the local loops, codes 0 and 63
     - 50.34 deg
     - 59.47 deg
     - 59.47 deg
     - 45 deg at least
     -

At the seven crossings of supply, temperature and passives that ``make crossings`` adds to these corners (corners record, section Whole circuit at the crossings), the gain at the peak lies within -0.35 to +0.55 dB, Q within 1.894 to 2.089 and f0 within 590.1 to 604.5 kHz, and every loop keeps 48.85 deg or more. THD at the peak is met at the four hot crossings and missed at the three where the calibrated I_o is lowest (see Known limits).

The supply current is the analog current from the calibration transient (17.22 uA) plus an estimate of 0.077 uA for the logic from OpenSTA's report_power on the synthesised cal_ctrl with its clock gate closed, which is not a simulation. ngspice has no periodic noise analysis, so the noise is taken from .noise with the calibration path off and the digital ports held. The full table of rows is left by ``make test`` in ``build/signoff/sieve_lock/spec/table.md``. Every row of the specification is met there, the stretch row of dynamic range is printed as not met, and ``signoff/pending`` lists the parts not built yet and the THD rows of the crossings configuration.

Behavioural model
-----------------

``model/sieve_lock.va`` is a current-in, current-out Verilog-A model of the filter, compiled by OpenVAF. It holds the two ELIN states of the linear prototype, with I_o following the DAC code through a measured base and step, time constants C n U_T / I_o, and input, loss, state and feed ratios measured in the running core. Three shot-noise sources on C1, C2 and the output are scaled to the core's .noise. The model bench measures the parameters at each corner and at 10 C either side of it, then compares the model's f0 with the transistors' at codes 8, 16, 24, 40, 48 and 56. The parameters are set at codes 0, 32 and 63 (the DAC's base and step, the inversion term of the slope factor, and the lossy integrator's ratios from the core's response at code 32), so the comparison uses none of those codes. The records made with the model (calibration over 300 parameter draws, f0 from -10 C to 70 C, a long output spectrum) are in ``doc/records.rst``.

.. list-table::
   :header-rows: 1

   * - figure (model bench, sign-off run)
     - tt
     - slow
     - fast
     - specification
   * - model_f0, worst f0 error of the model at codes 8, 16, 24, 40, 48 and 56
     - 0.29 %
     - 0.12 %
     - 0.79 %
     - 2 % at most
   * - f0 at code 8, model / transistors
     - 460.5 / 461.9 kHz
     - 366.4 / 366.9 kHz
     - 587.0 / 591.6 kHz
     -
   * - f0 at code 56, model / transistors
     - 780.3 / 778.1 kHz
     - 617.4 / 618.1 kHz
     - 999.7 / 993.2 kHz
     -
   * - model_drift, f0 over 10 C either side with the code held (code)
     - 0.01 % (29)
     - 0.21 % (53)
     - 0.63 % (9)
     - reported
   * - n at code 32
     - 1.653
     - 1.700
     - 1.609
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

**Recalibration.** rst_n resets cal_ctrl asynchronously from any state, including after cal_done, and reopens its clock gate. When rst_n rises again the calibration restarts from code 32. The code is lost while rst_n is low, so the output is on frequency again 48.75 us after the release. The supply must have settled and the core reached its operating point before the release: the core settles within 15.2 us of the start of a 5 us supply ramp (start-up row), a slower ramp delays it, and the testbenches release reset 20 us after the ramp starts. rst_n must also be asserted after a supply dip below 1.62 V.

**Input during calibration.** The compressor cuts iin off through a transmission gate while cal_en is high, and the tone drives v0 directly, so a carrier at the input during calibration does not move the code (a carrier of 0.5 uA at 600 kHz is held at iin in the carrier bench). The output carries the tone's response while cal_en is high, and the next stage should ignore it until cal_done.

**Reference and clock.** iref must be PTAT so that I_o tracks U_T. The clock is needed only during calibration. After cal_done the logic's clock gate is closed, and the clock may stop.

**Output.** iout must be sunk by a pfet diode or mirror, or held by the next stage anywhere from 0.6 V to 0.9 V. Every figure here was taken with the testbenches' pfet diode of w = 40 um, l = 1 um on its own supply, which holds iout near 0.87 V at typical. With iout held at 0.6, 0.75 or 0.9 V instead, THD reads 1.298, 1.301 and 1.301 % against 1.323 % with the diode (thd_vector block bench, schematic, tt, code 27, before the integrators' revision). The output cascode takes its gate from its own bias branch, which sits n U_T ln 80 above the expander's source node, so at slow, code 63, 0.5 uA peak and iout at 0.6 V every device of the signal and bias path keeps 60 mV or more beyond saturation (core margins block bench, schematic). The output compliance is 0.6 V to vdd - 0.9 V at slow and typical. At fast, with I_o at 1.35 of nominal and the lowest output current, the output cascode reaches the edge of saturation at 0.6 V (see Known limits).

Layout
------

The core measures 268.0 um by 234.0 um (62,866 um2 by the sign-off's count). Each group of exponential units that share a source node is one row of 5 um by 2-finger units in a mirrored common-centroid order with a dummy at each end, except the lossy group, whose devices are twice as wide and fill two equal rows, each in its own common-centroid order, every device sits in its own guard ring, and C1 and C2 are arrays of 26.55 um MIM units, C1 at both ends of two rows and C2 between. In each lossy row the input term (11 units) and the balance term (21 units) both have an odd count, so their middle units sit side by side, each half a pitch off the centre. In the expander's row the output device has 11 units, and its odd unit sits at the row's centre. No dummy ring surrounds the capacitor array. The picture is drawn from the built GDS by ``make layout-png`` (``layout/picture.py``).

The wiring capacitance of the sensitive nets, summed over every coupling that the extraction reports (``tclsh layout/net_capacitance.tcl build/layout/core_merged.spice NET ...``, present drawing), against the estimated wire loads that the schematic carries:

=========================  =====================  ======================
net                        extracted (fF)         schematic estimate (fF)
=========================  =====================  ======================
v0                         214                    none
vref                       239                    40 (bias block)
lossy statec               209                    210
lossy pos                  95                     70
lossy posc                 258                    260
lossless pos               63                     40
lossless inc               67                     60
compressor src             134                    none
lossy src                  630                    630
lossless src               190                    180
expander src               295                    none
expander ocas              118                    none
=========================  =====================  ======================

.. image:: core_layout.png

Known limits
------------

THD at 0.5 uA peak is met at tt, slow and fast (0.58 to 0.83 % at 600 kHz) and at the hot crossings, and not at the crossings where the calibrated I_o is lowest. Cold transistors or low capacitance need the least I_o for 600 kHz, about 0.76 uA at ff and -10 C with the passives low and at ss and -10 C with the passives low, so the 0.5 uA input is two thirds of the bias there, and THD at the gain peak reads 1.22 to 1.32 %, reaching 1 % near 0.45 uA peak. The sign-off's corners calibrate to 0.95 to 1.0 uA. THD rests on a cancellation: the expander's switched loop capacitor draws from the expander's reference device a second harmonic that lies nearly opposite the core's own, and a share of the core's own comes from the source's capacitance at iin through v0. With no source capacitance, the least that the pins allow, THD reads 0.42 to 0.90 % at the three corners and 1.51 to 1.84 % at those three crossings. The figures at every crossing are in the corners record (section Whole circuit at the crossings), and the two THD rows of the crossings configuration stand in ``signoff/pending``. THD over mismatch is not simulated.

An input well beyond I_o, or a supply dip below 1.62 V, can leave the filter in a sustained oscillation near f0 with no input. Asserting rst_n ends it, because the calibration restarts.

Each integrator term lags 2 to 4 deg at 600 kHz. The loop's lag is cancelled by a loss of 1.175 I_o, so Q sits at 1.96 to 1.99 over the corners (sign-off run on commit ca89374). The core's lag from the tone to the readout copy (17.9 to 24.5 deg) is cancelled in the calibration by the tone's lead on the holds, which is fixed; what of it moves with the ratio of parasitic to MIM capacitance leaves the lock point at -0.46 to +0.58 % over the corners and crossings (lock error testbench, extracted core of commit ca89374). The lossy integrator's wider devices had added 3.4 to 4.6 deg to that lag and moved the lock point 1.6 % up, and the tone's steps were re-set to lead by 3.8 deg more (corners record, section Lock error).

Over 20 mismatch samples at tt (sign-off run on commit ca89374), Q spreads with a sigma of 4.3 % and f0 before calibration with a sigma of 3.0 %, against 4 % and 2 % aimed for; at slow and fast (``make mismatch-corners`` on the same commit) Q's sigma is 4.7 and 3.9 % and that of f0 before calibration 2.8 and 3.4 % (each the sample standard deviation over the 20 samples, Q's over the nominal's Q). On the drawing before (commit 7a96a02) Q's sigma read 3.5, 3.9 and 3.3 %; the redrawn extraction orders its devices differently, so the same seeds draw other samples, and the runs do not separate the drawing's part from the draw's. Every sample keeps Q inside 1.7 to 2.3 (1.788 to 2.142 over the 60) and the gain at f0 inside +/- 1 dB (-0.39 to +0.86 dB). The codes were 23 to 34 (tt, nominal 28), 44 to 59 (slow, nominal 52) and 5 to 13 (fast, nominal 9), every sample locked, and none reached either end. The codes' own sigma over those samples is 3.5 codes at slow and 2.0 at fast, so 3 sigma from the nominal codes reaches code 62.6 at slow and code 3.0 at fast, short of the 5 codes beyond 3 sigma aimed for at each end. The calibrated f0 over the 60 samples lies within 590.9 to 603.7 kHz (-1.51 to +0.62 %).

At fast with I_o at 1.35 of nominal and iout held at 0.6 V, the output cascode has about -4 mV of saturation margin at the lowest output current (design review row R1), so the output compliance holds at slow and typical and not yet at fast.
