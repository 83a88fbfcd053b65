.subckt integ_lossy vdd vss v0 v1 v2 vref vbp vbn

* reference side, held at i_o
xload drn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the vbp diode
xref drn v1 src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 ; unit exponential device

* source-node loop
xsink src drn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow and long: a wide sink lets a collapsed v1 latch at the rail
xcomp drn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; dominant pole of the loop

* terms into c1
xin pos v0 src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 ; +i_o e^((v0-v1)/n ut)
xbal pos vref src vss sky130_fd_pr__nfet_01v8 w=210 l=0.5 ad=60.9 as=60.9 pd=420.58 ps=420.58 ; +2.1 i_o e^((vref-v1)/n ut), balances the state term and adds 0.1 of loss against the loop's excess phase
xstate v1 v2 src vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 ; -2 i_o e^((v2-v1)/n ut)
xloss v1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=4 ad=0.64 as=0.64 pd=4.98 ps=4.98 ; plain -1.1 i_o, so the extra 0.1 balances at rest

* positive terms mirrored onto c1
xpdiode pos pos vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3.1 i_o, short to keep the input term's mirror pole high
xpout v1 pos vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matched to xpdiode

* c1, 12.1 pf of mim; the device gates on v1 bring it to the centred value for n of 1.5
xc1a v1 vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc1b v1 vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc1c v1 vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc1d v1 vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc1e v1 vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc1f v1 vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc1g v1 vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc1h v1 vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3

* estimated wire loads
cw1 v1 vss 40f
cw2 src vss 20f
cw3 pos vss 10f
cw4 drn vss 5f
.ends integ_lossy
