mesrx supply power
.include $ROOT/cells/mesrx_channel.spice

* A 1 tohm shunt on every node lets the channel find its operating point at
* fast_cold, where gmin and source stepping otherwise stopped at an rhigh of the
* test block.
.options rshunt=1e12
.param flo=61e9 prf_dbm=-25
.param vav={sqrt(2*50*1e-3*pow(10,prf_dbm/10))}

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* rf tone from 2 ns, after an idle stretch with the lo alone
vgate gate 0 pwl(0 0 2n 0 2.02n 1)
brf rfsrc 0 v={2*vav}*v(gate)*cos(2*pi*flo*time)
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
save vcc#branch vlogic#branch v(vcc) v(vddd)
tran 1p 4n 0 1p
let itotal = -(vcc#branch+vlogic#branch)*1e3
let ptotal = -(vcc#branch*v(vcc)+vlogic#branch*v(vddd))*1e3
meas tran idle_current_ma avg itotal from=1n to=2n
meas tran supply_power_mw avg ptotal from=3n to=4n
echo "idle_current_ma = $&idle_current_ma"
echo "supply_power_mw = $&supply_power_mw"
.endc
.end
