merged core conversion gain from rf1, homodyne at 61 GHz
* The neighbours are the channel's own cells. The detector and the test block
* are left off, because they only load rf1 and the gain is taken from there.
.include $ROOT/cells/coil.spice
.include $ROOT/cells/ptat_bias.spice
.include $ROOT/cells/lna_stage1.spice
.include $ROOT/cells/lo_buffer.spice
.include $ROOT/cells/if_buffer.spice
.param flo=61e9 tseg={200/flo} prf_dbm=-40
.param vav={sqrt(2*50*1e-3*pow(10,prf_dbm/10))}
.csparam flo={flo} tseg={tseg} vav={vav}

* supplies
vcc vcc 0 {vdd}

* rf source at the channel input, phase stepped in quarter turns with 20 ps edges
* vac carries the ac run that gives the voltage at rf1.
vcosine cw 0 pwl(0 1 {tseg} 1 {tseg+20p} 0 {2*tseg} 0 {2*tseg+20p} -1 {3*tseg} -1 {3*tseg+20p} 0)
vsine sw 0 pwl(0 0 {tseg} 0 {tseg+20p} 1 {2*tseg} 1 {2*tseg+20p} 0 {3*tseg} 0 {3*tseg+20p} -1)
brf rfopen 0 v={2*vav}*(v(cw)*cos(2*pi*flo*time)+v(sw)*sin(2*pi*flo*time))
vac rfopen rfsrc dc 0 ac 1
rrf rfsrc rfin 50

* lo, 0 dBm available into 50 ohm a side
vlop lops 0 sin(0 0.632 {flo} 0 0 90)
vlon lons 0 sin(0 0.632 {flo} 0 0 270)
rlop lops lo_inp 50
rlon lons lo_inn 50

* neighbours
xbias vcc 0 ilna ilo iif idet itest vcas vbsw isense0 isense1 ptat_bias
xlna rfin rf1 vcc 0 ilna vcas lna_stage1
xmix rf1 lop lon ifx ifxn e3 vcc 0 vbsw merged_mixer
xle3 e3 0 coil l=50p
xlo lo_inp lo_inn lop lon vcc 0 ilo lo_tail lo_buffer
xif ifx ifxn ifp ifn vcc 0 iif if_buffer

* channel wire loads at the core's ports
cwbsw vbsw 0 10f
cwlop lop 0 4f
cwlon lon 0 4f
cwe3 e3 0 2f

* unused bias outputs and the if load
rdet idet 0 5k
rtest itest 0 5k
rsense0 isense0 0 3.75k
rsense1 isense1 0 3.75k
rload ifp ifn 1k
cload ifp ifn 1p

.control
set num_threads=1
save v(rf1) v(ifx) v(ifxn)
ac lin 1 61e9 61e9
let rf1_per_volt = mag(v(rf1))
tran 1p 13.12n 0 1p
let ifdiff = v(ifx) - v(ifxn)

* mean if swing over the last ten lo cycles of each phase
let period = 1/flo
let t1 = tseg - 10*period
let t2 = tseg
meas tran if0 avg ifdiff from=$&t1 to=$&t2
let t1 = t1 + tseg
let t2 = t2 + tseg
meas tran if90 avg ifdiff from=$&t1 to=$&t2
let t1 = t1 + tseg
let t2 = t2 + tseg
meas tran if180 avg ifdiff from=$&t1 to=$&t2
let t1 = t1 + tseg
let t2 = t2 + tseg
meas tran if270 avg ifdiff from=$&t1 to=$&t2

* rf amplitude at rf1 from the ac run, whose source is 1 v open circuit
let swing = sqrt((if0 - if180)^2 + (if90 - if270)^2) / 2
let vrf1 = ac1.rf1_per_volt * 2 * vav
let core_gain_db = 20 * log10(swing / vrf1)
let rf1_gain_db = 20 * log10(2 * ac1.rf1_per_volt)
echo "core_gain_db = $&core_gain_db"
echo "rf1_gain_db = $&rf1_gain_db"
.endc
.end
