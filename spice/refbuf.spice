* refbuf: schmitt input and two inverters
* out is the complement of in, because the schmitt stage inverts.

.subckt refbuf in out vdd vss

* schmitt stage
Xnlow nmid in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide stack, the 1 ns input edge leaves little overdrive near the threshold
Xnhigh sx in nmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ as the lower device, drain shared by two fingers to unload sx
Xnfb vdd sx nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak feedback, small hysteresis to keep the delay short
Xplow pmid in vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 3.5 times the nfets to centre the window on vdd/2
Xphigh sx in pmid vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=4.06 as=8.12 pd=28.29 ps=56.58 $ as the upper device, drain shared by two fingers to unload sx
Xpfb vss sx pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak feedback, small hysteresis to keep the delay short

* output inverters
Xn1 sy sx vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ strong pull-down, it hastens the slower falling-input path
Xp1 sy sx vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ taper of about 2.5 into the last stage
Xn2 out sy vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 80 fF of ref_clk fanout and wire
Xp2 out sy vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ balanced edges

.ends refbuf
