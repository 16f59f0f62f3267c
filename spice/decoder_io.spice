* Decoder with its bridges

.subckt decoder_io vdd vss phi1 rst_n force_aux out_m3 out_m1 out_p1 out_p3
+ code2 code1 code0 aux_flag sel_main sel_aux ref_pos ref_zero ref_neg

* Input buffers
xin_phi1 phi1 vss vss vdd vdd phi1_buf sky130_fd_sc_hd__buf_2
xin_rst_n rst_n vss vss vdd vdd rst_n_buf sky130_fd_sc_hd__buf_2
xin_force force_aux vss vss vdd vdd force_buf sky130_fd_sc_hd__buf_2
xin_m3 out_m3 vss vss vdd vdd m3_buf sky130_fd_sc_hd__buf_2
xin_m1 out_m1 vss vss vdd vdd m1_buf sky130_fd_sc_hd__buf_2
xin_p1 out_p1 vss vss vdd vdd p1_buf sky130_fd_sc_hd__buf_2
xin_p3 out_p3 vss vss vdd vdd p3_buf sky130_fd_sc_hd__buf_2

* Bridges into the logic
* One buf_2 delay each (tt, 10 fF, 0.1 ns input edge: 109 ps rising, 130 ps falling)
ato_logic [phi1_buf rst_n_buf force_buf m3_buf m1_buf p1_buf p3_buf]
+ [d_phi1 d_rst_n d_force d_m3 d_m1 d_p1 d_p3] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=109p fall_delay=130p

* Decoder logic
* The first listed net is the top bit of each vector, as the Verilator shim packs them.
alogic [d_phi1 d_rst_n d_force d_m3 d_m1 d_p1 d_p3]
+ [d_code2 d_code1 d_code0 d_aux_flag d_sel_main d_sel_aux d_ref_pos d_ref_zero d_ref_neg] decoder_logic
.model decoder_logic d_cosim simulation="$ROOT/build/decoder/decoder.so" delay=1p

* Bridges out of the logic
* Edges of a buf_2 output (tt, 10 fF: 91 ps rising, 53 ps falling)
afrom_logic [d_code2 d_code1 d_code0 d_aux_flag d_sel_main d_sel_aux d_ref_pos d_ref_zero d_ref_neg]
+ [code2_raw code1_raw code0_raw aux_flag_raw sel_main_raw sel_aux_raw ref_pos_raw ref_zero_raw ref_neg_raw] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=91p t_fall=53p

* Output buffers
xout_code2 code2_raw vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xout_code1 code1_raw vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xout_code0 code0_raw vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xout_aux_flag aux_flag_raw vss vss vdd vdd aux_flag sky130_fd_sc_hd__buf_2
xout_sel_main sel_main_raw vss vss vdd vdd sel_main sky130_fd_sc_hd__buf_2
xout_sel_aux sel_aux_raw vss vss vdd vdd sel_aux sky130_fd_sc_hd__buf_2
xout_ref_pos ref_pos_raw vss vss vdd vdd ref_pos sky130_fd_sc_hd__buf_2
xout_ref_zero ref_zero_raw vss vss vdd vdd ref_zero sky130_fd_sc_hd__buf_2
xout_ref_neg ref_neg_raw vss vss vdd vdd ref_neg sky130_fd_sc_hd__buf_2

.ends decoder_io
