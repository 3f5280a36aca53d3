rc delay of a 1 ns time constant, 50% point at 0.693 ns after the step
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.meas tran rc_delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.control
set num_threads=1
tran 1p 6n 0 5p
.endc
.end
