Distortion at the compressor and the output
===========================================

The core's THD at 600 kHz, 0.5 uA peak, is the vector sum of several causes of similar size. Each was located by one change at a time on the THD vector bench of the core blocks, which runs the distortion transient at a held code from a calibrated state and prints the second and third harmonics with their phases. A phase is taken against n times the fundamental's, so that vectors from different decks can be added and subtracted. Ideal elements in these decks are simulation-only and are named so in each deck.

Schematic, typical, code 27, from the calibrated state of the netlist before the changes below:

=================================================================  ========  =============  =============
netlist                                                            THD (%)   HD2 (%, deg)   HD3 (%, deg)
=================================================================  ========  =============  =============
as drawn                                                           1.53      1.51 at 122    0.23 at 75
bench source capacitance cancelled (negative 0.5 pF at iin)        1.20      1.14 at 146    0.36 at 87
vref held by an ideal source                                       1.86      1.86 at 106    0.09 at 81
next stage replaced by a source at 0.87 V                          1.41      1.40 at 116    0.19 at 77
next stage replaced by a source at 0.60 V                          1.37      1.36 at 114    0.16 at 77
=================================================================  ========  =============  =============

The source capacitance adds HD2 of 0.66 % at 77 deg, the charge current of the 0.5 pF source taken out of the log diode's current. The remainder, 1.14 % at 146 deg, lies mostly in the integrators. vref adds 0.58 % at 240 deg, nearly opposite the rest, so a vref of lower impedance would raise THD. The vref branch, its diode current and its 10 pF bypass are kept as they are. The next stage moved THD by 0.12 % between the bench's pfet diode and a held iout.

Output stage
------------

xoutc sat on vcasc, an nfet replica that rises at slow and cold, so outd sat near 0.52 V and the cascode had no margin with iout at 0.6 V. xoutc now has its own bias, ocas, made from about I_o / 10 in xocr, a diode at xoutc's density, over xobot, which shares the gate and runs in triode at an eightieth of xocr's w/l. outd then sits about n U_T ln 80 above the expander's src. xoutc shrank from 40 um to 10 um to cut its drain capacitance, since the iout swing across it is not linear in the current.

Schematic, typical, code 27, with the output stage changed (first cut, with outd n U_T ln 50 above src and a cascode on xref as well):

============================  ========  =============  =============
iout                          THD (%)   HD2 (%, deg)   HD3 (%, deg)
============================  ========  =============  =============
bench's pfet diode            1.40      1.39 at 113    0.15 at 75
held at 0.60 V                1.38      1.37 at 111    0.14 at 75
held at 0.75 V                1.38      1.37 at 111    0.14 at 75
held at 0.90 V                1.38      1.37 at 111    0.14 at 75
============================  ========  =============  =============

Drain-induced barrier lowering moves a unit at l = 0.5 um by about 2.9 % of current per 100 mV, so the first cut put a cascode xrefc on xref with the same bias, to hold refd at outd. That took the drain capacitance of xref off the expander's loop node, and the loop bench at slow read 16 deg (code 63, input at bias, input switch closed). A loop capacitor of 16 x 16 um or 22 x 22 um instead of 6 x 6 um gave 52 or 60 deg, and coupling ocas to src instead of vss gave 31 deg. With the larger capacitor, though, the tune bench locked at code 29 and 619.3 kHz against code 27 and 606.1 kHz before, since the readout copy shares the expander's source node. The cascode was removed and outd raised from n U_T ln 50 to n U_T ln 80 above src, within about 0.1 V of xref's drain, which costs about 0.4 dB of gain (tune bench, typical: -0.57 dB against -0.17 dB, both at code 27 and 606.1 kHz).

Schematic, typical, code 27, final output stage:

============================  ========  =============  =============
iout                          THD (%)   HD2 (%, deg)   HD3 (%, deg)
============================  ========  =============  =============
bench's pfet diode            1.32      1.31 at 112    0.15 at 78
held at 0.60 V                1.30      1.29 at 109    0.14 at 79
held at 0.75 V                1.30      1.29 at 110    0.14 at 79
held at 0.90 V                1.30      1.29 at 110    0.14 at 79
============================  ========  =============  =============

The core margins bench at slow, code 63, input at 1.48 times bias and iout held at 0.6 V reads 208 mV on xout and 111 mV on xoutc. The compressor's reference cascode xcasc narrowed from 10 um to 2 um so that refd sits lower, and reads 63 mV there and 68 mV with input at 0.52 times bias.

Result
------

Linearity bench, schematic, calibrated code, before and after the output stage and the compressor's cascode:

========  ==================  ==================  =============  =============
corner    before              after               HD2 (%, deg)   HD3 (%, deg)
========  ==================  ==================  =============  =============
typical   1.53 % (code 27)    1.32 % (code 27)    1.31 at 112    0.15 at 78
slow      1.69 % (code 40)    1.39 % (code 40)    1.35 at 116    0.29 at 80
fast      --                  1.08 % (code 15)    1.08 at 108    0.07 at 72
fast (b)  1.48 % (code 7)     1.35 % (code 7)     1.35 at 106    0.08 at 86
========  ==================  ==================  =============  =============

(b) the sign-off's model headers, with the passives' corner parameters.

The remaining HD2 lies mostly in the integrators, and the compressor's source capacitance adds about 0.7 % at a phase within 70 deg of it.

Regulated input
---------------

The source capacitance and the gates on v0 take their charge current out of the log diode, about n U_T C dX/dt over X. A compressor whose summing node is held by its own loop removes this, and one was tried: the input current into the drain of the log device, a common-gate fold xfold carrying the class-A bias into the summing node, its drain (hold) integrated on a capacitor to the summing node through a resistor, and an lvt follower from hold to the log device's gate. The charge of the gates is then supplied by the follower, and that of the summing node only in proportion to its own small swing. The fraction of the signal lost to the summing node's capacitance is about ``1 / |1 + L|`` at the harmonic's frequency, where L is the loop gain.

Schematic, typical, code 27, held state (rows 4 and 5 also carry the output stage above). The least phase margin is from the loop bench's double injection at hold, at typical, over the cases tried (code 0 with input at 0.3 of bias, code 63 with input at 1.7 of bias, code 63 with the input open):

==  ==========================================================================  ========  =============  =============  =====================================
#   netlist                                                                     THD (%)   HD2 (%, deg)   HD3 (%, deg)   least margin (deg)
==  ==========================================================================  ========  =============  =============  =====================================
1   follower at I_o, 50 kohm and 1.5 pF, v0 about 0.08 V above vref             1.22      1.14 at 159    0.41 at 89     -67 (code 63, input open)
2   as 1 with 0.5 pF on v0                                                      --        --             --             5 (code 63, input open)
3   follower at 2 I_o, 100 kohm and 1.5 pF, 2 pF on v0                          2.34 (a)  --             --             46 (code 0, 0.3 of bias)
4   fold gate on vcasc (v0 at refd), follower at 2 I_o, 100 kohm and 1.5 pF,    1.37      1.26 at 162    0.50 at 88     19 (code 63, input open)
    0.5 pF switched onto v0 while calibrating
5   as 4 with a follower of w = 80 um, 15 kohm and 2 pF                         1.70      1.61 at 159    0.54 at 76     25 (code 63, 1.7 of bias)
6   as 4 with the follower at I_o, 50 kohm and 0.5 pF from hold to the gate     --        --             --             32 (code 63, 1.7 of bias)
==  ==========================================================================  ========  =============  =============  =====================================

(a) the linearity bench, calibrated at code 27.

No version met both a 45 deg margin over codes 0 and 63 and inputs of 0.3 to 1.7 times bias, and a lower THD than the diode. The loop's proportional path runs through the log device, so its crossing scales with the input current, by 5.7 times over that range. At the highest current the crossing must stay well below the follower's pole, about 2 I_o / U_T over the 0.35 pF on the gate net, and at 1.2 MHz the loop gain is then no larger than the diode's own, about 3. The integrating capacitor's current also passes through xfold and moves the summing node by its change of gate voltage, which the node's capacitance turns back into lost current. A follower pole high enough would need about 3 uA of follower bias, beyond the supply limit with the present 17.5 uA. The compressor keeps its log diode.
