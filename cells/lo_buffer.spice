* lo buffer, differential pair with tuned loads
.subckt lo_buffer inp inn outp outn vcc gnd ilo t
* t is brought out for the test block's lo sense

* input termination and bias
xcip inp bip cap_cmim w=14u l=14u             $ 0.3 pf dc block
xcin inn bin cap_cmim w=14u l=14u
xrtp bip vlob gnd rppd w=4u l=0.5u            $ 50 ohm
xrtn bin vlob gnd rppd w=4u l=0.5u
xrdt vcc vlob gnd rppd w=1u l=5.4u            $ 1.5 kohm over 7 kohm: bases 0.3 v below vcc
xrdb vlob gnd gnd rppd w=1u l=27u
xcdb vlob gnd cap_cmim w=20u l=20u

* pair
xq6a outn bip t gnd npn13G2 Nx=1
xq6b outn bip t gnd npn13G2 Nx=1
xq7a outp bin t gnd npn13G2 Nx=1
xq7b outp bin t gnd npn13G2 Nx=1

* tuned loads
xlp vcc outp coil l=120p                      $ resonates with the pair bases near 61 ghz
xln vcc outn coil l=120p
xrpp vcc outp gnd rsil w=2u l=121u            $ 425 ohm, holds the lo swing across corners
xrpn vcc outn gnd rsil w=2u l=121u

* tail sink
* junction areas for fingers 5 um wide, 0.48 um shared diffusions and 0.34 um ends
xmr ilo ilo gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.4p as=3.4p pd=0.96u ps=11.36u
xmt t ilo gnd gnd sg13_hv_nmos w=100u l=0.45u ng=20 ad=24p as=25p pd=9.6u ps=20u $ ten times ilo, 2 ma at tt; more overdrives the pair at the fast corners

* wire loads
xw1 outp gnd cparasitic c=5f
xw2 outn gnd cparasitic c=5f
xw3 t gnd cparasitic c=3f
.ends lo_buffer
