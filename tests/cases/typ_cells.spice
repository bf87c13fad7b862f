* The cells of bench homodyne
* merged_mixer, extracted by Magic
.subckt merged_mixer rf1 lop lon ifp ifn e3 vcc gnd vbsw
X1 ifp gnd cap_cmim l=26u w=26u
.ends merged_mixer
* if_buffer
.subckt if_buffer inp inn outp outn vcc gnd iif
xrc vcc vccf gnd rppd w=4u l=1.25u
.ends if_buffer
