mesrx hbt voltages while the supplies ramp up
.include @HEADER@
.include @NETLIST@
.include @TOP@
.csparam ramp={ramp}
.csparam ceiling={ceiling}

.options method=gear

* supplies, ramped together from zero
vcc vcc 0 pwl(0 0 {ramp} {vdd})
vlogic vddd 0 pwl(0 0 {ramp} {vddd})

* no rf and no lo
rrf rfin 0 50
rlop lo_inp 0 50
rlon lo_inn 0 50

* test mode off
rten test_en 0 50
rsel0 sel0 0 50
rsel1 sel1 0 50
rhold hold 0 50
cwin win_ok 0 5f
ctest test_out 0 10p

* if load
rload ifp ifn 1k
cload ifp ifn 1p

xdut rfin lo_inp lo_inn ifp ifn test_out test_en sel0 sel1 hold win_ok vcc vddd 0 mesrx_channel

.control
set num_threads=1
* every vce is within 2 mV of its rest level 0.5 us after the ramp at each corner
let stop = ramp + 5e-6
save @SAVE@
tran $&ceiling $&stop 0 $&ceiling
write @RAW@
.endc
.end
