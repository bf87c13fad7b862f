* merged transconductor and single-balanced switching pair
.subckt merged_mixer rf1 lop lon ifp ifn e3 vcc gnd vbsw isense2

* merged transconductor
xcc3 rf1 b3 cap_cmim w=14u l=14u              $ 0.3 pf, small against q3's input
xq3 x b3 e3 gnd npn13G2 Nx=4                  $ 0.7 ma an emitter at tt, the reference density

* switching pair
xcp lop bp cap_cmim w=10u l=10u               $ 0.15 pf, passes most of the lo to the bases
xcn lon bn cap_cmim w=10u l=10u
xrbp vbsw bp gnd rppd w=0.5u l=7.7u           $ 4 kohm, light load on the lo tank
xrbn vbsw bn gnd rppd w=0.5u l=7.7u
xq4a ifp bp x gnd npn13G2 Nx=1                $ two instances a side for matching
xq4b ifp bp x gnd npn13G2 Nx=1
xq5a ifn bn x gnd npn13G2 Nx=1
xq5b ifn bn x gnd npn13G2 Nx=1

* loads and if filter
xrlp vcc ifp gnd rsil w=2u l=75.4u            $ 267 ohm, sets the conversion gain
xrln vcc ifn gnd rsil w=2u l=75.4u
xcfp ifp gnd cap_cmim w=26u l=26u             $ 1 pf, if pole near 400 mhz with the followers
xcfn ifn gnd cap_cmim w=26u l=26u

* q3 mirror
* The reference is fed from vcc, not from the bias core: the load drop is about
* 0.22 v at 1.62 v, which keeps the pair's headroom, and grows with vcc, which
* gives the high-supply corners room for their higher gain. rsil in both arms
* keeps the drop on the ratio to r_l.
xrref vcc nref gnd rsil w=0.5u l=57u          $ 800 ohm
xrshunt nref gnd gnd rsil w=0.5u l=149u       $ 2 kohm, steepens the vcc slope
xqr nref nrb gnd gnd npn13G2 Nx=1             $ a quarter of q3
xrrb nref nrb gnd rppd w=0.5u l=15.1u         $ 8 kohm, four times rb3: equal base drops
xrb3 nref b3 gnd rppd w=0.5u l=3.58u          $ 2 kohm
xcb nref gnd cap_cmim w=10u l=10u

* load current sense
* The emitter resistor makes the sense logarithmic in the load current, which
* keeps it inside the test window while the load current follows vcc.
xqs isense2 nrb es gnd npn13G2 Nx=1
xrs es gnd gnd rppd w=0.5u l=11.3u            $ 20 ua at tt

* wire loads
xw1 x gnd cparasitic c=3f
xw2 b3 gnd cparasitic c=2f
xw3 ifp gnd cparasitic c=5f
xw4 ifn gnd cparasitic c=5f
xw5 bp gnd cparasitic c=2f
xw6 bn gnd cparasitic c=2f
.ends merged_mixer
