.subckt expander vdd vss v1 vref iout icopy vbp vcasc en

* reference side, held at i_o
xload drn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the vbp diode
xref drn vref src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=200.58 ps=200.58 ; unit exponential device

* source-node loop
xsink src drn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; weak inversion, carries the output and copy currents with a small gate swing
xcomp drn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; dominant pole of the loop

* output
xout outd v1 src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=200.58 ps=200.58 ; iout = i_o e^((v1-vref)/n ut)
xoutc iout vcasc outd vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide, so outd sits low and iout can too

* readout copy, cascoded
xcopy cmid v1 src vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=80 ad=116 as=116 pd=800.58 ps=800.58 ; four units, copy ratio 4
xcopyc icopy cgate cmid vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; screens the copy from the load

* cascode gate switch
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpassn cgate en vcasc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassp cgate enb vcasc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff cgate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy off at its cascode, so v1 sees the same gate load

.ends expander
