mesrx model parameters from the merged stage's conversion, lo running
.include @HEADER@
.include @NETLIST@
.include @FIXTURE@
.param flo=@FLO@ tseg=@SEGMENT@ prf_dbm=-40 deg=0.0174532925199433
.param vav={sqrt(2*50*1e-3*pow(10,prf_dbm/10))}

* rf source at the channel input, three phases a third of a turn apart with 20 ps edges
* vac carries the ac run that gives the voltage at rf1
vcosine cw 0 pwl(0 1 {tseg} 1 {tseg+20p} {cos(120*deg)} {2*tseg} {cos(120*deg)} {2*tseg+20p} {cos(240*deg)})
vsine sw 0 pwl(0 0 {tseg} 0 {tseg+20p} {sin(120*deg)} {2*tseg} {sin(120*deg)} {2*tseg+20p} {sin(240*deg)})
brf rfopen 0 v={2*vav}*(v(cw)*cos(2*pi*flo*time)+v(sw)*sin(2*pi*flo*time))
vac rfopen rfsrc dc 0 ac 1
rrf rfsrc rfin 50

* lo as the norton twin of 0 dbm available into the fixture's 50 ohm a side
ilop 0 lo_inp sin(0 {0.632/50} {flo} 0 0 90)
ilon 0 lo_inn sin(0 {0.632/50} {flo} 0 0 270)

.control
set num_threads=1
ac lin 1 @FLO@ @FLO@
print v(rf1)
destroy all
save v(ifx) v(ifxn) v(xmix.bp) v(xmix.bn)
tran 1p @STOP@ 0 1p
write @RAW@ v(ifx) v(ifxn) v(xmix.bp) v(xmix.bn)
.endc
.end
