mesrx bias and lo senses through the window comparator, no rf
.include @HEADER@
.include @NETLIST@
.include @TOP@

* A 1 tohm shunt on every node lets the channel find its operating point at
* fast_cold, where gmin and source stepping otherwise stopped at an rhigh of the
* test block.
.options rshunt=1e12

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* no rf; the lo off, or 0 dBm available into 50 ohm a side
.param lo_amplitude=@LO@
rrf rfin 0 50
vlop lops 0 sin(0 {lo_amplitude} 61e9 0 0 90)
vlon lons 0 sin(0 {lo_amplitude} 61e9 0 0 270)
rlop lops lo_inp 50
rlon lons lo_inn 50

* test mode, channels 0, 1 and 2, each as long as the sequencer's sense
.param tsel1=@TSEL1@ tsel2=@TSEL2@
vten tens 0 {vddd}
vsel0 sel0s 0 pwl(0 0 {tsel1} 0 {tsel1+50p} {vddd} {tsel2} {vddd} {tsel2+50p} 0)
vsel1 sel1s 0 pwl(0 0 {tsel2} 0 {tsel2+50p} {vddd})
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
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
write @RAW@ v(xdut.mux_out) v(win_ok) v(xdut.xwin.low_ref) v(xdut.xwin.high_ref)
.endc
.end
