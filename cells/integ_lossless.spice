.subckt integ_lossless vdd vss v1 v2 vref vbp vcasc

* reference side, held at i_o
xload drn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the vbp diode
xref drn v2 src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 ; unit exponential device

* source-node loop
xsink src drn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow and long: a wide sink lets a collapsed v2 latch at the rail
xcomp drn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; dominant pole of the loop

* terms into c2
xin pos v1 src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 ; +i_o e^((v1-v2)/n ut)
xbal bald vref src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 ; -i_o e^((vref-v2)/n ut), keeps the integrator lossless
xcasc v2 vcasc bald vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; keeps the drain swing off vref through cgd

* positive term mirrored onto c2
xpdiode pos pos vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small, so the mirror pole stays far above f0
xpout v2 pos vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xpdiode

* c2, half of c1
xc2a v2 vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc2b v2 vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc2c v2 vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc2d v2 vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3

* estimated wire loads
cw1 v2 vss 30f
cw2 src vss 15f
cw3 pos vss 10f
cw4 drn vss 5f
cw5 bald vss 5f
.ends integ_lossless
