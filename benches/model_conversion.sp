mesrx model: the merged stage alone, driven at rf1 from 50 ohm with the lo running
.include @HEADER@
.include @NETLIST@
.include @BLOCKS@
.include @WIRES@
.param flo=@FLO@

* rf1 driven from 50 ohm, one phase a segment with 20 ps edges
vcosine cw 0 pwl(@RF_COSINE@)
vsine sw 0 pwl(@RF_SINE@)
brf rfsrc 0 v=@DRIVE@*(v(cw)*cos(2*pi*flo*time)+v(sw)*sin(2*pi*flo*time))
rdrive rfsrc rf1 50

* test current into the lo tank at lop, stepped the same way
vtankcosine tcw 0 pwl(@TANK_COSINE@)
vtanksine tsw 0 pwl(@TANK_SINE@)
btank 0 lop i=@INJECT@*(v(tcw)*cos(2*pi*flo*time)+v(tsw)*sin(2*pi*flo*time))

* stage 1 input terminated
rrf rfin 0 50

* lo as the norton twin of 0 dbm available into the fixture's 50 ohm a side
ilop 0 lo_inp sin(0 {0.632/50} {flo} 0 0 90)
ilon 0 lo_inn sin(0 {0.632/50} {flo} 0 0 270)

.control
set num_threads=1
save v(ifx) v(ifxn) v(ifp) v(ifn) v(rf1) v(xmix.bp) v(xmix.bn)
tran 1p @STOP@ 0 1p
write @RAW@ v(ifx) v(ifxn) v(ifp) v(ifn) v(rf1) v(xmix.bp) v(xmix.bn)
.endc
.end
