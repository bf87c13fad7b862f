* wire loads that the channel adds on its own lines
xwcas vcas 0 cparasitic c=10f
xwbsw vbsw 0 cparasitic c=10f
xwlop lop 0 cparasitic c=4f
xwlon lon 0 cparasitic c=4f
xwe3 e3 0 cparasitic c=2f
