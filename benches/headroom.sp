mesrx headroom and breakdown
.include @HEADER@
.include @NETLIST@
.include @TOP@
.param flo=@FLO@ prf_dbm=@PRF@
.param vav={sqrt(2*50*1e-3*pow(10,prf_dbm/10))}

* At -10 dBm the default trapezoidal steps stopped runs with "timestep too small" at
* phase turns and select edges; gear integration runs through them at about the same cost.
.options method=gear

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* rf at the largest input, phase stepped in quarter turns every 1.5 ns
vcosine cw 0 pwl(0 1 1.5n 1 1.6n 0 3n 0 3.1n -1 4.5n -1 4.6n 0)
vsine sw 0 pwl(0 0 1.5n 0 1.6n 1 3n 1 3.1n 0 4.5n 0 4.6n -1)
brf rfsrc 0 v={2*vav}*(v(cw)*cos(2*pi*flo*time)+v(sw)*sin(2*pi*flo*time))
rrf rfsrc rfin 50

* lo, 0 dBm available into 50 ohm a side
vlop lops 0 sin(0 0.632 {flo} 0 0 90)
vlon lons 0 sin(0 0.632 {flo} 0 0 270)
rlop lops lo_inp 50
rlon lons lo_inn 50

* receive until 6 ns, then test mode through channels 0 to 3, 2 ns each
vten tens 0 pwl(0 0 6n 0 6.05n {vddd})
vsel0 sel0s 0 pwl(0 0 8n 0 8.05n {vddd} 10n {vddd} 10.05n 0 12n 0 12.05n {vddd})
vsel1 sel1s 0 pwl(0 0 10n 0 10.05n {vddd})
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
tran 1p 14n 0 1p
write @RAW@
.endc
.end
