mesrx model: the merged stage's compression, driven at rf1 with the lo running
.include @HEADER@
.include @NETLIST@
.include @BLOCKS@
.include @WIRES@
.param flo=@FLO@

* stage 1 input terminated; rf1 driven through 50 ohm, each level at three phases
rrf rfin 0 50
vcosine cw 0 pwl(@COSINE@)
vsine sw 0 pwl(@SINE@)
brf rfsrc 0 v=v(cw)*cos(2*pi*flo*time)+v(sw)*sin(2*pi*flo*time)
rdrive rfsrc rf1 50

* lo as the norton twin of 0 dbm available into the fixture's 50 ohm a side
ilop 0 lo_inp sin(0 {0.632/50} {flo} 0 0 90)
ilon 0 lo_inn sin(0 {0.632/50} {flo} 0 0 270)

.control
set num_threads=1
save v(ifx) v(ifxn) v(rf1)
tran 1p @STOP@ 0 1p
write @RAW@ v(ifx) v(ifxn) v(rf1)
.endc
.end
