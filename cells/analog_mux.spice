.subckt analog_mux vcc vddd gnd isense0 isense1 sense2 held itest test_en sel0 sel1 hold hold_b ibias test_supply mux_out test_out

* switched supply
* every level shifter, the tracking string and the test buffer hang on it, so receive mode draws no static current
xm_enable enable_b test_en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_enable vcc enable_b gnd rppd w=0.5u l=190u
xm_supply test_supply enable_b vcc vcc sg13_hv_pmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ wide, the tracking string on it must stay within 20 mV of vcc
xw_enable_b enable_b gnd cparasitic c=5f
xw_test_supply test_supply gnd cparasitic c=10f

* select and hold level shifters
xm_select0_invert select0_b sel0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_select0_invert test_supply select0_b gnd rppd w=0.5u l=95u    $ 50 kohm, rises within 1 ns
xm_select0 select0 select0_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_select0 test_supply select0 gnd rppd w=0.5u l=95u
xm_select1_invert select1_b sel1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_select1_invert test_supply select1_b gnd rppd w=0.5u l=95u
xm_select1 select1 select1_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_select1 test_supply select1 gnd rppd w=0.5u l=95u
xm_hold_invert hold_b hold gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_hold_invert test_supply hold_b gnd rppd w=0.5u l=95u
xm_hold hold_high hold_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_hold test_supply hold_high gnd rppd w=0.5u l=95u
xw_select0_b select0_b gnd cparasitic c=5f
xw_select0 select0 gnd cparasitic c=5f
xw_select1_b select1_b gnd cparasitic c=5f
xw_select1 select1 gnd cparasitic c=5f
xw_hold_b hold_b gnd cparasitic c=3f
xw_hold_high hold_high gnd cparasitic c=3f

* sense currents into rhigh and rppd
* rhigh's -2300 ppm/k takes most of the ptat slope out of the sense, and its process
* spread partly follows the core's rppd, so a healthy sense stays within about 10% of
* nominal at every corner against a window that moves 10% with vcc
xr_sense0_high isense0 sense0_mid gnd rhigh w=2u l=3.2u    $ 2.25 kohm, 60% of the sense
xr_sense0_poly sense0_mid gnd gnd rppd w=1u l=5.78u    $ 1.5 kohm
xr_sense1 isense1 gnd gnd rppd w=1u l=17.1u    $ 4.45 kohm, sense 1 copies the flat stage-1 line, so rppd alone keeps it level
xw_sense0 isense0 gnd cparasitic c=5f
xw_sense1 isense1 gnd cparasitic c=5f

* detector leg: the tracking level until hold, then the held node
* the node waits near the clamp level, so joining moves little charge onto the held node
xm_track detector_leg hold_b track_ref gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_join detector_leg hold_high held gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_track_top test_supply track_ref gnd rppd w=1u l=87.1u    $ 25 kohm string, settles the node within the 4 ns before hold
xr_track_bottom track_ref gnd gnd rppd w=1u l=9.82u
xw_detector_leg detector_leg gnd cparasitic c=3f

* select tree, every switch off with test_en low
* wide switches keep the node within four time constants of a 1 ns clock
* signals stay under 1 V, so nmos switches pass them
xm_pass0 lower_pair select0_b isense0 gnd sg13_hv_nmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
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
