* lna first stage, inductively degenerated cascode
.subckt lna_stage1 rfin rf1 vcc gnd ilna vcas

* input match
xcin rfin in1 cap_cmim w=20u l=20u            $ 0.6 pf, -4 ohm at 61 ghz
xlb in1 b1 coil l=190p                        $ cancels c_pi and the dc block at 61 ghz
xle e1 gnd coil l=22p                         $ w_t le plus r_b near 50 ohm

* gain devices
* Q1 is three separate instances on one degenerated emitter, so its ratio to the
* reference averages three area draws and the drop across re1 divides the rest.
xq1a c1 b1 e1d gnd npn13G2 Nx=1               $ 1.6 ma an emitter at tt, below the fT peak at 85 c
xq1b c1 b1 e1d gnd npn13G2 Nx=1
xq1c c1 b1 e1d gnd npn13G2 Nx=1
xre1 e1d e1 gnd rsil w=8u l=9.5u              $ 8.3 ohm, 40 mv at 4.7 ma
xce1 e1d e1 cap_cmim w=36u l=36u              $ 2 pf, leaves re1 under 0.2 ohm at 61 ghz
xq2 rf1 vcas c1 gnd npn13G2 Nx=3
xcas vcas gnd cap_cmim w=20u l=20u            $ cascode base ground at rf

* tuned load
xld vcc rf1 coil l=140p                       $ resonates rf1 with the merged stage input
* The merged stage loads the tank almost resistively, so only a low parallel
* resistor sets the gain; rsil stays within 3% of nominal at every corner.
xrd vcc rf1 gnd rsil w=4u l=33.7u             $ 60 ohm

* bias mirror
* Reference and q1 run at the same density and heat alike, so q1 follows the
* ptat reference at every temperature.
xqr ilna nrb er gnd npn13G2 Nx=1              $ a third of q1
xrer er gnd gnd rsil w=2u l=7.1u              $ 25 ohm, three times re1
xrrb ilna nrb gnd rppd w=0.5u l=11.3u         $ 6 kohm, three times rb1: equal base drops
xrb1 ilna in1 gnd rppd w=0.5u l=3.58u         $ 2 kohm, 0.2 db of noise at the input
xcb ilna gnd cap_cmim w=10u l=10u

* wire loads
xw1 rf1 gnd cparasitic c=5f
xw2 c1 gnd cparasitic c=2f
xw3 b1 gnd cparasitic c=2f
xw4 e1d gnd cparasitic c=2f
.ends lna_stage1
