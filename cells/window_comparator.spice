.subckt window_comparator vcc vddd gnd mux_out test_en ibias clamp_ref win_ok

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

* window divider
xr_divider_top vcc high_ref gnd rppd w=1u l=75u    $ always on, so the clamp level never moves the detector output
xr_divider_window high_ref low_ref gnd rppd w=1u l=17.77u
xr_divider_shift low_ref clamp_ref gnd rppd w=1u l=0.5u    $ 13 mV, half the designed step at slow_hot
xr_divider_bottom clamp_ref gnd gnd rppd w=1u l=13.61u
xw_high_ref high_ref gnd cparasitic c=5f
xw_low_ref low_ref gnd cparasitic c=5f
xw_clamp_ref clamp_ref gnd cparasitic c=5f

* bias, sunk by the mux
xm_bias_switch pbias enable ibias gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_bias_diode1 pbias pbias vcc vcc sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u    $ 10 uA a unit, small gates settle within 3 ns of enable
xm_bias_diode2 pbias pbias vcc vcc sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_bias_diode3 pbias pbias vcc vcc sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_bias_diode4 pbias pbias vcc vcc sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_bias_off pbias enable vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_nbias_leg nbias pbias vcc vcc sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_nbias_diode nbias nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 10 uA a unit
xm_nbias_off nbias enable_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shift up into the hbt range
* the node and both edges go through matched followers, so the shift cancels
xm_node_source node_follow pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u    $ 20 uA, large so the follower currents match to 0.5%
xm_node_follow node_follow mux_out gnd node_follow sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ own well, a mos gate on the held node
xm_low_source low_follow pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_low_follow low_follow low_ref gnd low_follow sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_high_source high_follow pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_high_follow high_follow high_ref gnd high_follow sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xw_node_follow node_follow gnd cparasitic c=3f
xw_low_follow low_follow gnd cparasitic c=3f
xw_high_follow high_follow gnd cparasitic c=3f

* collector supplies, off with the comparator so no hbt keeps vcc across it
* the common drops keep vce under 1.5 V at 1.98 V and leave the collectors above the bases at 1.62 V
xr_collector_delay enable_b collector_gate gnd rppd w=0.5u l=50u    $ with the cmim, 8 ns, so the collectors rise after the bases and tails
xc_collector_delay collector_gate gnd cap_cmim w=14u l=14u
xm_collector_switch collector_top collector_gate vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr_collector_first collector_top first_supply gnd rppd w=1u l=19u    $ 5 kohm, 0.4 V at 80 uA
xr_collector_second collector_top second_supply gnd rppd w=1u l=19u    $ 5 kohm, 0.2 V at 40 uA
xm_first_off first_supply enable_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_second_off second_supply enable_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* low edge comparator
xq_low_node1 low_collector_node node_follow low_emitter gnd npn13G2 Nx=1    $ four instances a side average the area mismatch
xq_low_node2 low_collector_node node_follow low_emitter gnd npn13G2 Nx=1
xq_low_node3 low_collector_node node_follow low_emitter gnd npn13G2 Nx=1
xq_low_node4 low_collector_node node_follow low_emitter gnd npn13G2 Nx=1
xq_low_edge1 low_collector_edge low_follow low_emitter gnd npn13G2 Nx=1
xq_low_edge2 low_collector_edge low_follow low_emitter gnd npn13G2 Nx=1
xq_low_edge3 low_collector_edge low_follow low_emitter gnd npn13G2 Nx=1
xq_low_edge4 low_collector_edge low_follow low_emitter gnd npn13G2 Nx=1
xm_low_tail1 low_emitter nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 40 uA
xm_low_tail2 low_emitter nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_low_tail3 low_emitter nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_low_tail4 low_emitter nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_low_node first_supply low_collector_node gnd rppd w=1u l=58u    $ 15 kohm, gain 8 a stage
xr_low_edge first_supply low_collector_edge gnd rppd w=1u l=58u
xq_low_second_node low_second_node low_collector_node low_second_emitter gnd npn13G2 Nx=1    $ single instances, the first stage gain divides their offset
xq_low_second_edge low_second_edge low_collector_edge low_second_emitter gnd npn13G2 Nx=1
xm_low_second_tail1 low_second_emitter nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_low_second_tail2 low_second_emitter nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_low_second_node second_supply low_second_node gnd rppd w=1u l=58u
xr_low_second_edge second_supply low_second_edge gnd rppd w=1u l=58u
xm_low_diode low_mirror low_mirror vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_low_mirror above_raw low_mirror vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_low_output_diode low_mirror low_second_node low_output_tail gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ fully steered by 10 mV at the input
xm_low_output above_raw low_second_edge low_output_tail gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_low_output_taila low_output_tail nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_low_output_tailb low_output_tail nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_low_off above_raw enable_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_above_b_n above_b above_raw gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ restores the low level, which sits on the output stage tail
xm_above_b_p above_b above_raw vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_above_n above above_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_above_p above above_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* high edge comparator
xq_high_node1 high_collector_node node_follow high_emitter gnd npn13G2 Nx=1
xq_high_node2 high_collector_node node_follow high_emitter gnd npn13G2 Nx=1
xq_high_edge1 high_collector_edge high_follow high_emitter gnd npn13G2 Nx=1
xq_high_edge2 high_collector_edge high_follow high_emitter gnd npn13G2 Nx=1
xm_high_tail1 high_emitter nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_high_tail2 high_emitter nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_high_node first_supply high_collector_node gnd rppd w=1u l=58u
xr_high_edge first_supply high_collector_edge gnd rppd w=1u l=58u
xq_high_second_node high_second_node high_collector_node high_second_emitter gnd npn13G2 Nx=1
xq_high_second_edge high_second_edge high_collector_edge high_second_emitter gnd npn13G2 Nx=1
xm_high_second_tail1 high_second_emitter nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_high_second_tail2 high_second_emitter nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_high_second_node second_supply high_second_node gnd rppd w=1u l=58u
xr_high_second_edge second_supply high_second_edge gnd rppd w=1u l=58u
xm_high_diode high_mirror high_mirror vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_high_mirror below_raw high_mirror vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_high_output_diode high_mirror high_second_edge high_output_tail gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_high_output below_raw high_second_node high_output_tail gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_high_output_taila high_output_tail nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_high_output_tailb high_output_tail nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_high_off below_raw enable_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_below_b_n below_b below_raw gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_below_b_p below_b below_raw vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_below_n below below_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_below_p below below_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* window and
xm_window_n1 window_b above window_x gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_window_n2 window_x below window_y gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_window_n3 window_y enable gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_window_p1 window_b above vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_window_p2 window_b below vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_window_p3 window_b enable vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output level shifter
xm_down_n window window_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ hv gates take the vcc swing, the source sits on vddd
xm_down_p window window_b vddd vddd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ wide for 1.08 V gate drive
xm_out1_n window_ok_b window gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_out1_p window_ok_b window vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_out2_n win_ok window_ok_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_out2_p win_ok window_ok_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends window_comparator
