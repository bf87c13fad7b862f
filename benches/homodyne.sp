mesrx homodyne conversion gain
.include $ROOT/cells/mesrx_channel.spice

* A 1 tohm shunt on every node lets the channel find its operating point at
* fast_cold, where gmin and source stepping otherwise stopped at an rhigh of the
* test block.
.options rshunt=1e12
.param flo=61e9 tseg={200/flo} prf_dbm=-40
.param vav={sqrt(2*50*1e-3*pow(10,prf_dbm/10))}

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* rf source, phase stepped in quarter turns with 20 ps edges
vcosine cw 0 pwl(0 1 {tseg} 1 {tseg+20p} 0 {2*tseg} 0 {2*tseg+20p} -1 {3*tseg} -1 {3*tseg+20p} 0)
vsine sw 0 pwl(0 0 {tseg} 0 {tseg+20p} 1 {2*tseg} 1 {2*tseg+20p} 0 {3*tseg} 0 {3*tseg+20p} -1)
brf rfsrc 0 v={2*vav}*(v(cw)*cos(2*pi*flo*time)+v(sw)*sin(2*pi*flo*time))
rrf rfsrc rfin 50

* lo, 0 dBm available into 50 ohm a side
vlop lops 0 sin(0 0.632 {flo} 0 0 90)
vlon lons 0 sin(0 0.632 {flo} 0 0 270)
rlop lops lo_inp 50
rlon lons lo_inn 50

* test mode off
vtest testoff 0 0
rten testoff test_en 50
rsel0 testoff sel0 50
rsel1 testoff sel1 50
rhold testoff hold 50
cwin win_ok 0 5f
ctest test_out 0 10p

* if load
rload ifp ifn 1k
cload ifp ifn 1p

xdut rfin lo_inp lo_inn ifp ifn test_out test_en sel0 sel1 hold win_ok vcc vddd 0 mesrx_channel

.control
set num_threads=1
save v(ifp) v(ifn)
tran 1p 13.12n 0 1p
write homodyne.raw v(ifp) v(ifn)
.endc
.end
