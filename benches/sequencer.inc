* input gates
xreceive_clk     sequencer_clk_in     clk     vddd gnd sg13g2_buf_1
xreceive_rst_n   sequencer_rst_n_in   rst_n   vddd gnd sg13g2_buf_1
xreceive_test_en sequencer_test_en_in test_en vddd gnd sg13g2_buf_1
xreceive_strobe  sequencer_strobe_in  strobe  vddd gnd sg13g2_buf_1
xreceive_win_ok  sequencer_win_ok_in  win_ok  vddd gnd sg13g2_buf_1

asequencer_receive [sequencer_clk_in sequencer_rst_n_in sequencer_test_en_in
+ sequencer_strobe_in sequencer_win_ok_in]
+ [sequencer_clk sequencer_rst_n sequencer_test_en sequencer_strobe sequencer_win_ok]
+ sequencer_receiver
.model sequencer_receiver adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p

* sequencer
* d_cosim maps the first node of a vector to the top bit, so both lists run from the
* top bit down; the delay stands for the flip-flops' clock to output time
asequencer [sequencer_win_ok sequencer_strobe sequencer_test_en sequencer_rst_n sequencer_clk]
+ [sequencer_done sequencer_pass sequencer_tone_req sequencer_hold sequencer_sel1 sequencer_sel0]
+ sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/selftest_cosim.vvp"] delay=50p

* output gates
asequencer_drive [sequencer_sel0 sequencer_sel1 sequencer_hold sequencer_tone_req
+ sequencer_pass sequencer_done]
+ [sequencer_sel0_out sequencer_sel1_out sequencer_hold_out sequencer_tone_req_out
+ sequencer_pass_out sequencer_done_out]
+ sequencer_driver
.model sequencer_driver dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=50p t_fall=50p

xdrive_sel0     sel0     sequencer_sel0_out     vddd gnd sg13g2_buf_2
xdrive_sel1     sel1     sequencer_sel1_out     vddd gnd sg13g2_buf_2
xdrive_hold     hold     sequencer_hold_out     vddd gnd sg13g2_buf_2
xdrive_tone_req tone_req sequencer_tone_req_out vddd gnd sg13g2_buf_2
xdrive_pass     pass     sequencer_pass_out     vddd gnd sg13g2_buf_2
xdrive_done     done     sequencer_done_out     vddd gnd sg13g2_buf_2
