* merged stage cut down to one device of each kind, in the extractor's naming
.subckt merged_mixer rf1 lop lon ifp ifn e3 vcc gnd vbsw
X0 net_a ifp gnd rsil l=37.7u w=2u
X5 net_a vcc gnd rsil l=37.7u w=2u
X9 ifn vcc gnd rsil l=75.4u w=2u
X21 bp vbsw gnd rppd l=1.9u w=0.5u b=0
X8 bn vbsw gnd rppd l=1.9u w=0.5u b=0
X7 lop bp cap_cmim l=10u w=10u
X27 ifn bn x gnd npn13g2 nx=1
X32 ifp bp x gnd npn13g2 nx=1
X34 x b3 e3d gnd npn13g2 nx=1
X24 e3d e3 gnd rsil l=20.6u w=8u
X17 b3 nref gnd rppd l=3.58u w=0.5u b=0
X29 gnd gnd gnd gnd npn13g2 nx=1
.ends merged_mixer
