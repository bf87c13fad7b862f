rc step response for the raw file reader tests
* generates rc_step.raw for the raw file reader tests, which run it with ngspice -b rc_step.sp

* 1 V step with a 1 ns edge into 1 kohm and 10 pF
vin in 0 pulse(0 1 10n 1n 1n 1 2)
r1 in out 1k
c1 out 0 10p

.tran 0.5n 100n

.control
set num_threads=1
run
write rc_step.raw v(in) v(out)
.endc

.end
