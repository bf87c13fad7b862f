* merged-stage load drop against a replica of its own feed
.subckt load_sense vcc gnd ifp ifn itest test_supply sense

* replica of q3 and its reference feed at a sixteenth of the current
* two separate instances a side take the ratio error of single ones down by 1.4
* The replica's lower current density raises its current, so its load resistor is
* scaled down until the drops agree within about 5% over the corners.
xr_feed vcc feed gnd rsil w=1u l=1200u            $ 8.2 kohm, sixteen times q3's reference feed
xr_shunt feed gnd gnd rsil w=1u l=6400u           $ 44 kohm
xr_base feed replica_base gnd rppd w=0.5u l=61.6u    $ equal base drop
xq_reference1 feed replica_base reference_emitter1 gnd npn13G2 Nx=1
xq_reference2 feed replica_base reference_emitter2 gnd npn13G2 Nx=1
xr_reference_emitter1 reference_emitter1 gnd gnd rsil w=1u l=164.8u    $ 1.15 kohm each, same drop as re3
xr_reference_emitter2 reference_emitter2 gnd gnd rsil w=1u l=164.8u
xq_replica1 replica_collector replica_base replica_emitter1 gnd npn13G2 Nx=1
xq_replica2 replica_collector replica_base replica_emitter2 gnd npn13G2 Nx=1
xr_replica_drop replica replica_collector gnd rppd w=1u l=27u    $ 7 kohm, keeps the replica under 1.5 v of vce at 1.98 v when selecting sense 2 kicks the replica node up
xr_replica_emitter1 replica_emitter1 gnd gnd rsil w=1u l=164.8u
xr_replica_emitter2 replica_emitter2 gnd gnd rsil w=1u l=164.8u
xr_replica_load vcc replica gnd rsil w=2u l=998u    $ 3.58 kohm
xw_feed feed gnd cparasitic c=3f
xw_replica replica gnd cparasitic c=3f
xw_replica_collector replica_collector gnd cparasitic c=3f

* if common mode, taps large against the 267 ohm loads
xr_tap_p ifp load_tap gnd rppd w=0.5u l=380u    $ 200 kohm
xr_tap_n ifn load_tap gnd rppd w=0.5u l=380u
xw_load_tap load_tap gnd cparasitic c=3f

* nmos pair, powered from the test supply only
* The output is a divider of the test supply at the window's middle fraction, moved by
* the difference of the two drain currents, so the tail current sets only the gain.
xm_tail tail itest gnd gnd sg13_hv_nmos w=25.6u l=0.5u ng=1 as=8.7p ad=8.7p ps=51.88u pd=51.88u    $ 80 ua
xr_load_source load_source tail gnd rppd w=1u l=1.9u    $ 0.5 kohm, a gain near 2 puts the halved drop and a healthy spread on either side of the edge
xr_replica_source replica_source tail gnd rppd w=1u l=1.9u
xm_load balance load_tap load_source gnd sg13_hv_nmos w=200u l=1u ng=1 as=68p ad=68p ps=400.68u pd=400.68u    $ weak inversion leaves the drains room at 1.62 v
xm_replica mirror replica replica_source gnd sg13_hv_nmos w=200u l=1u ng=1 as=68p ad=68p ps=400.68u pd=400.68u
xm_balance balance balance test_supply test_supply sg13_hv_pmos w=200u l=1u ng=1 as=68p ad=68p ps=400.68u pd=400.68u
xm_mirror_diode mirror mirror test_supply test_supply sg13_hv_pmos w=200u l=1u ng=1 as=68p ad=68p ps=400.68u pd=400.68u
xm_mirror sense mirror test_supply test_supply sg13_hv_pmos w=200u l=1u ng=1 as=68p ad=68p ps=400.68u pd=400.68u
xm_balance_copy fold balance test_supply test_supply sg13_hv_pmos w=200u l=1u ng=1 as=68p ad=68p ps=400.68u pd=400.68u
xm_fold_diode fold fold gnd gnd sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_fold sense fold gnd gnd sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xr_sense_top test_supply sense gnd rppd w=1u l=89.2u    $ 23.2 kohm over 5.13 kohm: 0.181 of the test supply through 4.2 kohm
xr_sense_bottom sense gnd gnd rppd w=1u l=19.7u
xw_tail tail gnd cparasitic c=3f
xw_load_source load_source gnd cparasitic c=2f
xw_replica_source replica_source gnd cparasitic c=2f
xw_mirror mirror gnd cparasitic c=3f
xw_balance balance gnd cparasitic c=3f
xw_fold fold gnd cparasitic c=3f
xw_sense sense gnd cparasitic c=5f
.ends load_sense
