mesrx headroom and breakdown
.include @HEADER@
.include @NETLIST@
.include @TOP@
.param flo=61e9 prf_dbm=-25
.param vav={sqrt(2*50*1e-3*pow(10,prf_dbm/10))}

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* rf tone throughout
brf rfsrc 0 v={2*vav}*cos(2*pi*flo*time)
rrf rfsrc rfin 50

* lo, 0 dBm available into 50 ohm a side
vlop lops 0 sin(0 0.632 {flo} 0 0 90)
vlon lons 0 sin(0 0.632 {flo} 0 0 270)
rlop lops lo_inp 50
rlon lons lo_inn 50

* receive until 4 ns, then test mode through channels 0 to 3
vten tens 0 pwl(0 0 4n 0 4.05n {vddd})
vsel0 sel0s 0 pwl(0 0 6.5n 0 6.55n {vddd} 9n {vddd} 9.05n 0 11.5n 0 11.55n {vddd})
vsel1 sel1s 0 pwl(0 0 9n 0 9.05n {vddd})
vhold holds 0 0
rten tens test_en 50
rsel0 sel0s sel0 50
rsel1 sel1s sel1 50
rhold holds hold 50
cwin win_ok 0 5f
ctest test_out 0 10p

* if load
rload ifp ifn 1k
cload ifp ifn 1p

xdut rfin lo_inp lo_inn ifp ifn test_out test_en sel0 sel1 hold win_ok vcc vddd 0 mesrx_channel

.control
set num_threads=1
save @SAVE@
tran 0.5p 14n 0 0.5p
write @RAW@
.endc
.end
