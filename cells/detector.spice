.subckt detector vcc vddd gnd rf1 idet hold clamp_ref held

* bias reference
xq_reference1 idet idet gnd gnd npn13G2 Nx=1    $ two references run the detector at half of idet
xq_reference2 idet idet gnd gnd npn13G2 Nx=1
xc_reference idet gnd cap_cmim w=10u l=10u     $ grounds the reference at rf
xr_bias idet base gnd rppd w=0.5u l=7u         $ about 4 kohm, far above the base reactance and small against base current

* square-law device
xc_tap rf1 base cap_cmim w=8u l=8u             $ 96 fF, over 90% of the rf1 swing reaches the base
xq_detect collector base gnd gnd npn13G2 Nx=1  $ single emitter keeps the load on the tank small
xw_base base gnd cparasitic c=2f
xc_ripple collector gnd cap_cmim w=6u l=6u     $ shorts the 61 GHz collector current
xw_collector collector gnd cparasitic c=3f

* current mirror turns the rise in collector current into a rising output
xm_diode collector collector vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u     $ wide, keeps the collector 0.6 V above ground at slow_cold
xm_output1 output collector vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_output2 output collector vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_output3 output collector vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_output4 output collector vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr_load output gnd gnd rppd w=1u l=25u             $ 1.3 V at tt, most drop the slow corners allow
xw_output output gnd cparasitic c=5f

* hold
xc_hold held output cap_cmim w=36u l=36u       $ 1.9 pF against about 0.1 pF on the comparator node
xm_clamp held hold_low clamp_ref gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ small, little charge injected at the hold edge
xw_held held gnd cparasitic c=3f

* hold level shifter
xm_invert_n hold_b hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_invert_p hold_b hold vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_shift_n1 hold_low hold gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ wide against the latch at 1.08 V gate drive
xm_shift_n2 hold_high hold_b gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_shift_p1 hold_low hold_high vcc vcc sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ latch, 2.3 times weaker than the pull-down at 1.08 V against 1.98 V
xm_shift_p2 hold_high hold_low vcc vcc sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends detector
