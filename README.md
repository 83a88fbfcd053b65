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

Every figure below comes from the schematic (no block is drawn yet), with junction areas and estimated wire loads, at the typical corner (tt, 1.8 V, 27 C). Each names the run that made it.

| figure | value | limit | run |
|---|---|---|---|
| calibrated code | see below | 1 to 62 | `make tune` (tune bench) |

The table is filled from `build/signoff/sieve_lock/spec/table.md` after a whole sign-off run; the rows not met and the parts not built yet are listed in `signoff/pending`.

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
