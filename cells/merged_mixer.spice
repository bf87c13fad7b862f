* merged transconductor and single-balanced switching pair
.subckt merged_mixer rf1 lop lon ifp ifn e3 vcc gnd vbsw isense2

* merged transconductor
xcc3 rf1 b3 cap_cmim w=14u l=14u
xq3 x b3 e3 gnd npn13G2 Nx=4

* switching pair
xcp lop bp cap_cmim w=10u l=10u
xcn lon bn cap_cmim w=10u l=10u
xrbp vbsw bp gnd rppd w=0.5u l=7.7u
xrbn vbsw bn gnd rppd w=0.5u l=7.7u
xq4a ifp bp x gnd npn13G2 Nx=1
xq4b ifp bp x gnd npn13G2 Nx=1
xq5a ifn bn x gnd npn13G2 Nx=1
xq5b ifn bn x gnd npn13G2 Nx=1

* loads and if filter
xrlp vcc ifp gnd rsil w=2u l=75.4u
xrln vcc ifn gnd rsil w=2u l=75.4u
xcfp ifp gnd cap_cmim w=26u l=26u
xcfn ifn gnd cap_cmim w=26u l=26u

* q3 mirror
xrref vcc nref gnd rsil w=0.5u l=57u
xrshunt nref gnd gnd rsil w=0.5u l=149u
xqr nref nrb gnd gnd npn13G2 Nx=1
xrrb nref nrb gnd rppd w=0.5u l=15.1u
xrb3 nref b3 gnd rppd w=0.5u l=3.58u
xcb nref gnd cap_cmim w=10u l=10u

* load current sense
xqs isense2 nrb es gnd npn13G2 Nx=1
xrs es gnd gnd rppd w=0.5u l=9u

* wire loads
xw1 x gnd cparasitic c=3f
xw2 b3 gnd cparasitic c=2f
xw3 ifp gnd cparasitic c=5f
xw4 ifn gnd cparasitic c=5f
xw5 bp gnd cparasitic c=2f
xw6 bn gnd cparasitic c=2f
.ends merged_mixer
