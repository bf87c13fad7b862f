mesrx bias points with the lo off
.include $ROOT/cells/mesrx_channel.spice

* A shunt of 1 tohm on every node lets the mismatch draws at slow_cold find their
* operating point. Without it, a cold extracted dummy hbt (every terminal on gnd) left
* the matrix singular in gmin and source stepping for some seeds.
.options itl1=1000 itl6=1000 rshunt=1e12

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* rf and lo ports terminated, no drive
rrf rfin 0 50
rlop lo_inp 0 50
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

* stage-1 law: flat over temperature and scaled by the corner's rppd, read from
* a copy of the core resistor (5517 ohm at tt)
vprobe probe 0 1
xr_probe probe 0 0 rppd w=1u l=21.2u

.control
set num_threads=1
op
let load_drop = 1e3*(v(vcc) - (v(xdut.ifx) + v(xdut.ifxn))/2)
let if_split = 1e3*(v(xdut.ifx) - v(xdut.ifxn))
let q3_ma = 1e3*l.xdut.xle3.l1#branch
let q1_ma = 1e3*l.xdut.xlna.xle.l1#branch
let node_x = v(xdut.xmix.x)
let q3_vce = v(xdut.xmix.x) - v(xdut.xmix.e3d)
let pair_vcb = 1e3*((v(xdut.ifx) + v(xdut.ifxn))/2 - v(xdut.vbsw))
let q1_vce = v(xdut.xlna.c1) - v(xdut.xlna.e1d)
let q2_vce = v(xdut.rf1) - v(xdut.xlna.c1)
let vcas = v(xdut.vcas)
let q1_law = -4.75*5517*i(vprobe)
let q1_law_error = 100*(q1_ma/q1_law - 1)
let vbsw = v(xdut.vbsw)
echo "load_drop_mv = $&load_drop"
echo "if_split_mv = $&if_split"
echo "q3_current_ma = $&q3_ma"
echo "q1_current_ma = $&q1_ma"
echo "q1_law_ma = $&q1_law"
echo "q1_law_error_pct = $&q1_law_error"
echo "node_x_v = $&node_x"
echo "q3_vce_v = $&q3_vce"
echo "pair_vcb_mv = $&pair_vcb"
echo "q1_vce_v = $&q1_vce"
echo "q2_vce_v = $&q2_vce"
echo "vcas_v = $&vcas"
echo "vbsw_v = $&vbsw"
.endc
.end
