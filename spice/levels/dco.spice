* dco: ring of tappable cells closed by the enable nand through the tap node
* 24 taps: the longest ring at code 255 is about 282 MHz at ff, below 300 MHz with 5% margin

.subckt dco en th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 ft0 ft1 ft2 ft3 ft4 ft5 ft6 fb0 fb1 fb2 fb3 fb4 ck_div ck_out vdd vss

xhead en tap bank c0 c24 ck_div ck_out vdd vss dco_head
xfine bank ft0 ft1 ft2 ft3 ft4 ft5 ft6 fb0 fb1 fb2 fb3 fb4 vdd vss dco_fine

xc0 c0 c1 tap vdd vss th0 thb0 vss vdd vss dco_cell
xc1 c1 c2 tap th0 thb0 th1 thb1 vss vdd vss dco_cell
xc2 c2 c3 tap th1 thb1 th2 thb2 vss vdd vss dco_cell
xc3 c3 c4 tap th2 thb2 th3 thb3 thb0 vdd vss dco_cell
xc4 c4 c5 tap th3 thb3 th4 thb4 thb1 vdd vss dco_cell
xc5 c5 c6 tap th4 thb4 th5 thb5 thb2 vdd vss dco_cell
xc6 c6 c7 tap th5 thb5 th6 thb6 thb3 vdd vss dco_cell
xc7 c7 c8 tap th6 thb6 th7 thb7 thb4 vdd vss dco_cell
xc8 c8 c9 tap th7 thb7 th8 thb8 thb5 vdd vss dco_cell
xc9 c9 c10 tap th8 thb8 th9 thb9 thb6 vdd vss dco_cell
xc10 c10 c11 tap th9 thb9 th10 thb10 thb7 vdd vss dco_cell
xc11 c11 c12 tap th10 thb10 th11 thb11 thb8 vdd vss dco_cell
xc12 c12 c13 tap th11 thb11 th12 thb12 thb9 vdd vss dco_cell
xc13 c13 c14 tap th12 thb12 th13 thb13 thb10 vdd vss dco_cell
xc14 c14 c15 tap th13 thb13 th14 thb14 thb11 vdd vss dco_cell
xc15 c15 c16 tap th14 thb14 th15 thb15 thb12 vdd vss dco_cell
xc16 c16 c17 tap th15 thb15 th16 thb16 thb13 vdd vss dco_cell
xc17 c17 c18 tap th16 thb16 th17 thb17 thb14 vdd vss dco_cell
xc18 c18 c19 tap th17 thb17 th18 thb18 thb15 vdd vss dco_cell
xc19 c19 c20 tap th18 thb18 th19 thb19 thb16 vdd vss dco_cell
xc20 c20 c21 tap th19 thb19 th20 thb20 thb17 vdd vss dco_cell
xc21 c21 c22 tap th20 thb20 th21 thb21 thb18 vdd vss dco_cell
xc22 c22 c23 tap th21 thb21 th22 thb22 thb19 vdd vss dco_cell
xc23 c23 c24 tap th22 thb22 vss thb23 thb20 vdd vss dco_cell

.ends dco
