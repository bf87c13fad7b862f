.subckt window_comparator vcc vddd gnd mux_out test_en ibias clamp_ref limit_ref pbias win_ok

* window divider
* the low edge sits at 0.72 and the high edge at 1.42 of a ptat sense, the middle of the
* bands left by a healthy sense over the corners and a doubled or halved one
xr_divider_top vcc high_ref gnd rppd w=1u l=82.87u    $ always on, so the clamp level never moves the detector output
xr_divider_upper high_ref limit_ref gnd rppd w=1u l=7u
xr_divider_lower limit_ref low_ref gnd rppd w=1u l=5.49u    $ the detector's limit, near the middle of the window
xr_divider_shift low_ref clamp_ref gnd rppd w=1u l=0.45u    $ 12 mv at tt; the held level rests 13 to 15 mv below the low edge
xr_divider_bottom clamp_ref gnd gnd rppd w=1u l=11.874u
xw_high_ref high_ref gnd cparasitic c=5f
xw_low_ref low_ref gnd cparasitic c=5f
xw_limit_ref limit_ref gnd cparasitic c=5f
xw_clamp_ref clamp_ref gnd cparasitic c=5f
xc_clamp_ref clamp_ref gnd cap_cmim w=14u l=14u    $ 0.3 pF holds the clamp level while the hold edge kicks it

* bias, sunk by the mux while test_en is high
xm_bias_switch pbias test_en ibias gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ the vddd level suffices, its source sits near 0.2 V
xm_bias_diode pbias pbias vcc vcc sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xw_pbias pbias gnd cparasitic c=5f

* low edge preamplifier, gain 2 to 3 into matched rppd loads
* pmos inputs, because the node and both edges sit under 0.7 V
* the common leg lifts both outputs by 0.2 V, which keeps the next pair out of its ceiling
xm_low_tail low_tail pbias vcc vcc sg13_hv_pmos w=40u l=0.5u ng=1 m=3 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ 120 uA, for a load pole under 0.5 ns
xm_low_node node_amplified mux_out low_tail vcc sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ 20 um2 a side sets most of the offset
xm_low_edge edge_amplified low_ref low_tail vcc sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ well on vcc, its drains stay in saturation up to 1.1 V
xr_node_load node_amplified load_common gnd rppd w=1u l=25.87u    $ 6.7 kohm
xr_edge_load edge_amplified load_common gnd rppd w=1u l=25.87u
xr_load_common load_common gnd gnd rppd w=1u l=6.4u    $ 1.7 kohm
xw_low_tail low_tail gnd cparasitic c=5f
xw_node_amplified node_amplified gnd cparasitic c=3f
xw_edge_amplified edge_amplified gnd cparasitic c=3f

* low edge comparator, high output below the edge
xm_second_tail second_tail pbias vcc vcc sg13_hv_pmos w=40u l=0.5u ng=1 m=3 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ 120 uA, as the preamplifier
xm_second_node low_mirror node_amplified second_tail second_tail sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_second_edge below_low edge_amplified second_tail second_tail sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_low_mirror_diode low_mirror low_mirror gnd gnd sg13_hv_nmos w=8u l=1u ng=1 m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_low_mirror below_low low_mirror gnd gnd sg13_hv_nmos w=8u l=1u ng=1 m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xw_second_tail second_tail gnd cparasitic c=5f
xw_low_mirror low_mirror gnd cparasitic c=3f
xw_below_low below_low gnd cparasitic c=3f

* high edge comparator, high output above the edge
xm_high_tail high_tail pbias vcc vcc sg13_hv_pmos w=40u l=0.5u ng=1 m=3 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ 120 uA, releases win_ok quickly once the limiter pulls the node back
xm_high_node high_mirror mux_out high_tail high_tail sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ small, 30 mV of margin on this edge
xm_high_edge above_high high_ref high_tail high_tail sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ own well for headroom at 1.62 V
xm_high_mirror_diode high_mirror high_mirror gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_high_mirror above_high high_mirror gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw_high_tail high_tail gnd cparasitic c=5f
xw_high_mirror high_mirror gnd cparasitic c=3f
xw_above_high above_high gnd cparasitic c=3f

* win_ok at vddd levels, pulled down by either comparator
* each pull-down passes at its mirror's density about the 24 uA that holds win_ok at half
* of vddd, so it trips close to the balanced level
* the pull-up hangs on test_en, so win_ok is low in receive mode and nothing is drawn there
xm_below_low win_ok below_low gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_above_high win_ok above_high gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_window test_en win_ok gnd rppd w=0.5u l=47.5u    $ about 25 kohm, win_ok rises within 0.5 ns
xw_win_ok win_ok gnd cparasitic c=3f
.ends window_comparator
