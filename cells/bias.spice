.subckt bias vdd vss vbp vref vbn vcasc itone

* i_o from the dac
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; every pfet source in the filter copies this diode
xvbpcap vbp vss sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8 ; 5 pf, filters the dac's noise above 250 khz, where it would reach every current

* vref, on a raised source
xpref vref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 i_o halves the impedance of vref
xref vref vref sref vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40 ad=58 as=58 pd=400.58 ps=400.58 ; two units as a diode at 2 i_o, in the 5 um fingers of the drawn units so that its vgs is theirs
xlift sref vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong inversion, lifts sref about 0.25 v

* vref bypass, 10 pf
xbypass1 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; the states' source nodes couple into vref through every balancing gate, so q rises as this shrinks
xbypass2 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xbypass3 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xbypass4 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* nfet sink bias
xpbn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to the plain sink in integ_lossy, long for matching

* cascode bias
xpc vcasc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of i_o
xc2 vcasc vcasc cmid vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; replica of the core cascodes
xc1 cmid cmid vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion, puts the cascoded drains near the level of drn

* tone current
xptone itone vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; i_o for the tone, which cuts it when off

* estimated wire loads
cw1 vbp vss 60f
cw2 vref vss 40f
cw3 vbn vss 10f
cw4 vcasc vss 5f
.ends bias
