test block bench: detector, analog mux and window comparator with stand-ins for the rest of the channel

.param rf_amp=25m
.param leak_phase=180
.param mode=1 tone_on=0 rf_on=0
.param sense_nominal=40u
.options method=gear reltol=1e-4

* supplies, one for each cell so their currents can be read
vcc_detector vcc_detector 0 {vdd}
vcc_mux vcc_mux 0 {vdd}
vcc_comparator vcc_comparator 0 {vdd}
vddd_cells vddd 0 {vddd}
vddd_mux vddd_mux 0 {vddd}
vbench bench 0 {vdd}
vlogic logic_supply 0 {vddd}

* bias currents from ptat_bias
iidet bench idet 100u
iitest bench itest 100u

* sense currents into the mux: ptat over an rppd, like the bias core, so the rppd of the sense cancels
* channel 2 takes a level, made here from its current in the load sense's own 15 kohm
* mode 1 takes each channel dead, then doubled, 1 ns into the slot after it was read
.param probe_typical=107.31u
vprobe probe 0 1
xr_probe probe 0 0 rppd w=1u l=36u
bsense0 0 isense0 i = {sense_nominal} * (temper + 273.15) / 300.15 * -i(vprobe) / {probe_typical} * (mode == 1 ? pwl(time, 0,1, 27e-9,1, 27.05e-9,0, 45e-9,0, 45.05e-9,2, 1,2) : 1)
bsense1 0 isense1 i = {sense_nominal} * (temper + 273.15) / 300.15 * -i(vprobe) / {probe_typical} * (mode == 1 ? pwl(time, 0,1, 33e-9,1, 33.05e-9,0, 51e-9,0, 51.05e-9,2, 1,2) : 1)
bsense2 0 sense2 i = {sense_nominal / 2} * (temper + 273.15) / 300.15 * -i(vprobe) / {probe_typical} * (mode == 1 ? pwl(time, 0,1, 39e-9,1, 39.05e-9,0, 57e-9,0, 57.05e-9,2, 1,2) : 1)
xr_sense2 sense2 0 0 rppd w=1u l=57u

* stage-1 output: tone from 12 ns behind 200 ohm on top of vcc, lo leakage 20 dB down
vtone tone_source bench sin(0 {rf_amp * tone_on} 61g 12n 0 {leak_phase})
rsource tone_source leak_source 200
vleak leak_source rf1 sin(0 {rf_amp / 10 * rf_on} 61g 0 0 0)

* logic inputs behind 50 ohm with 50 ps edges
* mode 1 raises test_en at 1 ns and steps sel through channels 0, 1, 2 three times from 20 ns, 6 ns each
* modes 2 and 3 go from channel 2 to channel 3 at 1 ns and raise hold at 5 ns
btest_en test_en_drive 0 v = v(logic_supply) * (mode == 1 ? pwl(time, 0,0, 1e-9,0, 1.05e-9,1, 1,1) : 1)
bsel0 sel0_drive 0 v = v(logic_supply) * (mode == 1 ? pwl(time, 0,0, 26e-9,0, 26.05e-9,1, 32e-9,1, 32.05e-9,0, 44e-9,0, 44.05e-9,1, 50e-9,1, 50.05e-9,0, 62e-9,0, 62.05e-9,1, 68e-9,1, 68.05e-9,0, 1,0) : pwl(time, 0,0, 1e-9,0, 1.05e-9,1, 1,1))
bsel1 sel1_drive 0 v = v(logic_supply) * (mode == 1 ? pwl(time, 0,0, 32e-9,0, 32.05e-9,1, 38e-9,1, 38.05e-9,0, 50e-9,0, 50.05e-9,1, 56e-9,1, 56.05e-9,0, 68e-9,0, 68.05e-9,1, 1,1) : 1)
bhold hold_drive 0 v = v(logic_supply) * (mode == 1 ? 0 : pwl(time, 0,0, 5e-9,0, 5.05e-9,1, 1,1))
rtest_en test_en_drive test_en 50
rsel0 sel0_drive sel0 50
rsel1 sel1_drive sel1 50
rhold hold_drive hold 50

* a running lo tail
vlo_tail lo_tail 0 0.65

* cells
xdetector vcc_detector 0 rf1 idet itest hold_b clamp_ref limit_ref pbias held detector
xmux vcc_mux vddd_mux 0 isense0 isense1 sense2 held itest test_en sel0 sel1 hold hold_b clamp_ref ibias lo_tail test_supply mux_out test_out analog_mux
xcomparator vcc_comparator vddd 0 mux_out test_en ibias clamp_ref limit_ref pbias win_ok window_comparator

* loads
ctest_out test_out 0 10p
cwin_ok win_ok 0 5f

.control
set num_threads=1

* mode 1: sense channels, nominal then dead then doubled
op
let supply_off_ua = -1e6 * (i(vcc_detector) + i(vcc_mux) + i(vcc_comparator) + i(vddd_mux))
echo "supply_off_ua = $&supply_off_ua"
let half_vddd = v(vddd) / 2
set half = "$&half_vddd"
save mux_out test_out win_ok idet xdetector.collector vddd_mux vcc_detector#branch vcc_mux#branch vcc_comparator#branch vddd_mux#branch
tran 10p 74n
rusage trantime tranpoints
meas tran win00 find v(win_ok) at=25.8n
meas tran win01 find v(win_ok) at=31.8n
meas tran win02 find v(win_ok) at=37.8n
meas tran win10 find v(win_ok) at=43.8n
meas tran win11 find v(win_ok) at=49.8n
meas tran win12 find v(win_ok) at=55.8n
meas tran win20 find v(win_ok) at=61.8n
meas tran win21 find v(win_ok) at=67.8n
meas tran win22 find v(win_ok) at=73.8n
meas tran sense_nominal_v find v(mux_out) at=25.8n
meas tran sense_dead_v find v(mux_out) at=43.8n
meas tran sense_doubled_v find v(mux_out) at=61.8n
meas tran test_out_nominal_v find v(test_out) at=25.8n
meas tran ready when v(win_ok)=$half rise=1
let ready_ns = 1e9 * ready - 1
meas tran verdict_fall when v(win_ok)=$half fall=1 from=38n
let select_to_verdict_ns = 1e9 * verdict_fall - 38
meas tran node_before find v(mux_out) at=37.95n
let node_start = 0.95 * node_before
let node_target = 0.368 * node_before
meas tran node_leave when v(mux_out)=$&node_start fall=1 from=38n
meas tran node_fall when v(mux_out)=$&node_target fall=1 from=38n
meas tran buffer_start find v(test_out) at=55.95n
meas tran buffer_final find v(test_out) at=61.8n
let buffer_target = buffer_final - 0.01 * (buffer_final - buffer_start)
meas tran buffer_settle when v(test_out)=$&buffer_target rise=1 from=56n
let vce_detector_a = vecmax(v(xdetector.collector))
let vce_reference = vecmax(v(idet))
let vce_buffer_a = vecmax(v(vddd_mux) - v(test_out))
let verdict_ch0_nominal = win00 gt $half
let verdict_ch1_nominal = win01 gt $half
let verdict_ch2_nominal = win02 gt $half
let verdict_ch0_dead = win10 gt $half
let verdict_ch1_dead = win11 gt $half
let verdict_ch2_dead = win12 gt $half
let verdict_ch0_doubled = win20 gt $half
let verdict_ch1_doubled = win21 gt $half
let verdict_ch2_doubled = win22 gt $half
let node_tau_ns = 1e9 * (node_fall - node_leave) / 0.949
let test_out_rise_settle_ns = 1e9 * (buffer_settle - 56e-9)
let sense_wrong = 3 - verdict_ch0_nominal - verdict_ch1_nominal - verdict_ch2_nominal + verdict_ch0_dead + verdict_ch1_dead + verdict_ch2_dead + verdict_ch0_doubled + verdict_ch1_doubled + verdict_ch2_doubled
echo "verdict_ch0_nominal = $&verdict_ch0_nominal"
echo "verdict_ch1_nominal = $&verdict_ch1_nominal"
echo "verdict_ch2_nominal = $&verdict_ch2_nominal"
echo "verdict_ch0_dead = $&verdict_ch0_dead"
echo "verdict_ch1_dead = $&verdict_ch1_dead"
echo "verdict_ch2_dead = $&verdict_ch2_dead"
echo "verdict_ch0_doubled = $&verdict_ch0_doubled"
echo "verdict_ch1_doubled = $&verdict_ch1_doubled"
echo "verdict_ch2_doubled = $&verdict_ch2_doubled"
echo "sense_nominal_v = $&sense_nominal_v"
echo "sense_dead_v = $&sense_dead_v"
echo "sense_doubled_v = $&sense_doubled_v"
echo "test_out_nominal_v = $&test_out_nominal_v"
echo "ready_ns = $&ready_ns"
echo "select_to_verdict_ns = $&select_to_verdict_ns"
echo "node_tau_ns = $&node_tau_ns"
echo "test_out_rise_settle_ns = $&test_out_rise_settle_ns"
set sense_wrong = "$&sense_wrong"
set vce_detector_a = "$&vce_detector_a"
set vce_reference = "$&vce_reference"
set vce_buffer_a = "$&vce_buffer_a"

* mode 2: detector on channel 3 from 1 ns, hold at 5 ns, tone from 12 ns
alterparam mode=2
alterparam rf_on=1
alterparam tone_on=1
reset
save mux_out test_out win_ok clamp_ref xcomparator.low_ref xdetector.collector vddd_mux vcc_detector#branch vcc_mux#branch vcc_comparator#branch vddd_mux#branch
tran 0.5p 17.5n 0 0.5p
rusage trantime tranpoints
meas tran clamp_level find v(clamp_ref) at=4.95n
meas tran node_tracked find v(mux_out) at=4.95n
meas tran node_held find v(mux_out) at=12n
meas tran out_held find v(test_out) at=12n
meas tran win_notone find v(win_ok) at=11.95n
meas tran low_edge find v(xcomparator.low_ref) at=12n
meas tran node_tone find v(mux_out) at=17n
meas tran out_tone find v(test_out) at=17n
meas tran out_tone_late find v(test_out) at=17.5n
meas tran win_tone find v(win_ok) at=17n
meas tran current_detector avg i(vcc_detector) from=9n to=12n
meas tran current_mux avg i(vcc_mux) from=9n to=12n
meas tran current_comparator avg i(vcc_comparator) from=9n to=12n
meas tran current_buffer avg i(vddd_mux) from=9n to=12n
let supply_test_ma = -1e3 * (current_detector + current_mux + current_comparator + current_buffer)
let supply_detector_ma = -1e3 * current_detector
let supply_mux_ma = -1e3 * current_mux
let supply_comparator_ma = -1e3 * current_comparator
let supply_buffer_vddd_ma = -1e3 * current_buffer
let vce_detector_b = vecmax(v(xdetector.collector))
let vce_buffer_b = vecmax(v(vddd_mux) - v(test_out))
let clamp_error_mv = 1e3 * (node_tracked - clamp_level)
let pedestal_mv = 1e3 * (node_held - clamp_level)
let step_mv = 1e3 * (node_tone - node_held)
let step_test_out_mv = 1e3 * (out_tone - out_held)
let test_out_unsettled_pct = 100 * (out_tone_late - out_tone) / (out_tone - out_held)
let verdict_tone = win_tone gt $half
let verdict_notone = win_notone gt $half
let tone_margin_mv = 1e3 * (node_tone - low_edge)
let notone_margin_mv = 1e3 * (low_edge - node_held)
echo "step_mv = $&step_mv"
echo "step_test_out_mv = $&step_test_out_mv"
echo "test_out_unsettled_pct = $&test_out_unsettled_pct"
echo "verdict_tone = $&verdict_tone"
echo "verdict_notone = $&verdict_notone"
echo "tone_margin_mv = $&tone_margin_mv"
echo "notone_margin_mv = $&notone_margin_mv"
echo "clamp_error_mv = $&clamp_error_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "supply_test_ma = $&supply_test_ma"
echo "supply_detector_ma = $&supply_detector_ma"
echo "supply_mux_ma = $&supply_mux_ma"
echo "supply_comparator_ma = $&supply_comparator_ma"
echo "supply_buffer_vddd_ma = $&supply_buffer_vddd_ma"
set verdict_tone = "$&verdict_tone"
set verdict_notone = "$&verdict_notone"
set vce_detector_b = "$&vce_detector_b"
set vce_buffer_b = "$&vce_buffer_b"

* mode 3: hold droop over 1 us without rf, from 15 ns after hold
alterparam mode=3
alterparam rf_on=0
alterparam tone_on=0
reset
save mux_out win_ok xdetector.collector vddd_mux test_out
tran 0.2n 1.03u
rusage trantime tranpoints
meas tran droop_start find v(mux_out) at=20n
meas tran droop_end find v(mux_out) at=1.02u
meas tran win_hold max v(win_ok) from=20n to=1.02u
let vce_detector_c = vecmax(v(xdetector.collector))
let vce_buffer_c = vecmax(v(vddd_mux) - v(test_out))
let hold_droop_mv = 1e3 * (droop_start - droop_end)
let verdict_hold = win_hold gt $half
echo "hold_droop_mv = $&hold_droop_mv"
echo "verdict_hold = $&verdict_hold"

* highest vce of every hbt, and the count of wrong verdicts
let vce_all = vector(7)
let vce_all[0] = $vce_detector_a
let vce_all[1] = $vce_detector_b
let vce_all[2] = vce_detector_c
let vce_all[3] = $vce_reference
let vce_all[4] = $vce_buffer_a
let vce_all[5] = $vce_buffer_b
let vce_all[6] = vce_buffer_c
let vce_max_v = vecmax(vce_all)
let vce_buffer_v = vecmax(vce_all[4,6])
let wrong_verdicts = $sense_wrong + 1 - $verdict_tone + $verdict_notone + verdict_hold
echo "vce_max_v = $&vce_max_v"
echo "vce_buffer_v = $&vce_buffer_v"
echo "wrong_verdicts = $&wrong_verdicts"
.endc
.end
