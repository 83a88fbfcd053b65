.subckt integ_lossy vdd vss v0 v1 v2 vref vbp vbn vcasc

* reference side, held at i_o
xload drn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the vbp diode
xref drn v1 src vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40 ad=58 as=58 pd=400.58 ps=400.58 ; exponential device, two units wide like every term of this group

* source-node loop
xsink src drn lim vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; weak inversion at 6 i_o, so drn moves little and xcomp draws little from xref
xcomp drn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; with the drain's wiring, about 0.13 pF on extraction, the dominant pole

* sink current limit
* A wide sink can pull src to vss when a state collapses, and the terms then run far out of
* weak inversion and hold the state at the rail. xlim caps the sink near 120 i_o and sits
* in triode, a few millivolts, in normal operation. At 40 i_o, and at 60 i_o once the mirrors
* and the loss grew, the extracted core clipped here after start-up and kept a limit cycle.
xlim lim vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* terms into c1
* The cascodes hold the drains of xin, xbal and xstate at one voltage, near that of xref, so
* drain-induced barrier lowering cannot move their ratios.
* The loop's excess phase at 600 khz, about 5 deg from the lossless mirror, the state cascode,
* the source-node loop and the gates on the lossless source node, lowers 1/q by that angle in
* radians. xloss is therefore 1.175 i_o, which sets the loss to about 1 + q theta, and xbal
* carries the 0.1 i_o beside the state term's 2 i_o in whole units, so v1 rests about 0.3 mv
* above vref. xin is 1.1 i_o, which brings the gain at f0 back to one against the
* compressor's dc offset on v0 (v0 sits about 2.6 mv below vref). The angle is a ratio of
* capacitances at a calibrated i_o.
* Every exponential device here is two units wide. At half the current density the kit
* model's ln-slope falls about a fifth less over a decade of current, and these devices
* are the largest part of the distortion (failure note Distortion of the drawn core by cause).
xin posc v0 src vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=44 ad=63.8 as=63.8 pd=440.58 ps=440.58 ; +1.1 i_o e^((v0-v1)/n ut)
xbal posc vref src vss sky130_fd_pr__nfet_01v8 w=420 l=0.5 nf=84 ad=121.8 as=121.8 pd=840.58 ps=840.58 ; +2.1 i_o e^((vref-v1)/n ut), balances the state term and the extra loss
xstate statec v2 src vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=80 ad=116 as=116 pd=800.58 ps=800.58 ; -2 i_o e^((v2-v1)/n ut)
xposc pos vcasc posc vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xstatec v1 vcasc statec vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloss v1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=8 ad=1.363 as=1.363 pd=9.98 ps=9.98 ; plain -1.175 i_o, 1.175 times xnbn

* positive terms mirrored onto c1, cascoded
* The cascodes hold both mirror drains at the same voltage. Without them the 60 mV between
* pos and v1 cost 3 % of mirror gain, which removed a tenth of the loss.
xpdiode pd pos vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; wide, deep in weak inversion, so pos leaves xposc room at slow
xpcd pos vbp pd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpout po pos vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58
xpco v1 vbp po vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* c1, about 11.4 pf of mim; extraction adds about 5 % of metal4 over each plate, and the total
* puts the calibrated codes near 28, 52 and 9 at tt, slow and fast, inside the dac's range by
* 3 sigma of mismatch at both ends (corners record, section Mismatch at slow and fast)
xc1a v1 vss sky130_fd_pr__cap_mim_m3_1 w=26.55 l=26.55
xc1b v1 vss sky130_fd_pr__cap_mim_m3_1 w=26.55 l=26.55
xc1c v1 vss sky130_fd_pr__cap_mim_m3_1 w=26.55 l=26.55
xc1d v1 vss sky130_fd_pr__cap_mim_m3_1 w=26.55 l=26.55
xc1e v1 vss sky130_fd_pr__cap_mim_m3_1 w=26.55 l=26.55
xc1f v1 vss sky130_fd_pr__cap_mim_m3_1 w=26.55 l=26.55
xc1g v1 vss sky130_fd_pr__cap_mim_m3_1 w=26.55 l=26.55
xc1h v1 vss sky130_fd_pr__cap_mim_m3_1 w=26.55 l=26.55

* estimated wire loads; src, statec and posc as the extraction of the two-row drawing reads them
cw1 src vss 630f
cw2 drn vss 140f
cw3 statec vss 210f
cw4 posc vss 260f
cw5 pos vss 70f

.ends integ_lossy
