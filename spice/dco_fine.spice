* dco_fine: switched mos-capacitor loads on the bank driver output

.subckt dco_fine node ft0 ft1 ft2 ft3 ft4 ft5 ft6 fb0 fb1 fb2 fb3 fb4 vdd vss

* Every line above bit 0 switches m copies of one cell worth two codes (mult gives the
* mismatch of m devices) and drives them through its own inverter pair with one output
* inverter per cell, so each gate moves with the ring node by the same share whatever the
* line's copy count. The cell's load is an lvt channel like the switch's own, so bit 0, the
* cell without it, stays half a cell at every corner.
* The line inputs are sized for a fanout of about four, so a change reaches every cell
* within about a quarter of the shortest period in use at ss.

* thermometer unit 0
Xat0n at0 ft0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xat0p at0 ft0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xgt0n gt0 at0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell
Xgt0p gt0 at0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell, holds the on gate
Xst0 node gt0 ct0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=16 mult=16 $ switch, minimum, drain shared with the next cell
Xct0 ct0 vdd ct0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=16 mult=16 $ channel load, length sets the cell to twice bit 0

* thermometer unit 1
Xat1n at1 ft1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xat1p at1 ft1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xgt1n gt1 at1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell
Xgt1p gt1 at1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell, holds the on gate
Xst1 node gt1 ct1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=16 mult=16 $ switch, minimum, drain shared with the next cell
Xct1 ct1 vdd ct1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=16 mult=16 $ channel load, length sets the cell to twice bit 0

* thermometer unit 2
Xat2n at2 ft2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xat2p at2 ft2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xgt2n gt2 at2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell
Xgt2p gt2 at2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell, holds the on gate
Xst2 node gt2 ct2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=16 mult=16 $ switch, minimum, drain shared with the next cell
Xct2 ct2 vdd ct2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=16 mult=16 $ channel load, length sets the cell to twice bit 0

* thermometer unit 3
Xat3n at3 ft3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xat3p at3 ft3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xgt3n gt3 at3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell
Xgt3p gt3 at3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell, holds the on gate
Xst3 node gt3 ct3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=16 mult=16 $ switch, minimum, drain shared with the next cell
Xct3 ct3 vdd ct3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=16 mult=16 $ channel load, length sets the cell to twice bit 0

* thermometer unit 4
Xat4n at4 ft4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xat4p at4 ft4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xgt4n gt4 at4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell
Xgt4p gt4 at4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell, holds the on gate
Xst4 node gt4 ct4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=16 mult=16 $ switch, minimum, drain shared with the next cell
Xct4 ct4 vdd ct4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=16 mult=16 $ channel load, length sets the cell to twice bit 0

* thermometer unit 5
Xat5n at5 ft5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xat5p at5 ft5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xgt5n gt5 at5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell
Xgt5p gt5 at5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell, holds the on gate
Xst5 node gt5 ct5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=16 mult=16 $ switch, minimum, drain shared with the next cell
Xct5 ct5 vdd ct5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=16 mult=16 $ channel load, length sets the cell to twice bit 0

* thermometer unit 6
Xat6n at6 ft6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xat6p at6 ft6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ line input, one a four cells
Xgt6n gt6 at6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell
Xgt6p gt6 at6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ one a cell, holds the on gate
Xst6 node gt6 ct6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=16 mult=16 $ switch, minimum, drain shared with the next cell
Xct6 ct6 vdd ct6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=16 mult=16 $ channel load, length sets the cell to twice bit 0

* bit 4
Xab4n ab4 fb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ line input, one a four cells
Xab4p ab4 fb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ line input, one a four cells
Xgb4n gb4 ab4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8 $ one a cell
Xgb4p gb4 ab4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8 $ one a cell, holds the on gate
Xsb4 node gb4 cb4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=8 mult=8 $ switch, minimum, drain shared with the next cell
Xcb4 cb4 vdd cb4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=8 mult=8 $ channel load, length sets the cell to twice bit 0

* bit 3
Xab3n ab3 fb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ line input, one a four cells
Xab3p ab3 fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ line input, one a four cells
Xgb3n gb3 ab3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ one a cell
Xgb3p gb3 ab3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ one a cell, holds the on gate
Xsb3 node gb3 cb3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=4 mult=4 $ switch, minimum, drain shared with the next cell
Xcb3 cb3 vdd cb3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=4 mult=4 $ channel load, length sets the cell to twice bit 0

* bit 2
Xab2n ab2 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ line input, minimum
Xab2p ab2 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ line input, minimum
Xgb2n gb2 ab2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ one a cell
Xgb2p gb2 ab2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ one a cell, holds the on gate
Xsb2 node gb2 cb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2 $ switch, minimum, drain shared with the next cell
Xcb2 cb2 vdd cb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2 $ channel load, length sets the cell to twice bit 0

* bit 1
Xab1n ab1 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ line input, minimum
Xab1p ab1 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ line input, minimum
Xgb1n gb1 ab1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one a cell
Xgb1p gb1 ab1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one a cell, holds the on gate
Xsb1 node gb1 cb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ switch, minimum, drain shared with the next cell
Xcb1 cb1 vdd cb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.061 as=0.061 pd=0.71 ps=0.71 $ channel load, length sets the cell to twice bit 0

* bit 0, the cell without its channel load
Xab0n ab0 fb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ line input, minimum
Xab0p ab0 fb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ line input, minimum
Xgb0n gb0 ab0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as a cell's
Xgb0p gb0 ab0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as a cell's
Xsb0 node gb0 cb0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ 0.01 um longer than a cell switch, half a cell

.ends dco_fine
