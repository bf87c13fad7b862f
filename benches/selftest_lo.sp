mesrx self-test sequence with the lo running
.include $ROOT/cells/mesrx_channel.spice
.include $ROOT/benches/sequencer.inc
.param flo=61e9 prf_dbm=-30
.param vav={sqrt(2*50*1e-3*pow(10,prf_dbm/10))}

* supplies
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}

* tester drive, 50 ohm with 50 ps edges
vclock clock_source 0 pulse(0 {vddd} 0.3n 50p 50p 0.45n 1n)
rclock clock_source clk 50
venable enable_source 0 {vddd}
renable enable_source test_en 50
vreset reset_source 0 pwl(0 0 2n 0 2.05n {vddd})
rreset reset_source rst_n 50

* one sequence with the tone, started a clock edge after the reset's release; the
* tester answers tone_req (about 48.5 ns) by a tone after 0.5 ns and a strobe after 1 ns
vstrobe strobe_source 0 pwl(0 0 6n 0 6.05n {vddd} 9n {vddd} 9.05n 0
+ 49.5n 0 49.55n {vddd} 52.5n {vddd} 52.55n 0)
rstrobe strobe_source strobe 50
vgate gate 0 pwl(0 0 49n 0 49.02n 1)
brf rfsrc 0 v={2*vav}*v(gate)*cos(2*pi*flo*time)
rrf rfsrc rfin 50

* lo, 0 dBm available into 50 ohm a side
vlop lops 0 sin(0 0.632 {flo} 0 0 90)
vlon lons 0 sin(0 0.632 {flo} 0 0 270)
rlop lops lo_inp 50
rlon lons lo_inn 50

* loads
ctest test_out 0 10p
rload ifp ifn 1k
cload ifp ifn 1p
xwire_tone_req tone_req 0 cparasitic c=10f
xwire_pass pass 0 cparasitic c=10f
xwire_done done 0 cparasitic c=10f

xdut rfin lo_inp lo_inn ifp ifn test_out test_en sel0 sel1 hold win_ok vcc vddd 0 mesrx_channel

.control
set num_threads=1
save v(vddd) v(pass) v(done) v(tone_req)
tran 1p 63n 0 1p
let half = v(vddd)[0] / 2
meas tran tone_req_ns when v(tone_req)=$&half rise=1
meas tran pass_v find v(pass) at=62.9n
meas tran done_v find v(done) at=62.9n
let wrong = (1 - (pass_v gt half)) + (1 - (done_v gt half))
let tone_req_at = tone_req_ns * 1e9
let pass_tone = pass_v gt half
echo "pass_with_tone = $&pass_tone"
echo "tone_req_at_ns = $&tone_req_at"
echo "wrong_verdicts = $&wrong"
.endc
.end
