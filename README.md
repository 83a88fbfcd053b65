# Sieve-lock

Sieve-lock is a self-calibrating class-A log-domain band-pass filter for SKY130, centred at 600 kHz with a Q of 2 and unity current gain at f0. It selects the carrier in the bio-impedance receive channel of a wearable patch. The filter is synthesised by the ELIN method from subthreshold nfet_01v8 exponential transconductors on cap_mim_m3_1 capacitors. A 6-bit current DAC sets the tuning current I_o from a PTAT reference, and at start-up a successive-approximation loop injects a 600 kHz stepped sine, reads the phase of a copy of the output with a StrongARM latch and sets the code. The calibration path is then switched off.

```
          tone (8 steps)                 readout copy (cascoded) -> res_high_po load -> samplers -> StrongARM --+
               |                                     ^                                                          |
 iin --->+---->+--> compressor --v0--> lossy integ. (C1) --v1--> expander --> iout                              |
         |                               ^   |   ^                                                              |
  bias I_o                               |   v   |                                                              v
                                         lossless integ. (C2) <-v1                              clk --> cal_ctrl (SAR)
                                             v2                                                                 |
 iref --> DAC 0.65..1.35 --> I_o --> bias: mirrors and vref --> every filter current  <---------- code[5:0] ---+
```

The analog IP is `cells/sieve_lock.spice`, one hand-written SPICE subcircuit a block under `cells/`, and the filter core is drawn by `layout/core.tcl` (doc/core_layout.png). The calibration logic is `rtl/cal_ctrl.sv`, synthesisable SystemVerilog, which the benches run beside the analog top in ngspice through d_cosim and Icarus Verilog. The datasheet is `doc/datasheet.rst`, and the design review table is `doc/design_review.rst`.

## Results

The filter core (compressor, both integrators and expander with C1 and C2) is drawn in `layout/core.tcl` and signed off in its own configuration, `signoff/core.toml` (SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matched, pex, 62,866 um2, both planted faults caught). Its row core_q, the Q of the extracted core at the code that puts its gain peak nearest 600 kHz, reads 1.958 to 1.991 over tt, slow and fast. Every whole-circuit figure below comes from the extracted core with the DAC, bias, tone, readout and latch as schematics. Note that signoff's own table labels the rows of this configuration "on the schematic", because the configuration is of kind models, while the core it simulates is the project's extraction (`build/signoff/sieve_lock/netlists/core.spice` opens with "core, extracted by the project").

The figures come from the whole `signoff run` of both configurations in a clean-clone run of `.ci/run` on commit ca89374, except the mismatch entries at slow and fast, which come from `make mismatch-corners` on the same commit (20 samples of tune at each corner). Every row is met and both verdicts are SIGNOFF PASS. The dynamic range is a stretch row, printed and not met. `signoff/pending` lists the parts not built yet (the DAC's and the latch's own drawn configurations, and the balanced core's splitter and fold) and the THD rows that the crossings configuration misses.

| row | specification | tt | slow | fast | mismatch |
|---|---|---|---|---|---|
| f0, calibrated | 576 to 624 kHz | 594.9 | 597.3 | 600.1 | tt 592.1 to 599.7, slow 590.9 to 599.3, fast 594.5 to 603.7 (20 each) |
| calibrated code | 1 to 62 | 28 | 52 | 9 | tt 23 to 34, slow 44 to 59, fast 5 to 13 |
| Q | 1.7 to 2.3 | 1.985 | 1.958 | 1.990 | tt 1.824 to 2.142, slow 1.788 to 2.133, fast 1.839 to 2.125, all inside |
| gain at f0 | -1 to +1 dB | +0.22 | -0.01 | +0.12 | tt -0.12 to +0.86, slow -0.39 to +0.70, fast -0.19 to +0.67 |
| THD, 0.5 uA peak at 600 kHz | 1 % at most | 0.58 | 0.64 | 0.83 | |
| noise, 300 kHz to 1.2 MHz, input-referred | 3 nA rms at most | 2.67 | 2.58 | | |
| dynamic range (stretch) | 46 dB at least | 44.2 (not met) | 45.1 (not met) | | |
| calibration time | 80 us at most | 48.75 | 48.75 | 48.75 | |
| supply current after calibration | 20 uA at most | 17.30 | | | |
| least phase margin of the local loops | 45 deg at least | 59.47 | 50.34 | 57.16 | |
| start-up from zero state, 5 us supply ramp | 20 us at most | 11.2 | 15.2 | 8.8 | |
| model f0 against transistors, codes 8 to 56 | 2 % at most | 0.29 | 0.12 | 0.79 | |
| model f0 drift over 10 C either side (reported) | | 0.01 | 0.21 | 0.63 | |
| logic bench failures, unknown bits after reset | 0, 0 | 0, 0 | | | |
| setup and hold slack at slow and fast, routing violations | 0 ns or more, 0 | 59.52 ns, 0.301 ns, 0 | | | |

THD is met at the three corners through the expander's loop capacitor, 27 x 27 um, switched in while the calibration path is off to give the expander's source-node loop its margin. Its current draws from the reference device a second harmonic nearly opposite the core's own (failure note Source-node loops under 45 deg) and takes 0.4 to 0.5 dB off the output, which the expander's output device, 11 units against its reference's 10, makes up, so iout carries 1.1 I_o. `make crossings` runs the whole circuit at the three corners and seven crossings of supply, temperature and passives (corners record, section Whole circuit at the crossings). There the gain lies within -0.35 to +0.55 dB and every loop keeps 48.85 deg or more, and THD is met except at the three cold or low-capacitance crossings, where the calibrated I_o is about 0.76 uA and THD reads 1.22 to 1.32 % (1.51 to 1.84 % with no source capacitance). Those two rows stand in `signoff/pending` (failure note Gain and distortion at the crossings). The supply figure is 17.22 uA of analog current from the transient plus an OpenSTA estimate of 0.077 uA for the logic with its clock gate closed. The model is compared with the transistors at six codes at which none of its parameters is set. That clean-clone run of `.ci/run` took 25.1 minutes on 8 cores, within the aim of 30, with nothing else simulating beside it. An earlier run with the same calibration decks took 38.0 minutes, so the time depends on the machine (failure note Extracted core too slow to simulate).

## Tools

The project needs these tools, which the `chip` machine provides: ngspice 45 with its XSPICE d_cosim, OSDI and Icarus Verilog's `ivlng` library, OpenVAF, Icarus Verilog 13, Yosys with read_slang, OpenSTA (`sta`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (sky130hd), Magic 8.3 with the kit's magicrc, Netgen, KLayout, tclsh 8.6, GNU make, and the SKY130 PDK under `$PDK_ROOT` (sky130A). `make plots` also needs gnuplot (Debian's gnuplot-nox), which CI does not use. Sign-off is the machine's `signoff` command, which the project uses as it is. Its last line is the verdict, and only SIGNOFF PASS is signed off.

## Use

| command | does |
|---|---|
| `make tune` | runs the calibration from power-up at one of the specification's corners (`CORNER=tt`, `slow` or `fast`, passives included) through `signoff sim`, and prints the code, f0, Q, gain and the other tune figures |
| `make layout` | draws the core into build/layout/ with Magic, extracts it and merges its parallel fingers into the netlist that the benches simulate |
| `make layout-png` | redraws doc/core_layout.png from the built GDS |
| `make plots` | redraws the datasheet's curves (doc/response.png, f0_code.png, calibration.png, thd.png, noise.png) at the codes of a sign-off run (`SIGNOFF_RUN=build/signoff/sieve_lock` by default) |
| `make flow` | runs cal_ctrl through the stock OpenROAD flow into build/flow and prints its slacks and routing violations |
| `make records` | the model's records, outside CI (doc/records.rst) |
| `make test` | the test command: builds everything, runs the project's own tests, runs `signoff run` whole on signoff/core.toml and signoff/sieve_lock.toml and prints `signoff/pending` |
| `make review` | the block benches of the design review's findings |
| `make mismatch-corners` | 20 mismatch samples of the tune bench at slow and fast, outside CI |
| `make crossings` | the whole circuit at the three corners and seven crossings, judged by the rows of `benches/crossings/filter_crossings.toml`, outside CI |

The crossings of the specification's ranges run outside CI through `benches/crossings/crossings.toml` (calibration path), `benches/crossings/core_crossings.toml` (core), `benches/crossings/lock_crossings.toml` (lock error) and `benches/crossings/filter_crossings.toml` (whole circuit), and are recorded in doc/corners.rst.

`.ci/run` installs what is missing and calls `make test`.
