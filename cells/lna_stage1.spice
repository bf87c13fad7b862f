* lna first stage, inductively degenerated cascode
.subckt lna_stage1 rfin rf1 vcc gnd ilna vcas isense1

* input match
xcin rfin in1 cap_cmim w=20u l=20u
xlb in1 b1 coil l=190p
xle e1 gnd coil l=22p

* gain devices
xq1 c1 b1 e1 gnd npn13G2 Nx=3
xq2 rf1 vcas c1 gnd npn13G2 Nx=3
xcas vcas gnd cap_cmim w=20u l=20u

* tuned load
xld vcc rf1 coil l=140p
xrd vcc rf1 gnd rsil w=4u l=33.7u

* bias mirror
xqr ilna nrb gnd gnd npn13G2 Nx=1
xrrb ilna nrb gnd rppd w=0.5u l=11.3u
xrb1 ilna in1 gnd rppd w=0.5u l=3.58u
xcb ilna gnd cap_cmim w=10u l=10u

* bias sense
xqs isense1 nrb es gnd npn13G2 Nx=1
xrs es gnd gnd rppd w=0.5u l=14u

* wire loads
xw1 rf1 gnd cparasitic c=5f
xw2 c1 gnd cparasitic c=2f
xw3 b1 gnd cparasitic c=2f
.ends lna_stage1
