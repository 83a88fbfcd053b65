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

The filter core (compressor, both integrators and expander with C1 and C2) is drawn in `layout/core.tcl` and signed off in its own configuration, `signoff/core.toml` (SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matched, 47,313 um2). Every whole-circuit figure below comes from the extracted core with the DAC, bias, tone, readout and latch as schematics, and was made by `signoff run signoff/sieve_lock.toml` in one run of `.ci/run` on a clean clone (the tune, loop, startup and carrier benches at tt, slow and fast, 20 mismatch samples at tt, and the linearity and noise benches, all in that run). That run listed f0_mismatch, noise, stability and startup as failing before they were added to `signoff/pending`, so it ended SIGNOFF FAIL. The rows not met and the parts not built yet are listed in `signoff/pending`, so the verdict is not SIGNOFF PASS.

| row | specification | tt | slow | fast | mismatch (20 at tt) |
|---|---|---|---|---|---|
| f0, calibrated | 576 to 624 kHz | 608.9 | 613.3 | 609.3 | 444.5 to 652.1 (4 outside, not met) |
| calibrated code | 1 to 62 | 32 | 58 | 11 | 0 to 42 |
| f0 before calibration (code 32) | reported | +1.5 % | -19.7 % | +30.6 % | |
| Q | 1.7 to 2.3 | 2.205 | 2.206 | 2.212 | 1.92 to 2.55 (5 above, not met) |
| gain at f0 | -1 to +1 dB | +0.09 | +0.14 | -0.11 | -1.13 to +1.53 |
| THD, 0.5 uA peak | 1 % at most | 1.54 (not met) | 1.33 (not met) | 1.48 (not met) | |
| noise, 300 kHz to 1.2 MHz, input-referred | 3 nA rms at most | no value (nan, not met) | 2.82 | | |
| dynamic range (stretch) | 46 dB at least | no value | 40.0 | | |
| calibration time | 80 us at most | 48.75 | 48.75 | 48.75 | |
| supply current after calibration | 20 uA at most | 17.48 | | | |
| function (locked) | 1 | 1 | 1 | 1 | |
| least phase margin of the local loops | 45 deg at least | no value (not met) | no value | no value | |
| start-up from zero state | 20 us at most | 57.8 (not met) | 21.9 (not met) | 10.4 | |
| lock with a 0.5 uA carrier at iin | 1 | 1 | | | |

The supply figure is 17.40 uA of analog current from the transient plus an OpenSTA estimate of 0.077 uA for the logic with its clock gate closed. The run took 63.5 minutes on 8 cores. In it the .noise total at tt reads nan from the lossless integrator's loop load, the loop bench finds no unity crossing of the lossy integrator's loop at code 0, and 4 of the 20 mismatch samples lock off frequency because the first decision of the search comes before the circuit has settled (failure note Mismatch samples locked far from 600 kHz).

The core's own row, core_q, is the Q of the extracted core at the code that puts its gain peak nearest 600 kHz: 2.205 (tt, code 31), 2.206 (slow, code 55) and 2.213 (fast, code 10), from `signoff run signoff/core.toml`.

## Tools

The project needs these tools, which the `chip` machine provides: ngspice 45 with its XSPICE d_cosim and Icarus Verilog's `ivlng` library, Icarus Verilog 13, Yosys with read_slang, OpenSTA (`sta`), Magic 8.3 with the kit's magicrc, Netgen, KLayout, tclsh 8.6, GNU make, and the SKY130 PDK under `$PDK_ROOT` (sky130A). Sign-off is the machine's `signoff` command, which the project uses as it is. Its last line is the verdict, and only SIGNOFF PASS is signed off.

## Use

| command | does |
|---|---|
| `make tune` | runs the calibration from power-up at one of the specification's corners (`CORNER=tt`, `slow` or `fast`, passives included) through `signoff sim`, and prints the code, f0, Q, gain and the other tune figures |
| `make layout` | draws the core into build/layout/ with Magic, extracts it and merges its parallel fingers into the netlist that the benches simulate |
| `make layout-png` | redraws doc/core_layout.png from the built GDS |
| `make test` | the test command: builds everything, runs the project's own tests, runs `signoff run` whole on signoff/core.toml and signoff/sieve_lock.toml and prints `signoff/pending` |
| `make review` | the block benches of the design review's findings |
| `make mismatch-corners` | 20 mismatch samples of the tune bench at slow and fast, outside CI |

The crossings of the specification's ranges run outside CI through `benches/crossings/crossings.toml` (calibration path) and `benches/crossings/core_crossings.toml` (core), and are recorded in doc/corners.rst.

`.ci/run` installs what is missing and calls `make test`.
