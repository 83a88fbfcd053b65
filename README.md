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

The analog IP is `cells/sieve_lock.spice`, one hand-written SPICE subcircuit a block under `cells/`. The calibration logic is `rtl/cal_ctrl.sv`, synthesisable SystemVerilog, which the benches run beside the analog top in ngspice through d_cosim and Icarus Verilog. The datasheet is `doc/datasheet.rst`, and the design review table is `doc/design_review.rst`.

## Results

Every figure below comes from the schematic (no block is drawn yet), with junction areas and estimated wire loads, and was made by `signoff run signoff/sieve_lock.toml` (the tune, loop, startup and carrier benches at tt, slow and fast, with 20 mismatch samples at tt) and the linearity and noise benches, all in that run. The rows not met and the parts not built yet are listed in `signoff/pending`, so the verdict is not SIGNOFF PASS.

| row | specification | tt | slow | fast | mismatch (20 at tt) |
|---|---|---|---|---|---|
| f0, calibrated | 576 to 624 kHz | 597.7 | 586.9 | 595.7 | 588.1 to 605.7 |
| calibrated code | 1 to 62 | 29 | 63 | 4 | 22 to 34 |
| f0 before calibration (code 32) | reported | +2.8 % | -24.5 % | +41.2 % | |
| Q | 1.7 to 2.3 | 2.15 | 2.04 | 2.3006 (not met) | 1.91 to 2.54 (not met) |
| gain at f0 | -1 to +1 dB | -0.13 | -2.34 (not met) | +1.25 (not met) | |
| THD, 0.5 uA peak | 1 % at most | 3.63 (not met) | 2.80 (not met) | 5.99 (not met) | |
| noise, 300 kHz to 1.2 MHz, input-referred | 3 nA rms at most | 2.83 | 3.24 (not met) | | |
| dynamic range (stretch) | 46 dB at least | 31.5 | 31.9 | | |
| calibration time | 80 us at most | 48.75 | 48.75 | 48.75 | |
| supply current after calibration | 20 uA at most | 16.96 | | | |
| function (locked) | 1 | 1 | 0 (not met) | 1 | all 1 |
| least phase margin of the local loops | 45 deg at least | 49.1 | 48.8 | 49.0 | |
| start-up from zero state | 20 us at most | 15.9 | 13.1 | 10.3 | |
| lock with a 0.5 uA carrier at iin | 1 | 1 | | | |

The supply figure is 16.89 uA of analog current from the transient plus an OpenSTA estimate of 0.077 uA for the logic with its clock gate closed.

## Tools

The project needs these tools, which the `chip` machine provides: ngspice 45 with its XSPICE d_cosim and Icarus Verilog's `ivlng` library, Icarus Verilog 13, Yosys with read_slang, OpenSTA (`sta`), tclsh 8.6, GNU make, and the SKY130 PDK under `$PDK_ROOT` (sky130A). Sign-off is the machine's `signoff` command, which the project uses as it is. Its last line is the verdict, and only SIGNOFF PASS is signed off.

## Use

| command | does |
|---|---|
| `make tune` | runs the calibration from power-up at typical (or `CORNER=slow`, `CORNER=fast`) and prints the code, f0, Q, gain and the other tune figures |
| `make test` | the test command: builds everything, runs the project's own tests, runs `signoff run signoff/sieve_lock.toml` whole and prints `signoff/pending` |
| `make review` | the block benches of the design review's findings |
| `make mismatch-corners` | 20 mismatch samples of the tune bench at slow and fast, outside CI |

`.ci/run` installs what is missing and calls `make test`.
