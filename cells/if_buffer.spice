* if emitter followers
.subckt if_buffer inp inn outp outn vcc gnd iif

* followers
xq8a vcc inp outp gnd npn13G2 Nx=1
xq8b vcc inp outp gnd npn13G2 Nx=1
xq9a vcc inn outn gnd npn13G2 Nx=1
xq9b vcc inn outn gnd npn13G2 Nx=1

* pull-down sinks
xmr iif iif gnd gnd sg13_hv_nmos w=4u l=1u ng=2
xmp outp iif gnd gnd sg13_hv_nmos w=40u l=1u ng=20
xmn outn iif gnd gnd sg13_hv_nmos w=40u l=1u ng=20

* wire loads
xw1 outp gnd cparasitic c=5f
xw2 outn gnd cparasitic c=5f
.ends if_buffer
