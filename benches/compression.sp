mesrx homodyne compression
.include $ROOT/cells/mesrx_channel.spice

* A 1 tohm shunt on every node lets the channel find its operating point at
* fast_cold, where gmin and source stepping otherwise stopped at an rhigh of the
* test block.
.options rshunt=1e12
.param flo=61e9 tseg={120/flo}

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* rf source: the open-circuit voltage in quadrature parts, 120 lo cycles a phase,
* three phases a third of a turn apart at each of -40, -25, -22 and -19 dBm available
vcw cw 0 pwl(
+ 0 0.00632456
+ {1*tseg} 0.00632456 {1*tseg+20p} -0.00316228
+ {2*tseg} -0.00316228 {2*tseg+20p} -0.00316228
+ {3*tseg} -0.00316228 {3*tseg+20p} 0.0355656
+ {4*tseg} 0.0355656 {4*tseg+20p} -0.0177828
+ {5*tseg} -0.0177828 {5*tseg+20p} -0.0177828
+ {6*tseg} -0.0177828 {6*tseg+20p} 0.0502377
+ {7*tseg} 0.0502377 {7*tseg+20p} -0.0251189
+ {8*tseg} -0.0251189 {8*tseg+20p} -0.0251189
+ {9*tseg} -0.0251189 {9*tseg+20p} 0.0709627
+ {10*tseg} 0.0709627 {10*tseg+20p} -0.0354813
+ {11*tseg} -0.0354813 {11*tseg+20p} -0.0354813
+ )
vsw sw 0 pwl(
+ 0 0
+ {1*tseg} 0 {1*tseg+20p} 0.00547723
+ {2*tseg} 0.00547723 {2*tseg+20p} -0.00547723
+ {3*tseg} -0.00547723 {3*tseg+20p} 0
+ {4*tseg} 0 {4*tseg+20p} 0.0308007
+ {5*tseg} 0.0308007 {5*tseg+20p} -0.0308007
+ {6*tseg} -0.0308007 {6*tseg+20p} 0
+ {7*tseg} 0 {7*tseg+20p} 0.0435071
+ {8*tseg} 0.0435071 {8*tseg+20p} -0.0435071
+ {9*tseg} -0.0435071 {9*tseg+20p} 0
+ {10*tseg} 0 {10*tseg+20p} 0.0614555
+ {11*tseg} 0.0614555 {11*tseg+20p} -0.0614555
+ )
brf rfsrc 0 v=v(cw)*cos(2*pi*flo*time)+v(sw)*sin(2*pi*flo*time)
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
tran 1p 23.61n 0 1p
write compression.raw v(ifp) v(ifn)
.endc
.end
