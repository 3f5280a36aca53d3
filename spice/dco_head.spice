* dco_head: enable gate, fixed stages, clock taps and the far end of the ring

.subckt dco_head en bank fwd ret fend rend ck_div ck_out vdd vss

* enable gate, closes the ring and drives the fine bank
Xen1 bank rin ex vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=0.72 pd=10.2 ps=5.1 $ sets the fine bank's gain
Xen2 ex en vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=0.72 as=1.39 pd=5.1 ps=10.2 $ stack
Xep1 bank rin vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2 $ sets the fine bank's gain
Xep2 bank en vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2 $ parallel pull-up

* fixed stages, the shortest ring
Xg0n1 g1 bank g0x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ forward gate of a cell
Xg0n2 g0x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ always on, keeps the cell's stack
Xg0p1 g1 bank vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ forward gate of a cell
Xs0n1 rin s1 s0x vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3 $ return gate of a cell
Xs0n2 s0x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 $ always on, keeps the cell's stack
Xs0p1 rin s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ return gate of a cell
Xg1n1 g2 g1 g1x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ forward gate of a cell
Xg1n2 g1x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ always on, keeps the cell's stack
Xg1p1 g2 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ forward gate of a cell
Xs1n1 s1 s2 s1x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ return gate of a cell
Xs1n2 s1x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ always on, keeps the cell's stack
Xs1p1 s1 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ return gate of a cell
Xg2n1 g3 g2 g2x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ forward gate of a cell
Xg2n2 g2x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ always on, keeps the cell's stack
Xg2p1 g3 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ forward gate of a cell
Xs2n1 s2 s3 s2x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ return gate of a cell
Xs2n2 s2x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ always on, keeps the cell's stack
Xs2p1 s2 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ return gate of a cell
Xg3n1 g4 g3 g3x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ forward gate of a cell
Xg3n2 g3x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ always on, keeps the cell's stack
Xg3p1 g4 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ forward gate of a cell
Xs3n1 s3 s4 s3x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ return gate of a cell
Xs3n2 s3x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ always on, keeps the cell's stack
Xs3p1 s3 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ return gate of a cell
Xg4n1 fwd g4 g4x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ forward gate of a cell
Xg4n2 g4x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ always on, keeps the cell's stack
Xg4p1 fwd g4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ forward gate of a cell
Xs4n1 s4 ret s4x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ return gate of a cell
Xs4n2 s4x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ always on, keeps the cell's stack
Xs4p1 s4 ret vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ return gate of a cell

* clock taps
Xtn tapped bank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the ring
Xtp tapped bank vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the ring
Xdn ck_div tapped vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ prescaler input and wire
Xdp ck_div tapped vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ prescaler input and wire
Xon ck_out tapped vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ outbuf input
Xop ck_out tapped vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ outbuf input

* far end: turn and return gates of the last tap, always turning
Xun1 turn fend ux vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72 $ as in dco_cell
Xun2 ux vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 $ always on, keeps the cell's stack
Xup1 turn fend vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in dco_cell
Xrn1 rend vdd rx vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ always on, keeps the cell's stack
Xrn2 rx turn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ as in dco_cell
Xrp2 rend turn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in dco_cell
* forward gate load of a cell, its output held high
Xfn fx fend vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
Xfp vdd fend vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only

cw_bank bank vss 3f $ wire estimate, bank and first stage
cw_rin rin vss 2f $ wire estimate
cw_rend rend vss 1f $ wire estimate, as on a cell return node

.ends dco_head
