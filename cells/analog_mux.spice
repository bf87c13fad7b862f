.subckt analog_mux vcc vddd gnd isense0 isense1 sense2 held itest test_en sel0 sel1 hold hold_b clamp_ref ibias lo_tail test_supply mux_out test_out

* switched supply
* every level shifter and the test buffer hang on it, so receive mode draws no static current
xm_enable enable_b test_en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_enable vcc enable_b gnd rppd w=0.5u l=190u
xm_supply test_supply enable_b vcc vcc sg13_hv_pmos w=160u l=0.45u ng=1 as=54.4p ad=54.4p ps=320.68u pd=320.68u    $ wide, sense 2's mirror needs test_supply near vcc
xw_enable_b enable_b gnd cparasitic c=5f
xw_test_supply test_supply gnd cparasitic c=10f

* select level shifters
* a resistor-loaded first stage drives one inverter; inverters on the test supply drive the
* switch gates, so a select reaches the switches within 0.3 ns and draws nothing at rest
xm_select0_level select0_raw sel0 gnd gnd sg13_hv_nmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u    $ wide, its gate sees only vddd
xr_select0_level test_supply select0_raw gnd rppd w=0.5u l=38u    $ 20 kohm into one inverter gate
xm_select0_up select0 select0_raw test_supply test_supply sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_select0_down select0 select0_raw gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_select0_b_up select0_b select0 test_supply test_supply sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_select0_b_down select0_b select0 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_select1_level select1_raw sel1 gnd gnd sg13_hv_nmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xr_select1_level test_supply select1_raw gnd rppd w=0.5u l=38u
xm_select1_up select1 select1_raw test_supply test_supply sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_select1_down select1 select1_raw gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_select1_b_up select1_b select1 test_supply test_supply sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_select1_b_down select1_b select1 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw_select0_raw select0_raw gnd cparasitic c=3f
xw_select1_raw select1_raw gnd cparasitic c=3f
xw_select0_b select0_b gnd cparasitic c=5f
xw_select0 select0 gnd cparasitic c=5f
xw_select1_b select1_b gnd cparasitic c=5f
xw_select1 select1 gnd cparasitic c=5f

* hold level shifter
xm_hold_invert hold_b hold gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_hold_invert test_supply hold_b gnd rppd w=0.5u l=95u
* an inverter gives the join its gate within 0.2 ns of the clamp's, so their charges
* meet on the held node before the tone can arrive
xm_hold_up hold_high hold_b test_supply test_supply sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_hold_down hold_high hold_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xw_hold_b hold_b gnd cparasitic c=3f
xw_hold_high hold_high gnd cparasitic c=3f

* sense currents into rhigh and rppd
* rhigh's -2300 ppm/k takes most of the ptat slope out of the sense, and its process
* spread partly follows the core's rppd, so a healthy sense stays within about 10% of
* nominal at every corner against a window that moves 10% with vcc
xr_sense0_high sense0 sense0_mid gnd rhigh w=2u l=3.2u    $ 2.25 kohm, 60% of the sense
xr_sense0_poly sense0_mid gnd gnd rppd w=1u l=5.78u    $ 1.5 kohm
xr_sense1 isense1 gnd gnd rppd w=1u l=17.1u    $ 4.45 kohm, sense 1 copies the flat stage-1 line, so rppd alone keeps it level
xw_sense0 sense0 gnd cparasitic c=5f
xw_sense1 isense1 gnd cparasitic c=5f

* lo sense
* In test mode a small current is pushed into the lo buffer's tail node. A running tail
* sinks it and the node stays a vbe below the pair's bases, with or without the lo; a
* dead tail lets the current lift the node to near the test supply. Sense 0's core
* current reaches its resistor only through the pmos on the tail node, so it is
* steered away once the node passes 0.75 of the test supply.
xm_lo_bias_sink lo_bias_gate itest gnd gnd sg13_hv_nmos w=6.4u l=0.5u ng=1 as=2.18p ad=2.18p ps=13.48u pd=13.48u    $ 20 ua
xm_lo_bias_diode lo_bias_gate lo_bias_gate test_supply test_supply sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_lo_push lo_tail lo_bias_gate test_supply vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ 1% of the tail; well on vcc, so the tail node never forward biases it
xr_lo_filter lo_tail lo_tail_filtered gnd rppd w=0.5u l=9.5u    $ 5 kohm into 0.2 pf, takes out the lo ripple within 1 ns
xc_lo_filter lo_tail_filtered gnd cap_cmim w=11.5u l=11.5u
xr_lo_threshold_top test_supply lo_threshold gnd rppd w=1u l=96u    $ 25 kohm over 75 kohm
xr_lo_threshold_bottom lo_threshold gnd gnd rppd w=1u l=288u
xm_lo_running sense0 lo_tail_filtered isense0 isense0 sg13_hv_pmos w=200u l=1u ng=1 as=68p ad=68p ps=400.68u pd=400.68u    $ wide, low vsg leaves the core line its headroom
xm_lo_dead gnd lo_threshold isense0 isense0 sg13_hv_pmos w=200u l=1u ng=1 as=68p ad=68p ps=400.68u pd=400.68u    $ takes the core line from a dead tail, and while test_en is low
xw_lo_tail lo_tail gnd cparasitic c=3f
xw_lo_bias_gate lo_bias_gate gnd cparasitic c=3f
xw_lo_threshold lo_threshold gnd cparasitic c=3f
xw_isense0 isense0 gnd cparasitic c=5f

* detector leg: the clamp level until hold, then the held node
* the leg waits at the held node's own level, so joining moves little charge onto it
xm_track detector_leg hold_b clamp_ref gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_join detector_leg hold_high held gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xw_detector_leg detector_leg gnd cparasitic c=3f

* select tree, every switch off with test_en low
* wide switches keep the node within four time constants of a 1 ns clock
* signals stay under 1 V, so nmos switches pass them
xm_pass0 lower_pair select0_b sense0 gnd sg13_hv_nmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm_pass1 lower_pair select0 isense1 gnd sg13_hv_nmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm_pass2 upper_pair select0_b sense2 gnd sg13_hv_nmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm_pass3 upper_pair select0 detector_leg gnd sg13_hv_nmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm_pass_lower mux_out select1_b lower_pair gnd sg13_hv_nmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm_pass_upper mux_out select1 upper_pair gnd sg13_hv_nmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xw_lower_pair lower_pair gnd cparasitic c=3f
xw_upper_pair upper_pair gnd cparasitic c=3f
xw_mux_out mux_out gnd cparasitic c=10f

* bias from itest, always on so that enabling moves no large gate
xm_reference itest itest gnd gnd sg13_hv_nmos w=16u l=0.5u ng=1 m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u    $ 50 uA a unit, small gates so a kick from test_out dies within 0.3 ns
xm_comparator_bias ibias itest gnd gnd sg13_hv_nmos w=12.8u l=0.5u ng=1 as=4.35p ad=4.35p ps=26.28u pd=26.28u    $ 40 uA

* test buffer
* the follower collector sits on vddd, so its vce never exceeds 1.32 V
xm_follow_diode follow_bias follow_bias test_supply test_supply sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr_follow_bias follow_bias gnd gnd rppd w=1u l=116u    $ 30 kohm, 20 to 40 uA over the corners
xm_follow_source follow follow_bias test_supply test_supply sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ twice the diode, the base current of a rising step comes from here
xm_follow follow mux_out gnd follow sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ own well and wide, so the base stays near vddd at the top of the range
xq_buffer vddd follow test_out gnd npn13G2 Nx=4    $ four emitters stay out of high injection while a step charges 10 pF
xm_sink test_out itest gnd gnd sg13_hv_nmos w=16u l=0.5u ng=1 m=7 as=5.44p ad=5.44p ps=32.68u pd=32.68u    $ 0.35 mA, no current flows while the follower is off
xw_follow follow gnd cparasitic c=5f
xw_follow_bias follow_bias gnd cparasitic c=3f
.ends analog_mux
