* divider: prescaler and counter, N = 2P + S

.subckt divider ck restart p0 p1 p2 s div vdd vss
Xprescaler ck restart s q0 q1n ckp vdd vss div_prescaler
Xcounter ckp restart p0 p1 p2 q0 q1n div vdd vss div_counter
Cq0 q0 vss 1f $ wire estimate
Cq1n q1n vss 1f $ wire estimate
.ends divider
