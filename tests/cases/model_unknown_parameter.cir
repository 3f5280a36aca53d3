* a model parameter that ngspice ignores with a warning
v1 in 0 pulse(0 1 0 10p 10p 1n 2n)
r1 in out 1k
d1 out 0 dmod
.model dmod d(is=1e-14 nosuch=1)
.control
tran 10p 1n
meas tran t_end when v(in)=0.5
.endc
.end
