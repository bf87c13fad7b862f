* if emitter followers
.subckt if_buffer inp inn outp outn vcc gnd iif

* followers
* The shared collector drop keeps vce under 1.5 V at 1.98 V, where the load drop above
* the inputs is largest.
xrc vcc vccf gnd rppd w=4u l=2.05u            $ 150 ohm, 0.45 v at 3 ma
xcc vccf gnd cap_cmim w=30u l=30u
xq8a vccf inp outp gnd npn13G2 Nx=1           $ two instances a side for matching
xq8b vccf inp outp gnd npn13G2 Nx=1
xq9a vccf inn outn gnd npn13G2 Nx=1
xq9b vccf inn outn gnd npn13G2 Nx=1

* input clamps
* A large input (-10 dBm) pulls one if node about 1.1 V below vcc at 1.98 V, which
* takes a follower past 1.5 V of vce. Each clamp conducts once its node is a vbe
* below vcc, beyond the swing at 1 dB compression.
xqclp vcc vcc inp gnd npn13G2 Nx=1
xqcln vcc vcc inn gnd npn13G2 Nx=1

* pull-down sinks
* junction areas for fingers 2 um wide, 0.48 um shared diffusions and 0.34 um ends
xmr iif iif gnd gnd sg13_hv_nmos w=4u l=1u ng=2 ad=0.96p as=1.36p pd=0.96u ps=5.36u
xmp outp iif gnd gnd sg13_hv_nmos w=40u l=1u ng=20 ad=9.6p as=10p pd=9.6u ps=14u $ ten times iif, 1.5 ma; saturated at 0.4 v
xmn outn iif gnd gnd sg13_hv_nmos w=40u l=1u ng=20 ad=9.6p as=10p pd=9.6u ps=14u

* wire loads
xw1 outp gnd cparasitic c=5f
xw2 outn gnd cparasitic c=5f
.ends if_buffer
