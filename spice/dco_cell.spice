* dco_cell: one coarse tap, two inverters on a switched rail and its tap gate

.subckt dco_cell in out tap thp thbp th thb hdr vdd vss

* tap line, inverted for the next cell and for the header three cells on
Xtn thb th vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static line, minimum
Xtp thb th vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static line, minimum

* header
Xh rail hdr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wider than the output pull-up, small drop at the peak current

* two inverters
Xan mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sets t_cell
Xap mid in rail vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sets t_cell
Xbn out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ sets t_cell, drives the tap gate
Xbp out mid rail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets t_cell, drives the tap gate

* one-hot select, th[i-1] high and th[i] low
Xdn1 sel thbp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static line, minimum
Xdn2 sel th vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static line, minimum
Xdp1 sel th dx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72 $ static line, minimum
Xdp2 dx thbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 $ static line, minimum
Xqn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static line, minimum
Xqp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static line, minimum

* tap gate
Xsn tap sel out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.122 pd=0.71 ps=1.42 $ small, drain shared with the neighbour on the tap node
Xsp tap selb out vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ small, drain shared with the neighbour on the tap node

cw_mid mid vss 0.5f $ wire estimate
cw_out out vss 1f $ wire estimate, to the next cell and the tap gate

.ends dco_cell
