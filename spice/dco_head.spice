* dco_head: enable nand on the tap node, fixed cells and clock taps

.subckt dco_head en tap bank first last ck_div ck_out vdd vss

* enable nand, closes the ring from the tap node
Xen1 nand tap ex vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=1.8 $ tap input next to the output
Xen2 ex en vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.225 as=0.435 pd=1.8 ps=3.58 $ stack
Xep1 nand tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ tap input
Xep2 nand en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel pull-up

* fixed cells ahead of tap 0, always powered
Xf0an m0 nand vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ a third of the bank driver; at 1.5 um its slow edge let a code weigh 15% less at 255 than at 0 at ss
Xf0ap m0 nand vdd vdd sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.958 as=1.958 pd=14.08 ps=14.08 $ a third of the bank driver, balanced edges
Xf0bn bank m0 vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ sets the bank's gain, about t_lsb/31 a code at tt and a span of 1.4 coarse steps at ss
Xf0bp bank m0 vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ sets the bank's gain, balanced edges
Xf1an m1 bank vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in dco_cell
Xf1ap m1 bank vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as in dco_cell
Xf1bn first m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as in dco_cell
Xf1bp first m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in dco_cell

* clock taps from the second fixed cell
Xkn tapped m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the ring
Xkp tapped m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the ring
Xdn ck_div tapped vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ prescaler input and wire
Xdp ck_div tapped vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ prescaler input and wire
Xon ck_out tapped vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ outbuf input
Xop ck_out tapped vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ outbuf input

* input load of a next cell on the last tap
Xln vss last vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load only
Xlp vdd last vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ gate load only

cw_tap tap vss 5f $ wire estimate, tap node along the paired cell column
cw_bank bank vss 3f $ wire estimate, bank driver to the fine bank

.ends dco_head
