* lo buffer, differential pair with tuned loads
.subckt lo_buffer inp inn outp outn vcc gnd ilo

* input termination and bias
xcip inp bip cap_cmim w=14u l=14u
xcin inn bin cap_cmim w=14u l=14u
xrtp bip vlob gnd rppd w=4u l=0.5u
xrtn bin vlob gnd rppd w=4u l=0.5u
xrdt vcc vlob gnd rppd w=1u l=5.4u
xrdb vlob gnd gnd rppd w=1u l=27u
xcdb vlob gnd cap_cmim w=20u l=20u

* pair
xq6a outn bip t gnd npn13G2 Nx=1
xq6b outn bip t gnd npn13G2 Nx=1
xq7a outp bin t gnd npn13G2 Nx=1
xq7b outp bin t gnd npn13G2 Nx=1

* tuned loads
xlp vcc outp coil l=120p
xln vcc outn coil l=120p
xrpp vcc outp gnd rsil w=2u l=121u
xrpn vcc outn gnd rsil w=2u l=121u

* tail sink
xmr ilo ilo gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2
xmt t ilo gnd gnd sg13_hv_nmos w=125u l=0.45u ng=25

* wire loads
xw1 outp gnd cparasitic c=5f
xw2 outn gnd cparasitic c=5f
xw3 t gnd cparasitic c=3f
.ends lo_buffer
