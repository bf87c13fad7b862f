* merged-stage load drop to a sense level
.subckt load_sense vcc gnd ifp ifn pbias sense

* equal dividers of vcc and of the if common mode, 0.15 of each
* the taps are large against the 267 ohm loads, so they shift the if nodes by under 2 mV
xr_supply_top vcc supply_tap gnd rppd w=0.5u l=190u    $ 100 kohm, the two if taps in parallel
xr_supply_bottom supply_tap gnd gnd rppd w=0.5u l=33.5u    $ 17.6 kohm, low enough for the tails at 1.62 v
xr_tap_p ifp load_tap gnd rppd w=0.5u l=380u    $ 200 kohm
xr_tap_n ifn load_tap gnd rppd w=0.5u l=380u
xr_load_bottom load_tap gnd gnd rppd w=0.5u l=33.5u
xw_supply_tap supply_tap gnd cparasitic c=3f
xw_load_tap load_tap gnd cparasitic c=3f

* degenerated pmos pair, tails from the comparator bias so nothing is drawn in receive mode
xm_supply_tail supply_source pbias vcc vcc sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ 40 ua
xm_load_tail load_source pbias vcc vcc sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_supply return supply_tap supply_source vcc sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ wide, near weak inversion
xm_load sense load_tap load_source vcc sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xr_degeneration supply_source load_source gnd rppd w=1u l=11.5u    $ 3.1 kohm, 10 ua at the typical drop with the pair's own 2/gm
xw_supply_source supply_source gnd cparasitic c=3f
xw_load_source load_source gnd cparasitic c=3f

* the supply side's current is taken back from the output, which keeps twice the current in the emitter resistor
xm_return_diode return return gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_return sense return gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_sense sense gnd gnd rppd w=1u l=57u    $ 15 kohm, 0.3 v at the typical drop
xw_return return gnd cparasitic c=3f
xw_sense sense gnd cparasitic c=5f
.ends load_sense
