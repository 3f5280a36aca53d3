* clock_tree_load: the stated load of clk_out
* The trunk resistance is a kit met2 resistor (400 um of 1 um met2, about 50 ohm at tt), so it follows
* the corner. The kit has no device for a wire's own capacitance, so the two 40 fF halves of the trunk
* are plain capacitors, a fixed wire estimate. The 100 fF on each clkbuf_16 output stands for the tree
* beyond it and is a kit mim capacitor.

.subckt clock_tree_load in vdd_tree vss

* met2 trunk
Ctrunk_near in vss 40f
Rtrunk in far sky130_fd_pr__res_generic_m2 w=1 l=400
Ctrunk_far far vss 40f

* four clkbuf_16 on their own supply
Xbuf0 far vss vss vdd_tree vdd_tree leaf0 sky130_fd_sc_hd__clkbuf_16
Xbuf1 far vss vss vdd_tree vdd_tree leaf1 sky130_fd_sc_hd__clkbuf_16
Xbuf2 far vss vss vdd_tree vdd_tree leaf2 sky130_fd_sc_hd__clkbuf_16
Xbuf3 far vss vss vdd_tree vdd_tree leaf3 sky130_fd_sc_hd__clkbuf_16

* tree beyond each buffer, 100 fF
Xleaf0 leaf0 vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xleaf1 leaf1 vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xleaf2 leaf2 vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xleaf3 leaf3 vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

.ends clock_tree_load
