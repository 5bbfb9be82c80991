* the macro: analog part and trim logic
.subckt thevix VDD VSS VREF EN TEST CHK_EN FLAG CLK REFCLK TRIM_START WIN_LONG
+ TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ TRIM_OUT5 TRIM_OUT4 TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 DONE RST_N

xanalog VDD VSS VREF EN TEST tin0_b CHK_EN code0 code1 code2 code3 code4 code5 FLAG CLK thevix_analog

* input buffers, kit cells, so each pin sees a real gate
xin_rst RST_N VSS VSS VDD VDD rst_n_b sky130_fd_sc_hd__buf_1
xin_ref REFCLK VSS VSS VDD VDD refclk_b sky130_fd_sc_hd__buf_1
xin_clk CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__buf_1
xin_en EN VSS VSS VDD VDD en_b sky130_fd_sc_hd__buf_1
xin_test TEST VSS VSS VDD VDD test_b sky130_fd_sc_hd__buf_1
xin_start TRIM_START VSS VSS VDD VDD start_b sky130_fd_sc_hd__buf_1
xin_long WIN_LONG VSS VSS VDD VDD long_b sky130_fd_sc_hd__buf_1
xin_t5 TRIM_IN5 VSS VSS VDD VDD tin5_b sky130_fd_sc_hd__buf_1
xin_t4 TRIM_IN4 VSS VSS VDD VDD tin4_b sky130_fd_sc_hd__buf_1
xin_t3 TRIM_IN3 VSS VSS VDD VDD tin3_b sky130_fd_sc_hd__buf_1
xin_t2 TRIM_IN2 VSS VSS VDD VDD tin2_b sky130_fd_sc_hd__buf_1
xin_t1 TRIM_IN1 VSS VSS VDD VDD tin1_b sky130_fd_sc_hd__buf_1
xin_t0 TRIM_IN0 VSS VSS VDD VDD tin0_b sky130_fd_sc_hd__buf_1

* trim logic in icarus; the deck supplies the model thevix_trim_logic
abridge_in [rst_n_b refclk_b clk_b en_b test_b start_b long_b tin5_b tin4_b tin3_b tin2_b tin1_b tin0_b]
+ [d_rst_n d_refclk d_clk d_en d_test d_start d_long d_tin5 d_tin4 d_tin3 d_tin2 d_tin1 d_tin0] thevix_to_logic
atrim [d_rst_n d_refclk d_clk d_en d_test d_start d_long d_tin5 d_tin4 d_tin3 d_tin2 d_tin1 d_tin0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_out5 d_out4 d_out3 d_out2 d_out1 d_out0 d_done] thevix_trim_logic
abridge_out [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_out5 d_out4 d_out3 d_out2 d_out1 d_out0 d_done]
+ [code5 code4 code3 code2 code1 code0 out5 out4 out3 out2 out1 out0 done] thevix_from_logic

* bridges stand for the logic's own pins, so they switch at once with a cell-like edge
.model thevix_to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model thevix_from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

* output buffers
xout5 out5 VSS VSS VDD VDD TRIM_OUT5 sky130_fd_sc_hd__buf_2
xout4 out4 VSS VSS VDD VDD TRIM_OUT4 sky130_fd_sc_hd__buf_2
xout3 out3 VSS VSS VDD VDD TRIM_OUT3 sky130_fd_sc_hd__buf_2
xout2 out2 VSS VSS VDD VDD TRIM_OUT2 sky130_fd_sc_hd__buf_2
xout1 out1 VSS VSS VDD VDD TRIM_OUT1 sky130_fd_sc_hd__buf_2
xout0 out0 VSS VSS VDD VDD TRIM_OUT0 sky130_fd_sc_hd__buf_2
xout_done done VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
.ends thevix
