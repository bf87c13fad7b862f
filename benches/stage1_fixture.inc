* stage 1 with its real neighbours: bias, merged stage, lo buffer frozen, detector tap
* the detector tracks its clamp level, so its held node does not float, and its limiter is off
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}
vhold holdoff 0 0
rhold holdoff hold 50
rlop lo_inp 0 50
rlon lo_inn 0 50
xbias vcc 0 ilna ilo iif idet itest vcas vbsw isense0 isense1 ptat_bias
xlna rfin rf1 vcc 0 ilna vcas lna_stage1
xmix rf1 lop lon ifx ifxn e3 vcc 0 vbsw merged_mixer
xle3 e3 0 coil l=50p
xlo lo_inp lo_inn lop lon vcc 0 ilo lo_tail lo_buffer
xif ifx ifxn ifp ifn vcc 0 iif if_buffer
xdet vcc 0 rf1 idet itest vddd clamp_ref limit_ref vcc held detector
rclamp1 vcc clamp_ref 10k
rclamp2 clamp_ref 0 5k
rlimit1 vcc limit_ref 10k
rlimit2 limit_ref 0 5k
rsense0 isense0 0 3.75k
rsense1 isense1 0 3.75k
rtest itest 0 5k
rload ifp ifn 1k
cload ifp ifn 1p
