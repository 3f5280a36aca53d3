* dco_cell: forward gate, turn gate and return gate of one coarse tap

.subckt dco_cell fin fout rin rout th vdd vss

* inverted tap line
Xin thb th vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static line, minimum
Xip thb th vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static line, minimum

* forward gate, passes while th is high
Xfn1 fout fin fx vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ ring input next to the output
Xfn2 fx th vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ stack
Xfp1 fout fin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring input next to the output
Xfp2 fout th vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up

* turn gate, sends the forward edge back while th is low
Xtn1 turn fin tx vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72 $ small, loads the forward node
Xtn2 tx thb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 $ stack
Xtp1 turn fin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, loads the forward node
Xtp2 turn thb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parallel pull-up

* return gate
Xrn1 rout rin rx vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ return edge next to the output
Xrn2 rx turn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ stack
Xrp1 rout rin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ return edge next to the output
Xrp2 rout turn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up

cw_f fout vss 1f $ wire estimate, forward node
cw_r rout vss 1f $ wire estimate, return node

.ends dco_cell
