mesrx self-test sequence with the channel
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

* first sequence with the tone, second without; the tester answers
* tone_req (about 30.5 and 76.5 ns) by a tone after 2.5 ns and a strobe after 4.5 ns
vstrobe strobe_source 0 pwl(0 0
+ 4n 0 4.05n {vddd} 7n {vddd} 7.05n 0
+ 35n 0 35.05n {vddd} 38n {vddd} 38.05n 0
+ 50n 0 50.05n {vddd} 53n {vddd} 53.05n 0
+ 81n 0 81.05n {vddd} 84n {vddd} 84.05n 0)
rstrobe strobe_source strobe 50
vgate gate 0 pwl(0 0 33n 0 33.02n 1 48n 1 48.02n 0)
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
save v(vddd) v(pass) v(done) v(tone_req) v(win_ok) v(xdut.mux_out)
tran 1p 95n 0 1p
let half = v(vddd)[0] / 2
meas tran tone_req_ns when v(tone_req)=$&half rise=1
meas tran pass_tone_v find v(pass) at=48n
meas tran done_tone_v find v(done) at=48n
meas tran pass_quiet_v find v(pass) at=94n
meas tran done_quiet_v find v(done) at=94n
let pass_tone = pass_tone_v gt half
let pass_quiet = pass_quiet_v gt half
let done_both = (done_tone_v gt half) + (done_quiet_v gt half)
let wrong = (1 - pass_tone) + pass_quiet + (2 - done_both)
let tone_req_at = tone_req_ns * 1e9
echo "pass_with_tone = $&pass_tone"
echo "pass_without_tone = $&pass_quiet"
echo "tone_req_at_ns = $&tone_req_at"
echo "wrong_verdicts = $&wrong"
.endc
.end
