.subckt readout vdd vss icopy vr vf sample_r sample_f en vbp

* enable
xen_inv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* i_o taken from vbp
* One copy of the vbp diode only, switched at its drain, so that vbp carries a fixed gate load
* and sees no charge from the switches.
xref_copy ref_top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the vbp diode
xref_switch ref_top en ref_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_diode ref_gate ref_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching, as the bias block's vbn diode
xref_clear ref_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_mirror source_gate ref_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dc of the copy, 4 i_o
* The sources are eight times the vbp diode's w/l, so that they saturate about 0.1 V from vdd
* where the vbp diode's own copies need 0.25 V. That headroom is what lets the full swing fit
* at ff, 1.62 V and 70 C with the passives high.
xsource_diode source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_clear source_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource1 icopy source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i_o each
xsource2 icopy source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 icopy source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 icopy source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load, signal only
* 176 kohm small-signal at typical, for 200 mV peak at ss, -10 C and passives low. The level,
* 0.608 vdd, splits the room at 1.62 V evenly between the sources and the copy cascode.
xupper vdd icopy vss sky130_fd_pr__res_high_po w=0.35 l=297.2
xlower icopy lower_end vss sky130_fd_pr__res_high_po w=0.35 l=461
xlower_switch lower_end en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sample drive
* Each sampler holds at its sample edge with no added delay. cal_ctrl puts that edge half a
* clock after the tone's crossing, and the tone's step weights set the phase at lock.
xrise_nand_p1 rise_b sample_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long pfets, the short ones leak
xrise_nand_p2 rise_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrise_nand_n1 rise_b sample_r rise_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, double width
xrise_nand_n2 rise_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrise_inv_p rise rise_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrise_inv_n rise rise_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xfall_nand_p1 fall_b sample_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfall_nand_p2 fall_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfall_nand_n1 fall_b sample_f fall_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfall_nand_n2 fall_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfall_inv_p fall fall_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfall_inv_n fall fall_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* samplers
* The switches are low-threshold devices because the load sits near 0.9 V at ss, 1.62 V and -10 C,
* where both standard devices of a transmission gate are below threshold. Off, each switch is
* held well beyond zero gate drive, so the low threshold adds no hold leakage. The pfets are
* long because a short one leaks nanoamperes into the hold capacitor at the fast corner.
xrise_sw_n vr rise icopy vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little load on the resistor
xrise_sw_p vr rise_b icopy vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrise_hold vr vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 5.4 ff beside the latch's input gate
xfall_sw_n vf fall icopy vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_sw_p vf fall_b icopy vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfall_hold vf vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* estimated wire loads
cw_icopy icopy vss 4f
cw_ref_gate ref_gate vss 1f
cw_source_gate source_gate vss 2f
cw_enb enb vss 1f
cw_vr vr vss 1f
cw_vf vf vss 1f
cw_rise rise vss 1f
cw_rise_b rise_b vss 1f
cw_fall fall vss 1f
cw_fall_b fall_b vss 1f

.ends readout
