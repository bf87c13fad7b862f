mesrx held detector level over a long tone delay
.include @HEADER@
.include @NETLIST@
.include @TOP@
.param thold=@THOLD@

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* no rf and no lo: the droop comes from leakage alone
rrf rfin 0 50
rlop lo_inp 0 50
rlon lo_inn 0 50

* test mode on channel 3, the level held from thold
vten tens 0 {vddd}
vhold holds 0 pwl(0 0 {thold} 0 {thold+50p} {vddd})
rten tens test_en 50
rsel0 tens sel0 50
rsel1 tens sel1 50
rhold holds hold 50
cwin win_ok 0 5f
ctest test_out 0 10p

* if load
rload ifp ifn 1k
cload ifp ifn 1p

xdut rfin lo_inp lo_inn ifp ifn test_out test_en sel0 sel1 hold win_ok vcc vddd 0 mesrx_channel

.control
set num_threads=1
save v(xdut.mux_out) v(win_ok)
tran 1n @TSTOP@ 0 5n
write @RAW@ v(xdut.mux_out) v(win_ok)
.endc
.end
