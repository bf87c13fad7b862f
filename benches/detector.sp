mesrx detector step and comparator verdicts
.include @HEADER@
.include @NETLIST@
.include @TOP@
.param flo=61e9 prf_dbm=-30
.param vav={sqrt(2*50*1e-3*pow(10,prf_dbm/10))}
.param phase0=@PHASE0@ phase1=@PHASE1@ phase2=@PHASE2@ phase3=@PHASE3@
.param thold=@THOLD@ ttone=@TTONE@ tseg=@SEGMENT@ deg=0.0174532925199433

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* tone from ttone, its phase stepped every tseg; a 20 ps ramp at each change
vgate gate 0 pwl(0 0 {ttone} 0 {ttone+20p} 1)
vcosine cw 0 pwl(0 {cos(phase0*deg)} {ttone+tseg} {cos(phase0*deg)} {ttone+tseg+20p} {cos(phase1*deg)}
+ {ttone+2*tseg} {cos(phase1*deg)} {ttone+2*tseg+20p} {cos(phase2*deg)}
+ {ttone+3*tseg} {cos(phase2*deg)} {ttone+3*tseg+20p} {cos(phase3*deg)})
vsine sw 0 pwl(0 {sin(phase0*deg)} {ttone+tseg} {sin(phase0*deg)} {ttone+tseg+20p} {sin(phase1*deg)}
+ {ttone+2*tseg} {sin(phase1*deg)} {ttone+2*tseg+20p} {sin(phase2*deg)}
+ {ttone+3*tseg} {sin(phase2*deg)} {ttone+3*tseg+20p} {sin(phase3*deg)})
brf rfsrc 0 v={2*vav}*v(gate)*(v(cw)*cos(2*pi*flo*time)+v(sw)*sin(2*pi*flo*time))
rrf rfsrc rfin 50

* lo, 0 dBm available into 50 ohm a side
vlop lops 0 sin(0 0.632 {flo} 0 0 90)
vlon lons 0 sin(0 0.632 {flo} 0 0 270)
rlop lops lo_inp 50
rlon lons lo_inn 50

* test mode on channel 3, the no-tone level held from thold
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
save v(xdut.mux_out) v(test_out) v(win_ok) v(xdut.xdet.output) v(xdut.xwin.low_ref) @q.xdut.xdet.xq_detect1.qnpn13g2[ic] @q.xdut.xdet.xq_detect2.qnpn13g2[ic]
tran 1p @TSTOP@ 0 1p
write @RAW@ v(xdut.mux_out) v(test_out) v(win_ok) v(xdut.xdet.output) v(xdut.xwin.low_ref) @q.xdut.xdet.xq_detect1.qnpn13g2[ic] @q.xdut.xdet.xq_detect2.qnpn13g2[ic]
.endc
.end
