* mesrx receive channel, i path
.subckt mesrx_channel rfin lo_inp lo_inn ifp ifn test_out test_en sel0 sel1 hold win_ok vcc vddd gnd

* bias
xbias vcc gnd ilna ilo iif idet itest vcas vbsw isense0 isense1 ptat_bias

* rf path
xlna rfin rf1 vcc gnd ilna vcas lna_stage1
xmix rf1 lop lon ifx ifxn e3 vcc gnd vbsw merged_mixer
xle3 e3 gnd coil l=50p
xlo lo_inp lo_inn lop lon vcc gnd ilo lo_tail lo_buffer
xif ifx ifxn ifp ifn vcc gnd iif if_buffer

* test block
xdet vcc gnd rf1 idet itest hold_b clamp_ref limit_ref pbias held detector
xmux vcc vddd gnd isense0 isense1 sense2 held itest test_en sel0 sel1 hold hold_b clamp_ref ibias lo_tail test_supply mux_out test_out analog_mux
xwin vcc vddd gnd mux_out test_en ibias clamp_ref limit_ref pbias win_ok window_comparator
xload_sense vcc gnd ifx ifxn itest test_supply sense2 load_sense

* wire loads of the bias lines
xwcas vcas gnd cparasitic c=10f
xwbsw vbsw gnd cparasitic c=10f
xwlop lop gnd cparasitic c=4f
xwlon lon gnd cparasitic c=4f
xwe3 e3 gnd cparasitic c=2f
.ends mesrx_channel
