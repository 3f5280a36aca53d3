* outbuf: tapered inverter chain from ck_out to clk_out

.subckt outbuf in out vdd vss

Xn1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on the dco tap
Xp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.27 as=0.27 pd=2.42 ps=2.42 $ balanced edges
Xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of about 2.4 a stage
Xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ balanced edges
Xn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38 $ taper of about 2.4 a stage
Xp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.3 l=0.15 ad=1.54 as=1.54 pd=11.18 ps=11.18 $ balanced edges
Xn4 out s3 vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.62 as=1.62 pd=11.78 ps=11.78 $ about 110 fF of trunk and clkbuf_16 inputs
Xp4 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ balanced edges

.ends outbuf
