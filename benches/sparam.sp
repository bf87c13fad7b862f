mesrx input match
.include $ROOT/cells/mesrx_channel.spice

* A 1 tohm shunt on every node lets the channel find its operating point at
* fast_cold, where gmin and source stepping otherwise stopped at an rhigh of the
* test block.
.options rshunt=1e12

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* rf port, lo port, lo frozen
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 lo_inp 0 dc 0 ac 0 portnum 2 z0 50
rlon lo_inn 0 50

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
sp lin 29 57e9 64e9
let s11db = db(s_1_1)
let s11max = vecmax(s11db)
let lorf = vecmax(db(s_1_2))
echo "s11_max_db = $&s11max"
echo "lo_to_rf_db = $&lorf"
.endc
.end
