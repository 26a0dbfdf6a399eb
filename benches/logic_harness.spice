* Logic entry for transistor benches

.subckt logic_harness clk_div rst_n v_low v_high s_low s_high present early late hold ref_miss switched
+ strap_band1 strap_band0 strap_override reg_addr1 reg_addr0 reg_write
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ band1 band0 preset start freeze sel_enable locked cal_fail vdd vss

* input bridges
* The top level has one activity detector yet, so it feeds both of the
* logic's activity inputs.
abridge_in [clk_div rst_n v_low v_high s_low s_high present present early late hold ref_miss switched
+ strap_band1 strap_band0 strap_override reg_addr1 reg_addr0 reg_write
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [d_clk_div d_rst_n d_v_low d_v_high d_s_low d_s_high d_present_a d_present_b d_early d_late d_hold d_ref_miss d_switched
+ d_strap_band1 d_strap_band0 d_strap_override d_reg_addr1 d_reg_addr0 d_reg_write
+ d_reg_wdata7 d_reg_wdata6 d_reg_wdata5 d_reg_wdata4 d_reg_wdata3 d_reg_wdata2 d_reg_wdata1 d_reg_wdata0] harness_adc
.model harness_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic, both vectors MSB first
alogic [d_clk_div d_rst_n d_v_low d_v_high d_s_low d_s_high d_present_a d_present_b d_early d_late d_hold d_ref_miss d_switched
+ d_strap_band1 d_strap_band0 d_strap_override d_reg_addr1 d_reg_addr0 d_reg_write
+ d_reg_wdata7 d_reg_wdata6 d_reg_wdata5 d_reg_wdata4 d_reg_wdata3 d_reg_wdata2 d_reg_wdata1 d_reg_wdata0]
+ [d_band1 d_band0 d_preset d_start d_freeze d_sel_enable d_locked d_cal_fail
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0] logic

* output bridges; the top level takes each through a kit buffer
abridge_out [d_band1 d_band0 d_preset d_start d_freeze d_sel_enable d_locked d_cal_fail]
+ [band1 band0 preset start freeze sel_enable locked cal_fail] harness_dac
.model harness_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.ends logic_harness
