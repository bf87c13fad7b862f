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
xm_output output collector vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr_load output gnd gnd rppd w=1u l=25u             $ 1.3 V at tt, most drop the slow corners allow
xw_output output gnd cparasitic c=5f

* hold
xc_hold held output cap_cmim w=36u l=36u       $ 1.9 pF against about 0.1 pF on the comparator node
xm_clamp held hold_b clamp_ref gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ small, little charge injected at the hold edge
xw_held held gnd cparasitic c=3f

* hold level shifter
xm_hold_shift hold_b hold gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_hold_pullup vcc hold_b gnd rppd w=0.5u l=190u    $ about 100 kohm, draws current only while hold is high
xw_hold_b hold_b gnd cparasitic c=3f
.ends detector
