.subckt expander vdd vss v1 vref iout icopy vbp vcasc en

* reference side, held at i_o
xload drn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the vbp diode
xref drn vref src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=200.58 ps=200.58 ; unit exponential device

* source-node loop
xsink src drn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; weak inversion, carries the output and copy currents with a small gate swing
xcomp drn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; dominant pole of the loop

* loop capacitor added while the copy is off
* The copy's capacitance stays on src when its current stops, and the loop then needs more
* capacitance on drn. Added while calibrating, it would lag the copy and move the lock point,
* so it is switched in with enb. The switch's resistance puts a zero near the src pole.
xswitch drn enb extra vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xextra extra vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; its current, c n ut d/dt ln(i_o + iout), draws a second harmonic from xref that cancels most of the core's

* output
* The switched capacitor's current also comes out of xref partly in phase with the signal,
* which takes 0.4 to 0.5 db off the output, most at the hot crossings. xout is therefore
* eleven units against xref's ten, which centres the gain over the corners and crossings.
xout outd v1 src vss sky130_fd_pr__nfet_01v8 w=110 l=0.5 nf=22 ad=31.9 as=31.9 pd=220.58 ps=220.58 ; iout = 1.1 i_o e^((v1-vref)/n ut)
xoutc iout ocas outd vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; small drain capacitance, since the iout swing across it is not linear in the current

* output cascode bias
* xobot shares its gate with xocr and runs in triode, so outd sits about n ut ln 80
* above src. That leaves iout free down to 0.6 v at slow and keeps xout's drain within
* about 0.1 v of xref's, whose drain is the loop node.
xocp ocas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about i_o / 10
xocr ocas ocas omid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; xoutc's density
xobot omid ocas src vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; w/l an eightieth of xocr, and l = 16 um since the ss models return nan at l = 20 um
xocbyp ocas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; holds ocas against the outd swing through xoutc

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
