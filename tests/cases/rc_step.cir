rc step written by wrdata for the reader tests
v1 in 0 pwl(0 0 1n 0 1.1n 1.8)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 0.5n 5n 0 0.5n
wrdata wrdata_rc_step.txt v(in) v(out)
.endc
.end
