* dco_fine: 255 copies of one one-code cell switched onto the bank driver output

.subckt dco_fine node ft0 ft1 ft2 ft3 ft4 ft5 ft6 fb0 fb1 fb2 fb3 fb4 vdd vss

* Each cell is a bare switch whose channel and source junction are its load. Every line has one
* output inverter a cell, so every switch gate sees the same driver and moves with the ring by the
* same share whatever the line's copy count. The keeper fixes the source of an off cell, which
* otherwise kept the level the ring left it at and made the carries depend on when they came.
* The switch has the standard threshold because its weight falls less with the bank's load than
* an lvt switch's (single steps 1.01 to 0.97 of the mean at ff against 1.06 to 0.93).
* A minimum switch's weight spread by about 5% a cell with the kit's mismatch, enough to turn a
* carry into a unit the wrong way. At four times the gate area it spreads by about 1.3%.

* thermometer unit 0
Xit0n it0 ft0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one small gate on the register; lvt so a unit is on within a period at ss
Xit0p it0 ft0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
Xgt0n gt0 it0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell
Xgt0p gt0 it0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell, holds the on gate against the ring
Xst0 node gt0 ct0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.122 as=0.244 pd=1.13 ps=2.26 m=32 mult=32 $ four times the minimum gate area, so that carries stay monotonic with mismatch; the cell's load, drain shared with the next cell
Xkt0 ct0 gt0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 m=32 mult=32 $ minimum, holds an off cell's source at vdd

* thermometer unit 1
Xit1n it1 ft1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one small gate on the register; lvt so a unit is on within a period at ss
Xit1p it1 ft1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
Xgt1n gt1 it1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell
Xgt1p gt1 it1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell, holds the on gate against the ring
Xst1 node gt1 ct1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.122 as=0.244 pd=1.13 ps=2.26 m=32 mult=32 $ four times the minimum gate area, so that carries stay monotonic with mismatch; the cell's load, drain shared with the next cell
Xkt1 ct1 gt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 m=32 mult=32 $ minimum, holds an off cell's source at vdd

* thermometer unit 2
Xit2n it2 ft2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one small gate on the register; lvt so a unit is on within a period at ss
Xit2p it2 ft2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
Xgt2n gt2 it2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell
Xgt2p gt2 it2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell, holds the on gate against the ring
Xst2 node gt2 ct2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.122 as=0.244 pd=1.13 ps=2.26 m=32 mult=32 $ four times the minimum gate area, so that carries stay monotonic with mismatch; the cell's load, drain shared with the next cell
Xkt2 ct2 gt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 m=32 mult=32 $ minimum, holds an off cell's source at vdd

* thermometer unit 3
Xit3n it3 ft3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one small gate on the register; lvt so a unit is on within a period at ss
Xit3p it3 ft3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
Xgt3n gt3 it3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell
Xgt3p gt3 it3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell, holds the on gate against the ring
Xst3 node gt3 ct3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.122 as=0.244 pd=1.13 ps=2.26 m=32 mult=32 $ four times the minimum gate area, so that carries stay monotonic with mismatch; the cell's load, drain shared with the next cell
Xkt3 ct3 gt3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 m=32 mult=32 $ minimum, holds an off cell's source at vdd

* thermometer unit 4
Xit4n it4 ft4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one small gate on the register; lvt so a unit is on within a period at ss
Xit4p it4 ft4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
Xgt4n gt4 it4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell
Xgt4p gt4 it4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell, holds the on gate against the ring
Xst4 node gt4 ct4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.122 as=0.244 pd=1.13 ps=2.26 m=32 mult=32 $ four times the minimum gate area, so that carries stay monotonic with mismatch; the cell's load, drain shared with the next cell
Xkt4 ct4 gt4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 m=32 mult=32 $ minimum, holds an off cell's source at vdd

* thermometer unit 5
Xit5n it5 ft5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one small gate on the register; lvt so a unit is on within a period at ss
Xit5p it5 ft5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
Xgt5n gt5 it5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell
Xgt5p gt5 it5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell, holds the on gate against the ring
Xst5 node gt5 ct5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.122 as=0.244 pd=1.13 ps=2.26 m=32 mult=32 $ four times the minimum gate area, so that carries stay monotonic with mismatch; the cell's load, drain shared with the next cell
Xkt5 ct5 gt5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 m=32 mult=32 $ minimum, holds an off cell's source at vdd

* thermometer unit 6
Xit6n it6 ft6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one small gate on the register; lvt so a unit is on within a period at ss
Xit6p it6 ft6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
Xgt6n gt6 it6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell
Xgt6p gt6 it6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ one a cell, holds the on gate against the ring
Xst6 node gt6 ct6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.122 as=0.244 pd=1.13 ps=2.26 m=32 mult=32 $ four times the minimum gate area, so that carries stay monotonic with mismatch; the cell's load, drain shared with the next cell
Xkt6 ct6 gt6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 m=32 mult=32 $ minimum, holds an off cell's source at vdd

* bit 4
Xib4n ib4 fb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one small gate on the register; lvt so a unit is on within a period at ss
Xib4p ib4 fb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
Xgb4n gb4 ib4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell
Xgb4p gb4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell, holds the on gate against the ring
Xsb4 node gb4 cb4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.122 as=0.244 pd=1.13 ps=2.26 m=16 mult=16 $ four times the minimum gate area, so that carries stay monotonic with mismatch; the cell's load, drain shared with the next cell
Xkb4 cb4 gb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 m=16 mult=16 $ minimum, holds an off cell's source at vdd

* bit 3
Xib3n ib3 fb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one small gate on the register; lvt so a unit is on within a period at ss
Xib3p ib3 fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
Xgb3n gb3 ib3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8 $ one a cell
Xgb3p gb3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8 $ one a cell, holds the on gate against the ring
Xsb3 node gb3 cb3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.122 as=0.244 pd=1.13 ps=2.26 m=8 mult=8 $ four times the minimum gate area, so that carries stay monotonic with mismatch; the cell's load, drain shared with the next cell
Xkb3 cb3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 m=8 mult=8 $ minimum, holds an off cell's source at vdd

* bit 2
Xib2n ib2 fb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one small gate on the register; lvt so a unit is on within a period at ss
Xib2p ib2 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
Xgb2n gb2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ one a cell
Xgb2p gb2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ one a cell, holds the on gate against the ring
Xsb2 node gb2 cb2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.122 as=0.244 pd=1.13 ps=2.26 m=4 mult=4 $ four times the minimum gate area, so that carries stay monotonic with mismatch; the cell's load, drain shared with the next cell
Xkb2 cb2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 m=4 mult=4 $ minimum, holds an off cell's source at vdd

* bit 1
Xib1n ib1 fb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one small gate on the register; lvt so a unit is on within a period at ss
Xib1p ib1 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
Xgb1n gb1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ one a cell
Xgb1p gb1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ one a cell, holds the on gate against the ring
Xsb1 node gb1 cb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.122 as=0.244 pd=1.13 ps=2.26 m=2 mult=2 $ four times the minimum gate area, so that carries stay monotonic with mismatch; the cell's load, drain shared with the next cell
Xkb1 cb1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 m=2 mult=2 $ minimum, holds an off cell's source at vdd

* bit 0
Xib0n ib0 fb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one small gate on the register; lvt so a unit is on within a period at ss
Xib0p ib0 fb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
Xgb0n gb0 ib0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one a cell
Xgb0p gb0 ib0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one a cell, holds the on gate against the ring
Xsb0 node gb0 cb0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ four times the minimum gate area, so that carries stay monotonic with mismatch; the cell's load, drain shared with the next cell
Xkb0 cb0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum, holds an off cell's source at vdd

.ends dco_fine
