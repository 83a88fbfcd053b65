Integrator held at the rail by its own source node
==================================================

Each integrator's source node is held by a flipped follower: the reference device (gate on the state) keeps I_o, and the sink (gate on drn) takes the rest of the source current. A sink in weak inversion keeps drn and the loop error small, but it can carry almost any current, and a second operating point then appears.

Collapsed v2
------------

With weak-inversion sinks (w = 30 and 60 um, l = 0.5 um) and no guard, the operating point at typical, code 29, had v2 at 13 mV, src of the lossless integrator at 3 mV and 41 uA in its sink (schematic, held-code deck). The THD deck at that point read 2.95 %, because the lossless state no longer integrated.

When v2 collapses, xref turns off, drn rises to vdd and the sink pulls src to vss. xin and xbal then run far out of weak inversion (20 uA each), the positive-term mirror saturates, and xbal sinks everything the mirror delivers, so v2 stays at the rail. A narrow sink (w = 1 um, l = 2 um, the first cut) cannot reach that state but leaves the loop gain at 4 to 6 at 600 kHz (see the note on the source-node loops).

An nfet from vdd to the state with its gate on drn (w = 2 um) freed the state at first, but with the cascoded positive-term mirror the start-up deck at typical still ended with v2 at 0.38 V and 245 uA of supply current, and a ten-times wider one ended at 0.46 V. The latch current simply grew with the device meant to break it.

Fix: each integrator's sink has a series nfet on vbn (xlim), which caps the sink near 40 I_o (lossy) and 16 I_o (lossless) and sits in triode at 14 to 20 mV in normal operation. On the extracted core these limits clipped after start-up and kept a limit cycle, and they are now near 60 I_o and 24 I_o (see the note on the limit cycle after start-up on the extracted core). The currents of the collapsed state then stay near weak inversion, where the ratio of xin to xbal follows e^((v1 - vref)/n U_T) and v2 is pushed back up.

High v2
-------

With the limit in place, the THD deck's transient at typical, code 29, started from a second operating point with v2 at 1.05 V and v1 at 0.17 V, and its output carried 0.1 nA (THD 32 %). Far above vref, v2 turns both lossless terms off, nothing pulls it back, and xstate in the lossy integrator (gate on v2) holds v1 at its source node.

Fix: xrelease (w = 0.42 um, l = 4 um) pulls v2 down with its gate on the lossless source node, which rises with v2. At the operating point src sits near 0.2 V and xrelease is off.

Check
-----

Start-up from zero state, whole circuit at code 32, startup testbench, schematic:

========  ============  =====================  ===============
corner    settle (us)   output current (uA)    I_o (uA)
========  ============  =====================  ===============
tt        13.8          1.004                  1.006
slow      18.9          0.768                  0.775
fast      10.3          1.347                  1.349
========  ============  =====================  ===============

Before the drain cascodes the output at typical settled 10 % below I_o, from drain-induced barrier lowering between the lossless terms. The slow corner leaves 1.1 us to the specification's 20 us.
