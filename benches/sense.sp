mesrx bias senses through the window comparator, no lo or rf
.include @HEADER@
.include @NETLIST@
.include @TOP@

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* no rf and no lo
rrf rfin 0 50
rlop lo_inp 0 50
rlon lo_inn 0 50

* test mode, channels 0, 1 and 2 for 10 ns each
vten tens 0 {vddd}
vsel0 sel0s 0 pwl(0 0 10n 0 10.05n {vddd} 20n {vddd} 20.05n 0)
vsel1 sel1s 0 pwl(0 0 20n 0 20.05n {vddd})
rten tens test_en 50
rsel0 sel0s sel0 50
rsel1 sel1s sel1 50
rhold hold 0 50
cwin win_ok 0 5f
ctest test_out 0 10p

* if load
rload ifp ifn 1k
cload ifp ifn 1p

xdut rfin lo_inp lo_inn ifp ifn test_out test_en sel0 sel1 hold win_ok vcc vddd 0 mesrx_channel

.control
set num_threads=1
save v(xdut.mux_out) v(win_ok) v(xdut.xwin.low_ref) v(xdut.xwin.high_ref)
tran 0.1n 30n 0 1n
write @RAW@ v(xdut.mux_out) v(win_ok) v(xdut.xwin.low_ref) v(xdut.xwin.high_ref)
.endc
.end
