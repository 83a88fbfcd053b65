.subckt expander vdd vss v1 vref iout icopy vbp vcasc en

* reference side, held at i_o
xload drn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the vbp diode
xref drn vref src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 ; unit exponential device

* source-node loop
xsink src drn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide for gm, so src stays put while it absorbs the output and copy currents
xcomp drn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; dominant pole of the loop, 49 deg at typical

* output
xout outd v1 src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 ; iout = i_o e^((v1-vref)/n ut)
xoutc iout vcasc outd vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; output resistance

* readout copy, cascoded
xcopy cmid v1 src vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58 ; four units, copy ratio 4
xcopyc icopy cgate cmid vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; screens the copy from the load

* cascode gate switch
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpassn cgate en vcasc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassp cgate enb vcasc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff cgate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy off at its cascode, so v1 sees the same gate load

* estimated wire loads
cw1 iout vss 20f
cw2 icopy vss 10f
cw3 src vss 25f
cw4 drn vss 5f
cw5 cmid vss 10f
cw6 outd vss 5f
.ends expander
