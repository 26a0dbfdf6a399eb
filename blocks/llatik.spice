* Llatik top level

.subckt llatik ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div rst_n
+ band0_in band1_in preset_in start_in freeze_in sel_enable_in
+ v_low v_high early late hold ref_miss switched vdd vss

* logic outputs into the blocks
xbuf_band0 band0_in vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_band1 band1_in vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_preset preset_in vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
xbuf_start start_in vss vss vdd vdd start sky130_fd_sc_hd__buf_2
xbuf_freeze freeze_in vss vss vdd vdd freeze sky130_fd_sc_hd__buf_2
xbuf_sel_enable sel_enable_in vss vss vdd vdd sel_enable sky130_fd_sc_hd__buf_2

* reference receiver
xrx ref_in ref vdd vss ref_rx

* delay line and its bias
xline ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl pbias b0 b1 vdd vss delay_line
xbias vctrl pbias nbias vdd vss replica_bias

* tap buffers
xtb1 tap1 tb1 vdd vss tap_buffer
xtb2 tap2 tb2 vdd vss tap_buffer
xtb3 tap3 tb3 vdd vss tap_buffer
xtb4 tap4 tb4 vdd vss tap_buffer
xtb5 tap5 tb5 vdd vss tap_buffer
xtb6 tap6 tb6 vdd vss tap_buffer
xtb7 tap7 tb7 vdd vss tap_buffer
xtb8 tap8 tb8 vdd vss tap_buffer

* reference replicas of the tap buffer
xrb_pfd ref refb_pfd vdd vss tap_buffer
xrb_sel ref refb_sel vdd vss tap_buffer

* hit registers of the converter, and matching dummies on the replicas
xhit1 vss tb1 vss vss vdd vdd hit_q1 sky130_fd_sc_hd__dfxtp_1
xhit2 vss tb2 vss vss vdd vdd hit_q2 sky130_fd_sc_hd__dfxtp_1
xhit3 vss tb3 vss vss vdd vdd hit_q3 sky130_fd_sc_hd__dfxtp_1
xhit4 vss tb4 vss vss vdd vdd hit_q4 sky130_fd_sc_hd__dfxtp_1
xhit5 vss tb5 vss vss vdd vdd hit_q5 sky130_fd_sc_hd__dfxtp_1
xhit6 vss tb6 vss vss vdd vdd hit_q6 sky130_fd_sc_hd__dfxtp_1
xhit7 vss tb7 vss vss vdd vdd hit_q7 sky130_fd_sc_hd__dfxtp_1
xhit8 vss tb8 vss vss vdd vdd hit_q8 sky130_fd_sc_hd__dfxtp_1
xhit_pfd vss refb_pfd vss vss vdd vdd hit_qp sky130_fd_sc_hd__dfxtp_1
xhit_sel vss refb_sel vss vss vdd vdd hit_qs sky130_fd_sc_hd__dfxtp_1

* dummy selectors on the phases and the detector reference
xsel1 tb1 vss vss ph1 vdd vss selector
xsel2 tb2 vss vss ph2 vdd vss selector
xsel3 tb3 vss vss ph3 vdd vss selector
xsel4 tb4 vss vss ph4 vdd vss selector
xsel5 tb5 vss vss ph5 vdd vss selector
xsel6 tb6 vss vss ph6 vdd vss selector
xsel7 tb7 vss vss ph7 vdd vss selector
xsel_pfd refb_pfd vss vss pfd_ref vdd vss selector

* correction circuit, which drives ph0 and the detector feedback
xcorr ref refb_sel tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tb8 sel_enable ph0
+ hold early late ref_miss switched vdd vss correction

* detector, pump, filter and window comparator
xpfd pfd_ref ph0 start hold up dn vdd vss pfd
xpump up dn hold freeze preset v_low v_high nbias vctrl vdd vss pump
xfilter vctrl vss filter
xwindow vctrl v_low v_high vdd vss window_comparator

* logic clock
xdiv ref clk_div rst_n vdd vss divider

* wire loads
cw_ref ref vss 30f
cw_tb1 tb1 vss 20f
cw_tb2 tb2 vss 20f
cw_tb3 tb3 vss 20f
cw_tb4 tb4 vss 20f
cw_tb5 tb5 vss 20f
cw_tb6 tb6 vss 20f
cw_tb7 tb7 vss 20f
cw_tb8 tb8 vss 20f
cw_refb_pfd refb_pfd vss 20f
cw_refb_sel refb_sel vss 20f
cw_ph0 ph0 vss 20f
cw_ph1 ph1 vss 20f
cw_ph2 ph2 vss 20f
cw_ph3 ph3 vss 20f
cw_ph4 ph4 vss 20f
cw_ph5 ph5 vss 20f
cw_ph6 ph6 vss 20f
cw_ph7 ph7 vss 20f
cw_pfd_ref pfd_ref vss 20f
cw_up up vss 5f
cw_dn dn vss 5f
cw_hold hold vss 10f
cw_vctrl vctrl vss 10f
cw_nbias nbias vss 10f
cw_pbias pbias vss 20f
cw_b0 b0 vss 30f
cw_b1 b1 vss 30f
cw_start start vss 5f
cw_preset preset vss 5f
cw_freeze freeze vss 5f
cw_sel_enable sel_enable vss 5f
cw_clk_div clk_div vss 10f
.ends llatik
