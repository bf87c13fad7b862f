.subckt detector vcc gnd rf1 idet itest hold_b clamp_ref limit_ref pbias held

* bias reference
xq_reference1 idet idet gnd gnd npn13G2 Nx=1    $ two references against two detector instances, 100 ua in all
xq_reference2 idet idet gnd gnd npn13G2 Nx=1
xc_reference idet gnd cap_cmim w=10u l=10u     $ grounds the reference at rf
xr_bias idet base gnd rppd w=0.5u l=7u         $ about 4 kohm, far above the base reactance and small against base current

* square-law device
xc_tap rf1 base cap_cmim w=8u l=8u             $ 96 fF, large against both detector bases
xq_detect1 collector base gnd gnd npn13G2 Nx=1  $ two single-emitter instances double the step current for a small load on the tank
xq_detect2 collector base gnd gnd npn13G2 Nx=1
xw_base base gnd cparasitic c=2f
xc_ripple collector gnd cap_cmim w=6u l=6u     $ shorts the 61 GHz collector current
xw_collector collector gnd cparasitic c=3f

* current mirror turns the rise in collector current into a rising output
xm_diode collector collector vcc vcc sg13_hv_pmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u     $ wide, keeps the collector 0.6 V above ground at slow_cold
xm_output output collector vcc vcc sg13_hv_pmos w=160u l=0.45u ng=8 as=42.4p ad=38.4p ps=44.24u pd=3.84u    $ eight fingers on shared drains keep the output node light
xm_offset output itest gnd gnd sg13_hv_nmos w=160u l=0.5u ng=10 as=41.6p ad=38.4p ps=37.2u pd=4.8u    $ takes 0.5 mA of the 0.8 mA, so the load can be large
xr_load output gnd gnd rppd w=1u l=12.5u           $ 3.3 kohm, 1 V at the remaining 0.3 mA
xw_output output gnd cparasitic c=5f

* hold
xc_hold held output cap_cmim w=15u l=15u       $ 0.34 pF, 70% of the step reaches the comparator node; more would load the window divider while tracking
xm_clamp held hold_b clamp_ref gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ wide enough to follow the output's settling, small enough to inject little at the hold edge
xw_held held gnd cparasitic c=3f

* limiter
* Once the held node reaches limit_ref, an amplifier sinks current from the output node
* and holds it there, so a step larger than designed stays inside the window. Acting on
* the output rather than the held node leaves the charge on the hold capacitor alone.
xm_limit_tail limit_tail pbias vcc vcc sg13_hv_pmos w=40u l=0.5u ng=1 m=3 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ 120 ua, off with test_en low
xm_limit_held held_side held limit_tail limit_tail sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_limit_ref sink_gate limit_ref limit_tail limit_tail sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_limit_diode held_side held_side gnd gnd sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    $ wide, its gate sits near the sink's, which keeps the offset small
xm_limit_mirror sink_gate held_side gnd gnd sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_sink output sink_gate gnd gnd sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u    $ up to 0.6 mA at fast_cold; a small gate lets the tail reach its threshold within 1 ns
xc_limit output sink_gate cap_cmim w=3u l=3u    $ 14 fF, damps the loop
xw_limit_tail limit_tail gnd cparasitic c=3f
xw_held_side held_side gnd cparasitic c=2f
xw_sink_gate sink_gate gnd cparasitic c=2f
.ends detector
