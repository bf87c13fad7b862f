mesrx if offset from lo self-mixing
.include $ROOT/cells/mesrx_channel.spice

* A 1 tohm shunt on every node lets the channel find its operating point at
* fast_cold, where gmin and source stepping otherwise stopped at an rhigh of the
* test block.
.options rshunt=1e12
.param flo=61e9

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* rf input terminated, no tone
rrf rfin 0 50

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
tran 1p 4n 0 1p
let vd = (v(ifp)-v(ifn))*1e3
meas tran offset avg vd from=3n to=4n
echo "if_offset_mv = $&offset"
.endc
.end
