.subckt analog_mux vcc vddd gnd isense0 isense1 isense2 held itest test_en sel0 sel1 hold ibias mux_out test_out

* enable level shifter
xm_enable_invert_n test_en_b test_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_enable_invert_p test_en_b test_en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_enable_shift_n1 enable_latch_b test_en gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u    $ wide against the latch at 1.08 V gate drive
xm_enable_shift_n2 enable_latch test_en_b gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_enable_shift_p1 enable_latch_b enable_latch vcc vcc sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ latch, 2.3 times weaker than the pull-down at 1.08 V against 1.98 V
xm_enable_shift_p2 enable_latch enable_latch_b vcc vcc sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm_enable_buffer_n1 enable enable_latch_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ buffers the latch, which is too weak for the loads; the complement follows from this output, so both never sit high together
xm_enable_buffer_p1 enable enable_latch_b vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_enable_buffer_n2 enable_b enable gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_enable_buffer_p2 enable_b enable vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* select level shifters
xm_select0_invert_n sel0_b sel0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select0_invert_p sel0_b sel0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_select0_shift_n1 select0_latch_b sel0 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_select0_shift_n2 select0_latch sel0_b gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_select0_shift_p1 select0_latch_b select0_latch vcc vcc sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm_select0_shift_p2 select0_latch select0_latch_b vcc vcc sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm_select0_buffer_n1 select0 select0_latch_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select0_buffer_p1 select0 select0_latch_b vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_select0_buffer_n2 select0_b select0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select0_buffer_p2 select0_b select0 vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_select1_invert_n sel1_b sel1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select1_invert_p sel1_b sel1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_select1_shift_n1 select1_latch_b sel1 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_select1_shift_n2 select1_latch sel1_b gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_select1_shift_p1 select1_latch_b select1_latch vcc vcc sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm_select1_shift_p2 select1_latch select1_latch_b vcc vcc sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm_select1_buffer_n1 select1 select1_latch_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select1_buffer_p1 select1 select1_latch_b vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_select1_buffer_n2 select1_b select1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select1_buffer_p2 select1_b select1 vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold level shifter
xm_hold_invert_n hold_b hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_hold_invert_p hold_b hold vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_hold_shift_n1 hold_latch_b hold gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_hold_shift_n2 hold_latch hold_b gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_hold_shift_p1 hold_latch_b hold_latch vcc vcc sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm_hold_shift_p2 hold_latch hold_latch_b vcc vcc sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm_hold_buffer_n1 hold_high hold_latch_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_hold_buffer_p1 hold_high hold_latch_b vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_hold_buffer_n2 hold_low hold_high gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_hold_buffer_p2 hold_low hold_high vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* channel decode
xm_decode0_n1 decode0_b enable decode0_x gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode0_n2 decode0_x select1_b decode0_y gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode0_n3 decode0_y select0_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode0_p1 decode0_b enable vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode0_p2 decode0_b select1_b vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode0_p3 decode0_b select0_b vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode0_n decode0 decode0_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode0_p decode0 decode0_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode1_n1 decode1_b enable decode1_x gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode1_n2 decode1_x select1_b decode1_y gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode1_n3 decode1_y select0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode1_p1 decode1_b enable vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode1_p2 decode1_b select1_b vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode1_p3 decode1_b select0 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode1_n decode1 decode1_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode1_p decode1 decode1_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode2_n1 decode2_b enable decode2_x gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode2_n2 decode2_x select1 decode2_y gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode2_n3 decode2_y select0_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode2_p1 decode2_b enable vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode2_p2 decode2_b select1 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode2_p3 decode2_b select0_b vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode2_n decode2 decode2_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode2_p decode2 decode2_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode3_n1 decode3_b enable decode3_x gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode3_n2 decode3_x select1 decode3_y gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode3_n3 decode3_y select0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_decode3_p1 decode3_b enable vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode3_p2 decode3_b select1 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode3_p3 decode3_b select0 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode3_n decode3 decode3_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_decode3_p decode3 decode3_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* channel 3 tracks on the clamp level and joins the held node only once it is held
* so the charge left on the node by the previous channel never reaches the held node
xm_join_n1 join_b decode3 join_x gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ waits for the tracking switch to open
xm_join_n2 join_x hold_high join_y gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_join_n3 join_y track_go_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_join_p1 join_b decode3 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_join_p2 join_b hold_high vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_join_p3 join_b track_go_b vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_join_n join join_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_join_p join join_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_track_n1 track_b decode3 track_x gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_track_n2 track_x hold_low gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_track_p1 track_b decode3 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_p2 track_b hold_low vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_n track track_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_p track track_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_track_drive_n track_drive track_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ drives the delay alone, so the logic node stays sharp
xm_track_drive_p track_drive track_b vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_track_delay track_drive track_slow gnd rppd w=0.5u l=40u    $ with the cmim, 1 ns, so a select glitch through channel 3 never reaches the switch
xc_track_delay track_slow gnd cap_cmim w=5u l=5u
xm_track_go_n1 track_go_b track track_go_x gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ turns on late and off at once
xm_track_go_n2 track_go_x track_slow gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_track_go_p1 track_go_b track vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_go_p2 track_go_b track_slow vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_go_n track_go track_go_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_go_p track_go track_go_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense current to voltage, always on so that enabling kicks no mirror gate
xm_sense0_diode isense0 isense0 vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u    $ keeps isense0 above 0.5 V, small gates recover fast
xm_sense0_out1 sense0 isense0 vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_sense0_out2 sense0 isense0 vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xr_sense0 sense0 gnd gnd rppd w=1u l=36u    $ 0.38 V at 40 uA
xm_sense1_diode isense1 isense1 vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_sense1_out1 sense1 isense1 vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_sense1_out2 sense1 isense1 vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xr_sense1 sense1 gnd gnd rppd w=1u l=36u
xm_sense2_diode isense2 isense2 vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_sense2_out1 sense2 isense2 vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_sense2_out2 sense2 isense2 vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xr_sense2 sense2 gnd gnd rppd w=1u l=36u
xw_sense0 sense0 gnd cparasitic c=5f
xw_sense1 sense1 gnd cparasitic c=5f
xw_sense2 sense2 gnd cparasitic c=5f

* transmission gates
xm_gate0_n mux_out decode0 sense0 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gate0_p mux_out decode0_b sense0 vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gate1_n mux_out decode1 sense1 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gate1_p mux_out decode1_b sense1 vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gate2_n mux_out decode2 sense2 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gate2_p mux_out decode2_b sense2 vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gate3_n mux_out join held gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gate3_p mux_out join_b held vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_track mux_out track_go track_ref gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ the level is low, an nmos passes it
xm_park mux_out enable_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw_mux_out mux_out gnd cparasitic c=10f

* tracking level near the clamp level, from its own string so the charge on the node never disturbs the clamp
* always on, a switch in the string would move the ratio
* a few mV of error here moves the held level by under 0.1 of it
xr_track_top vcc track_ref gnd rppd w=1u l=167.5u    $ 50 kohm string, 36 uA, same width as the window string so the ratio tracks
xr_track_bottom track_ref gnd gnd rppd w=1u l=24.48u

* bias from itest, always on so that enabling moves no large gate
xm_reference1 itest itest gnd gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ 50 uA a unit, vdsat near 0.1 V for the emitter sink
xm_reference2 itest itest gnd gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_bias_leg bias_leg itest gnd gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_bias_switch pbias enable bias_leg gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_bias_diode pbias pbias vcc vcc sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u    $ short, the small gate settles within 3 ns of enable
xm_bias_off pbias enable vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_comparator_bias ibias itest gnd gnd sg13_hv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u    $ 40 uA

* test buffer
* the follower collector sits on vddd, so its vce never exceeds 1.32 V
xm_follow_source follow pbias vcc vcc sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_follow follow mux_out gnd follow sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ own well, so the shift up roughly cancels the vbe below
xm_follow_off follow enable_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ holds the emitter follower off with test mode
xq_buffer vddd follow test_out gnd npn13G2 Nx=1    $ 0.35 mA gives under 1 ns into 10 pF
xm_sink1 test_out itest gnd gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ no current flows while the follower is off
xm_sink2 test_out itest gnd gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_sink3 test_out itest gnd gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_sink4 test_out itest gnd gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_sink5 test_out itest gnd gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_sink6 test_out itest gnd gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_sink7 test_out itest gnd gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xw_follow follow gnd cparasitic c=5f
.ends analog_mux
