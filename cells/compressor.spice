.subckt compressor vdd vss iin v0 vref vbp vcasc en

* class-a input bias
xbias v0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the vbp diode, long for output resistance

* input switch, open while calibrating
* A carrier already running at iin would add to the tone and move the measured phase,
* so the external input is cut off while en is high and the tone alone drives v0.
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpassn iin enb v0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a few kohm in series with a current input
xpassp iin en v0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* log pair
xin v0 v0 src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=200.58 ps=200.58 ; diode, v0 = vref + n ut ln(x/io); w/l 200 keeps 1 ua near weak inversion
xref refd vref src vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=200.58 ps=200.58 ; matched to xin, held at i_o
xcasc drn vcasc refd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps the drain swing off vref through cgd, and narrow so that refd sits low enough for its margin at slow
xload drn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; i_o into the reference side

* source-node loop
xsink src drn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion, so drn moves little and xcomp draws little from xref
xcomp comp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; dominant pole; the second is at v0, so this loop needs more than the others
xnull drn vdd comp vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 28 to 44 kohm in triode over the corners, a zero near the v0 pole at 1.7 times bias

.ends compressor
