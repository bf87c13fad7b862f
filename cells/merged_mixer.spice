* merged transconductor and single-balanced switching pair
.subckt merged_mixer rf1 lop lon ifp ifn e3 vcc gnd vbsw

* merged transconductor
* Four separate instances on one degenerated emitter: the kit draws each
* instance's area on its own, and the drop across re3 divides the ratio error.
xcc3 rf1 b3 cap_cmim w=14u l=14u              $ 0.3 pf, small against q3's input
xq3a x b3 e3d gnd npn13G2 Nx=1                $ 0.7 ma an emitter at tt, the reference density
xq3b x b3 e3d gnd npn13G2 Nx=1
xq3c x b3 e3d gnd npn13G2 Nx=1
xq3d x b3 e3d gnd npn13G2 Nx=1
xre3 e3d e3 gnd rsil w=8u l=20.6u             $ 18 ohm, 50 mv at 2.8 ma
xce3 e3d e3 cap_cmim w=26u l=26u              $ 1 pf, shorts re3 at rf

* switching pair
xcp lop bp cap_cmim w=10u l=10u               $ 0.15 pf, passes most of the lo to the bases
xcn lon bn cap_cmim w=10u l=10u
xrbp vbsw bp gnd rppd w=0.5u l=1.9u           $ 1 kohm, base noise at the lo crossings
xrbn vbsw bn gnd rppd w=0.5u l=1.9u
xq4a ifp bp x gnd npn13G2 Nx=1                $ two instances a side for matching
xq4b ifp bp x gnd npn13G2 Nx=1
xq5a ifn bn x gnd npn13G2 Nx=1
xq5b ifn bn x gnd npn13G2 Nx=1

* loads and if filter
xrlp vcc ifp gnd rsil w=2u l=75.4u            $ 267 ohm, sets the conversion gain
xrln vcc ifn gnd rsil w=2u l=75.4u
xcfp ifp gnd cap_cmim w=26u l=26u             $ 1 pf, if pole near 400 mhz with the followers
xcfn ifn gnd cap_cmim w=26u l=26u

* q3 reference
* The reference is fed from vcc, not from the bias core: the load drop is about
* 0.24 v at 1.62 v and grows with vcc, which gives the high-supply corners room for
* their higher gain. rsil in both arms keeps the drop on the ratio to r_l.
xrref vcc nref gnd rsil w=1u l=75u            $ 525 ohm, q3 carries the rf current of -25 dbm at fast devices and 1.62 v
xrshunt nref gnd gnd rsil w=1u l=400u         $ 2.75 kohm, light, so the drop at 1.98 v stays near 0.4 v
xqra nref nrb era gnd npn13G2 Nx=1            $ half of q3 in two instances, each degenerated as q3
xqrb nref nrb erb gnd npn13G2 Nx=1
xrea era gnd gnd rsil w=2u l=20.6u            $ 72 ohm, four times re3
xreb erb gnd gnd rsil w=2u l=20.6u
xrrb nref nrb gnd rppd w=0.5u l=7.7u          $ 4 kohm, twice rb3: equal base drops
xrb3 nref b3 gnd rppd w=0.5u l=3.58u          $ 2 kohm
xcb nref gnd cap_cmim w=10u l=10u
.ends merged_mixer
