Term cascodes squeezed at the slow corner
=========================================

At slow, code 63, the nfet cascodes under the positive-term mirrors (xposc of the lossy integrator, xinc of the lossless one) kept 10 to 18 mV of saturation margin (core margins testbench, schematic and extracted).

Cause
-----

The stack from vdd is the mirror diode's source-gate voltage, the nfet cascode and the term device down to the source node. The cascode gate vcasc comes from an nfet replica in the bias block, so it rises at slow and cold with the nfet threshold, while the mirror's source-gate voltage grows with the pfet threshold. Levels in the extracted core at each corner's calibrated code (state admittance testbench):

========  ======  ========  ==========  ==========  ==========  ==========
corner    code    vcasc     pos         posc        drn         src
========  ======  ========  ==========  ==========  ==========  ==========
tt        32      1.112     0.870       0.476       0.555       0.220
slow      58      1.222     0.599       0.523       0.603       0.200
fast      12      0.995     1.153       0.423       0.504       0.245
========  ======  ========  ==========  ==========  ==========  ==========

The term devices below the cascodes kept 280 mV at slow, so the room is there but on the wrong side. Lowering vcasc is not a cure: the term drains already sit 80 mV below the reference device's drain drn at every corner, and the gain falls by about 1 dB for each 100 mV that they drop further (see the note on excess Q). The expander's xoutc and the compressor's xcasc share vcasc and are short of room at slow for the same reason.

Fix
---

Both positive-term mirrors are wider at the same length (lossy pair w = 96 um, lossless pair w = 64 um, l = 0.5 um), so they run deeper in weak inversion and their source-gate voltage is n U_T ln 4 and n U_T ln 8 smaller. Least margins at slow, code 63, input at rest and at +/-0.5 uA, iout held at 0.6 V (core margins testbench, schematic):

=====================  ===========  ===========
device                 before       after
=====================  ===========  ===========
lossy xposc            10.3 mV      82.6 mV
lossless xinc          10.2 mV      115.0 mV
bias, least (xlift)    60.3 mV      60.3 mV
expander xoutc         -1.8 mV      -1.8 mV
compressor xcasc       16.5 mV      16.5 mV
=====================  ===========  ===========

A cascode gate for the mirror cascodes taken from the top of the stack would track the pfet threshold by itself, but it needs a bias net of its own into the core, and the cascodes whose drains sit at v1 and v2 (xstatec, xcasc) cannot share it.
