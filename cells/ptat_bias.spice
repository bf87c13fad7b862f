* ptat bias generator
.subckt ptat_bias vcc gnd ilna ilo iif idet itest vcas vbsw isense isense1

* delta-vbe core, 10 ua a branch
xmcore_diode ptat_gate ptat_gate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u $ 2 ua/sq keeps q2 out of saturation at slow_cold
xmcore_mirror core_base ptat_gate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u $ unit of the ptat line
xqcore_unit core_base core_base gnd gnd npn13G2 Nx=1
xqcore_ratio1 ptat_gate core_base core_emitter gnd npn13G2 Nx=1 $ eight separate instances for ln 8
xqcore_ratio2 ptat_gate core_base core_emitter gnd npn13G2 Nx=1
xqcore_ratio3 ptat_gate core_base core_emitter gnd npn13G2 Nx=1
xqcore_ratio4 ptat_gate core_base core_emitter gnd npn13G2 Nx=1
xqcore_ratio5 ptat_gate core_base core_emitter gnd npn13G2 Nx=1
xqcore_ratio6 ptat_gate core_base core_emitter gnd npn13G2 Nx=1
xqcore_ratio7 ptat_gate core_base core_emitter gnd npn13G2 Nx=1
xqcore_ratio8 ptat_gate core_base core_emitter gnd npn13G2 Nx=1
xrcore core_emitter gnd gnd rppd w=1u l=21.2u $ vt ln 8 over 10 ua

* start-up
xmstart_pullup startup gnd vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u $ under 1 ua, always on
xmstart_sense startup core_base gnd gnd sg13_hv_nmos w=10u l=1u ng=1 ad=4p as=4p pd=20.8u ps=20.8u $ outpulls the pull-up with core_base at vbe
xmstart_kick ptat_gate startup gnd gnd sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u $ weak kick, off once the core runs

* flat current
* The split device carries 20 ua of ptat less vbe/r and its copy takes that from 23.6 ua
* of ptat, so the flat sink receives 3.6 ua of ptat plus vbe/r without an amplifier.
xmsplit_feed split ptat_gate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=2 ad=4p as=4p pd=20.8u ps=20.8u $ keeps the split device on at -20 c
xqsplit1 split split split_emitter gnd npn13G2 Nx=1 $ four separate instances a side, the copy is a difference of two currents
xqsplit2 split split split_emitter gnd npn13G2 Nx=1
xqsplit3 split split split_emitter gnd npn13G2 Nx=1
xqsplit4 split split split_emitter gnd npn13G2 Nx=1
xrsplit_emitter split_emitter gnd gnd rppd w=1u l=5u $ light degeneration, more would flatten the vbe slope
xrsplit split gnd gnd rppd w=0.5u l=161u $ vbe/r share of the flat current
xmdifference_feed difference ptat_gate vcc vcc sg13_hv_pmos w=11.8u l=2u ng=1 m=2 ad=4.7p as=4.7p pd=24.4u ps=24.4u $ ptat share of the flat current
xqdifference1 difference split difference_emitter gnd npn13G2 Nx=1
xqdifference2 difference split difference_emitter gnd npn13G2 Nx=1
xqdifference3 difference split difference_emitter gnd npn13G2 Nx=1
xqdifference4 difference split difference_emitter gnd npn13G2 Nx=1
xrdifference_emitter difference_emitter gnd gnd rppd w=1u l=5u
xmflat_sink difference difference gnd gnd sg13_hv_nmos w=5u l=2u ng=1 ad=2p as=2p pd=10.8u ps=10.8u $ 12.5 ua unit of the flat sinks
xmflat_mirror flat_gate difference gnd gnd sg13_hv_nmos w=5u l=2u ng=1 ad=2p as=2p pd=10.8u ps=10.8u
xmflat_diode flat_gate flat_gate vcc vcc sg13_hv_pmos w=12.5u l=2u ng=1 ad=5p as=5p pd=25.8u ps=25.8u $ same density as the ptat line

* ptat sink line
xmsink_feed ptat_sink ptat_gate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u
xmsink_diode ptat_sink ptat_sink gnd gnd sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u $ long for isense at up to vcc

* level feed
* vbsw is a shunt regulator fed from a pmos line at 0.25 ua/sq, which keeps about
* 80% of its current with 0.09 v across it.
xmfeed_sink feed_gate difference gnd gnd sg13_hv_nmos w=5u l=2u ng=1 ad=2p as=2p pd=10.8u ps=10.8u
xmfeed_diode feed_gate feed_gate vcc vcc sg13_hv_pmos w=25u l=0.5u ng=1 ad=10p as=10p pd=50.8u ps=50.8u

* cascode level
* vcas sits a fixed drop below vcc, so q2's vce stays near a vbe plus that drop at
* every supply and the stage-1 swing at -10 dBm cannot take it past 1.5 V at 1.98 V.
* The drop is a flat current in rppd, so it follows neither process nor temperature.
xrcascode vcc vcas gnd rppd w=4u l=7u $ 470 ohm, 0.1 v at 200 ua and q2's base current
xmcascode_sink vcas difference gnd gnd sg13_hv_nmos w=80u l=2u ng=1 ad=32p as=32p pd=160.8u ps=160.8u $ 200 ua, sixteen flat units
xccascode vcas gnd cap_cmim w=36u l=36u

* switch level
xmswitch_feed vbsw feed_gate vcc vcc sg13_hv_pmos w=25u l=0.5u ng=1 m=11 ad=10p as=10p pd=50.8u ps=50.8u $ 137 ua for 20 ua of load
xrswitch_collector vbsw switch_collector gnd rppd w=2u l=16u
xqswitch switch_collector switch_base gnd gnd npn13G2 Nx=2
xrswitch_top vbsw switch_base gnd rppd w=1u l=38u $ 9.9 kohm
xrswitch_bottom switch_base gnd gnd rppd w=1u l=138u $ 24 ua of vbe/r
xmswitch_pulla switch_base ptat_sink gnd gnd sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u $ 10 ua ptat each
xmswitch_pullb switch_base ptat_sink gnd gnd sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u
* A third pull grows with vcc and lifts vbsw by about 0.1 V from 1.62 to 1.98 V, a
* share of the load drop's growth. At -10 dBm node x then stays high enough to hold
* the pair under 1.5 V of vce at 1.98 V. The small vbe/r share above and this
* steeper pull keep vbsw near 1.39 V at 1.62 V, so the pair keeps its headroom under
* the load drop there.
xrswitch_supply vcc switch_ref gnd rppd w=1u l=110u $ 28 kohm, 25 ua at 1.62 V
xmswitch_ref switch_ref switch_ref gnd gnd sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u
xmswitch_pull switch_base switch_ref gnd gnd sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u
xcswitch vbsw gnd cap_cmim w=36u l=36u

* ptat outputs
xmlo ilo ptat_gate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=20 ad=4p as=4p pd=20.8u ps=20.8u
xmsense isense ptat_gate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8 ad=4p as=4p pd=20.8u ps=20.8u $ 80 ua of core current for sense 0
xmlna_sense isense1 lna_gate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8 ad=4p as=4p pd=20.8u ps=20.8u $ 80 ua copy of the stage-1 line for sense 1

* stage-1 line
* Q1 takes a copy of the flat current. At 85 C its gain falls once it passes about
* 1.8 ma an emitter, and a slow part's rppd raises every bias current by 11%, so
* a ptat q1 would run past its fT peak hot.
xmlna_feed lna_sink flat_gate vcc vcc sg13_hv_pmos w=12.1u l=2u ng=1 m=7 ad=4.84p as=4.84p pd=25u ps=25u $ 85 ua relay of the flat line keeps the large lna mirror off its gate
xmlna_sink lna_sink lna_sink gnd gnd sg13_hv_nmos w=10u l=2u ng=1 m=8 ad=4p as=4p pd=20.8u ps=20.8u $ wide, its feed stays saturated at 1.62 V and 85 C
xmlna_pull lna_gate lna_sink gnd gnd sg13_hv_nmos w=10u l=2u ng=1 m=8 ad=4p as=4p pd=20.8u ps=20.8u
xmlna_diode lna_gate lna_gate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=10 ad=4p as=4p pd=20.8u ps=20.8u
xmlna ilna lna_gate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=200 ad=4p as=4p pd=20.8u ps=20.8u $ 1.6 ma at tt, density of q1

* flat outputs
xmif iif flat_gate vcc vcc sg13_hv_pmos w=12.5u l=2u ng=1 m=12 ad=5p as=5p pd=25.8u ps=25.8u
xmdet idet flat_gate vcc vcc sg13_hv_pmos w=12.5u l=2u ng=1 m=8 ad=5p as=5p pd=25.8u ps=25.8u
xmtest itest flat_gate vcc vcc sg13_hv_pmos w=12.5u l=2u ng=1 m=8 ad=5p as=5p pd=25.8u ps=25.8u

* wire loads
xwptat ptat_gate gnd cparasitic c=20f
xwbase core_base gnd cparasitic c=10f
xwemitter core_emitter gnd cparasitic c=3f
xwstart startup gnd cparasitic c=3f
xwsplit split gnd cparasitic c=5f
xwdifference difference gnd cparasitic c=10f
xwflat flat_gate gnd cparasitic c=20f
xwsink ptat_sink gnd cparasitic c=5f
xwswitch_ref switch_ref gnd cparasitic c=3f
xwlna lna_gate gnd cparasitic c=20f
xwfeed feed_gate gnd cparasitic c=20f
xwswitch switch_base gnd cparasitic c=3f
.ends ptat_bias
