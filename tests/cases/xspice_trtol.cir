* a pulse into an XSPICE bridge: ngspice takes trtol 1 unless xtrtol is set
v1 a 0 pulse(0 1.8 1n 0.1n 0.1n 5n 10n)
r1 a 0 1k
aadc [a] [da] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9)
.tran 1n 20n
.control
run
.endc
.end
