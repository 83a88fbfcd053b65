.subckt integ_lossless vdd vss v1 v2 vref vbp vcasc vbn

* reference side, held at i_o
xload drn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the vbp diode
xref drn v2 src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=200.58 ps=200.58 ; unit exponential device

* source-node loop
xsink src drn lim vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; weak inversion at 3 i_o
xcomp drn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; with the drain's wiring the dominant pole; at 4 x 4 um, and at 6 x 6 um with the wider limit and mirror at fast, code 0 and 0.3 of bias, the extracted loop gain stays near 1 up to 1 GHz

* sink current limit, near 48 i_o
* Without it a collapsed v2 latches: src at vss, xbal sinking all that the mirror gives.
* At 16 i_o, and at 24 i_o once the mirrors grew, the extracted core clipped here after
* start-up and kept a limit cycle.
xlim lim vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* release of a high v2
* Far above vref, v2 turns both terms off and nothing pulls it back, while xstate in the lossy
* integrator holds v1 at its source node. src then rises with v2 and xrelease brings v2 down.
* At the operating point src sits near 0.2 v and xrelease leaks under 1e-4 of i_o.
xrelease v2 src vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* terms into c2
xin inc v1 src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=200.58 ps=200.58 ; +i_o e^((v1-v2)/n ut)
xinc pos vcasc inc vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same drain voltage as xbal, so v1 rests exactly at vref
xbal bald vref src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=200.58 ps=200.58 ; -i_o e^((vref-v2)/n ut), keeps the integrator lossless
xcasc v2 vcasc bald vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; keeps the swing of v2 off vref and off the ratio

* positive term mirrored onto c2, cascoded so that its gain is exactly one
* An offset in this mirror moves the balance of v2, so v1 settles off vref and Q and f0 follow
* the root of the mirror's gain. The pair is wide for matching and, deeper in weak inversion,
* leaves xinc about 100 mv more at slow. Its pole lags the input term by about 2 deg more,
* which the lossy integrator's loss takes up.
xpdiode pd pos vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xpcd pos vbp pd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout po pos vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xpco v2 vbp po vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* c2, half of c1
xc2a v2 vss sky130_fd_pr__cap_mim_m3_1 w=26.55 l=26.55
xc2b v2 vss sky130_fd_pr__cap_mim_m3_1 w=26.55 l=26.55
xc2c v2 vss sky130_fd_pr__cap_mim_m3_1 w=26.55 l=26.55
xc2d v2 vss sky130_fd_pr__cap_mim_m3_1 w=26.55 l=26.55

* estimated wire loads
cw1 src vss 180f
cw2 drn vss 110f
cw3 pos vss 40f
cw4 inc vss 60f
cw5 bald vss 60f

.ends integ_lossless
