* dco: coarse taps with a return path, enable head and fine bank

.subckt dco en th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 ft0 ft1 ft2 ft3 ft4 ft5 ft6 fb0 fb1 fb2 fb3 fb4 ck_div ck_out vdd vss

xhead en bank f0 r0 f24 r24 ck_div ck_out vdd vss dco_head
xfine bank ft0 ft1 ft2 ft3 ft4 ft5 ft6 fb0 fb1 fb2 fb3 fb4 vdd vss dco_fine

xc0 f0 f1 r1 r0 th0 vdd vss dco_cell
xc1 f1 f2 r2 r1 th1 vdd vss dco_cell
xc2 f2 f3 r3 r2 th2 vdd vss dco_cell
xc3 f3 f4 r4 r3 th3 vdd vss dco_cell
xc4 f4 f5 r5 r4 th4 vdd vss dco_cell
xc5 f5 f6 r6 r5 th5 vdd vss dco_cell
xc6 f6 f7 r7 r6 th6 vdd vss dco_cell
xc7 f7 f8 r8 r7 th7 vdd vss dco_cell
xc8 f8 f9 r9 r8 th8 vdd vss dco_cell
xc9 f9 f10 r10 r9 th9 vdd vss dco_cell
xc10 f10 f11 r11 r10 th10 vdd vss dco_cell
xc11 f11 f12 r12 r11 th11 vdd vss dco_cell
xc12 f12 f13 r13 r12 th12 vdd vss dco_cell
xc13 f13 f14 r14 r13 th13 vdd vss dco_cell
xc14 f14 f15 r15 r14 th14 vdd vss dco_cell
xc15 f15 f16 r16 r15 th15 vdd vss dco_cell
xc16 f16 f17 r17 r16 th16 vdd vss dco_cell
xc17 f17 f18 r18 r17 th17 vdd vss dco_cell
xc18 f18 f19 r19 r18 th18 vdd vss dco_cell
xc19 f19 f20 r20 r19 th19 vdd vss dco_cell
xc20 f20 f21 r21 r20 th20 vdd vss dco_cell
xc21 f21 f22 r22 r21 th21 vdd vss dco_cell
xc22 f22 f23 r23 r22 th22 vdd vss dco_cell
xc23 f23 f24 r24 r23 th23 vdd vss dco_cell

.ends dco
