* merged-stage load drop against a replica of its own feed
.subckt load_sense vcc gnd ifp ifn itest test_supply sense

* replica of q3 and its reference feed at a sixteenth of the current
* The replica's lower current density leaves its drop 27% above the load drop, nearly
* the same at every corner, so its load resistor is scaled down by that much.
xr_feed vcc feed gnd rsil w=1u l=912u             $ 6.4 kohm, sixteen times q3's reference feed
xr_shunt feed gnd gnd rsil w=1u l=2384u           $ 16 kohm
xr_base feed replica_base gnd rppd w=0.5u l=61.6u    $ equal base drop
xq_reference feed replica_base reference_emitter gnd npn13G2 Nx=1
xr_reference_emitter reference_emitter gnd gnd rsil w=2u l=164.8u    $ 576 ohm, same drop as re3
xq_replica replica_collector replica_base replica_emitter gnd npn13G2 Nx=1
xr_replica_drop replica replica_collector gnd rppd w=1u l=11.5u    $ 3 kohm, keeps the replica under 1.5 v of vce at 1.98 v
xr_replica_emitter replica_emitter gnd gnd rsil w=2u l=164.8u
xr_replica_load vcc replica gnd rsil w=2u l=948u    $ 3.4 kohm
xw_feed feed gnd cparasitic c=3f
xw_replica replica gnd cparasitic c=3f
xw_replica_collector replica_collector gnd cparasitic c=3f

* if common mode, taps large against the 267 ohm loads
xr_tap_p ifp load_tap gnd rppd w=0.5u l=380u    $ 200 kohm
xr_tap_n ifn load_tap gnd rppd w=0.5u l=380u
xw_load_tap load_tap gnd cparasitic c=3f

* nmos pair, powered from the test supply only
* equal drops leave the output at the middle of the window; a doubled or halved drop
* steers the whole tail to one side
xm_tail tail itest gnd gnd sg13_hv_nmos w=12.8u l=0.5u ng=1 as=4.35p ad=4.35p ps=26.28u pd=26.28u    $ 40 ua
xm_load test_supply load_tap tail gnd sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_replica mirror replica tail gnd sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_mirror_diode mirror mirror test_supply test_supply sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_mirror sense mirror test_supply test_supply sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xr_sense sense gnd gnd rppd w=1u l=64u    $ 16.8 kohm, half the tail lands in the middle of the window
xw_tail tail gnd cparasitic c=3f
xw_mirror mirror gnd cparasitic c=3f
xw_sense sense gnd cparasitic c=5f
.ends load_sense
