* Llatik top level

.subckt llatik ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div rst_n
+ band0_in band1_in preset_in start_in freeze_in sel_enable_in
+ v_low v_high s_low s_high present early late hold ref_miss switched vdd vss

* buffer the logic outputs into the blocks
xbuf_band0 band0_in vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_band1 band1_in vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_preset preset_in vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
xbuf_start start_in vss vss vdd vdd start sky130_fd_sc_hd__buf_2
xbuf_freeze freeze_in vss vss vdd vdd freeze sky130_fd_sc_hd__buf_2
xbuf_sel_enable sel_enable_in vss vss vdd vdd sel_enable sky130_fd_sc_hd__buf_2

* receive the reference
xrx ref_in ref vdd vss ref_rx

* Pass the reference into the line only once start is retimed, so the line is
* empty when the detector arms and its first feedback edge is the copy of its
* first reference edge. The divider and the activity detector stay on ref.
xgate ref start line_in start_retimed vdd vss line_gate

* delay line and its bias
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl pbias nslow b0 b1 vdd vss delay_line
xbias vctrl pbias nslow nbias vdd vss replica_bias

* tap buffers, tap 0 as the reference replica
xtb0 tap0 ref_buf vdd vss tap_buffer
xtb1 tap1 tb1 vdd vss tap_buffer
xtb2 tap2 tb2 vdd vss tap_buffer
xtb3 tap3 tb3 vdd vss tap_buffer
xtb4 tap4 tb4 vdd vss tap_buffer
xtb5 tap5 tb5 vdd vss tap_buffer
xtb6 tap6 tb6 vdd vss tap_buffer
xtb7 tap7 tb7 vdd vss tap_buffer
xtb8 tap8 tb8 vdd vss tap_buffer

* hit registers of the converter, and a dummy on the replica
xhit0 vss ref_buf vss vss vdd vdd hit_q0 sky130_fd_sc_hd__dfxtp_1
xhit1 vss tb1 vss vss vdd vdd hit_q1 sky130_fd_sc_hd__dfxtp_1
xhit2 vss tb2 vss vss vdd vdd hit_q2 sky130_fd_sc_hd__dfxtp_1
xhit3 vss tb3 vss vss vdd vdd hit_q3 sky130_fd_sc_hd__dfxtp_1
xhit4 vss tb4 vss vss vdd vdd hit_q4 sky130_fd_sc_hd__dfxtp_1
xhit5 vss tb5 vss vss vdd vdd hit_q5 sky130_fd_sc_hd__dfxtp_1
xhit6 vss tb6 vss vss vdd vdd hit_q6 sky130_fd_sc_hd__dfxtp_1
xhit7 vss tb7 vss vss vdd vdd hit_q7 sky130_fd_sc_hd__dfxtp_1
xhit8 vss tb8 vss vss vdd vdd hit_q8 sky130_fd_sc_hd__dfxtp_1

* dummy selectors on the phases and the detector reference
* Each idle reference input is tied to a buffer that moves with the selected
* input, so every buffer carries one selected and one idle selector input, as
* tap buffer 8 and the replica do on the real selector.
xsel1 tb1 tb1 vss ph1 vdd vss selector
xsel2 tb2 tb2 vss ph2 vdd vss selector
xsel3 tb3 tb3 vss ph3 vdd vss selector
xsel4 tb4 tb4 vss ph4 vdd vss selector
xsel5 tb5 tb5 vss ph5 vdd vss selector
xsel6 tb6 tb6 vss ph6 vdd vss selector
xsel7 tb7 tb7 vss ph7 vdd vss selector
xsel_pfd ref_buf tb8 vss pfd_ref vdd vss selector

* correction circuit, which drives ph0 and the detector feedback
* Its lock window and reference checks take tap 0, one period ahead of tap 8 in lock.
xcorr tap0 ref_buf tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tb8 sel_enable step ph0
+ hold early late ref_miss switched steer_up steer_dn vdd vss correction

* copy the correction gates on tap buffer 8 onto buffers 1 to 7
* devices as the line side of the both-low gate
xp_bl1 bl_m1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_bl1b bl_out1 vss bl_m1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_bl1 bl_out1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_bl2 bl_m2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_bl2b bl_out2 vss bl_m2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_bl2 bl_out2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_bl3 bl_m3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_bl3b bl_out3 vss bl_m3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_bl3 bl_out3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_bl4 bl_m4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_bl4b bl_out4 vss bl_m4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_bl4 bl_out4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_bl5 bl_m5 tb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_bl5b bl_out5 vss bl_m5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_bl5 bl_out5 tb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_bl6 bl_m6 tb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_bl6b bl_out6 vss bl_m6 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_bl6 bl_out6 tb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_bl7 bl_m7 tb7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_bl7b bl_out7 vss bl_m7 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_bl7 bl_out7 tb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* detector, pump, filter and window comparator
xpfd pfd_ref ph0 start_retimed hold sel_enable up dn vdd vss pfd
xpump up dn hold freeze preset v_low v_high nbias steer_up steer_dn vctrl vdd vss pump
xfilter vctrl vss filter
xwindow vctrl v_low v_high s_low s_high vdd vss window_comparator

* watch vctrl for a filter strike
xstep vctrl preset step vdd vss step_detect

* copy the detector inputs onto ph1 to ph7
* Each copy holds the clock gates of one detector input alone, which put ph1
* to ph7 within 0.6 ps of ph0 at tt (benches/design/pfd_copies.sp), where the
* four held detectors left them 3.0 ps ahead.
xpfd_load1 ph1 vdd vss pfd_load
xpfd_load2 ph2 vdd vss pfd_load
xpfd_load3 ph3 vdd vss pfd_load
xpfd_load4 ph4 vdd vss pfd_load
xpfd_load5 ph5 vdd vss pfd_load
xpfd_load6 ph6 vdd vss pfd_load
xpfd_load7 ph7 vdd vss pfd_load

* watch the received reference
xdetect ref present vdd vss ref_detect

* logic clock, on the receiver so it runs while the line is stopped
xdiv ref clk_div rst_n vdd vss divider

* wire loads
cw_ref ref vss 30f
cw_ref_buf ref_buf vss 20f
cw_tb1 tb1 vss 20f
cw_tb2 tb2 vss 20f
cw_tb3 tb3 vss 20f
cw_tb4 tb4 vss 20f
cw_tb5 tb5 vss 20f
cw_tb6 tb6 vss 20f
cw_tb7 tb7 vss 20f
cw_tb8 tb8 vss 20f
cw_pfd_ref pfd_ref vss 20f
cw_ph0 ph0 vss 20f
cw_ph1 ph1 vss 20f
cw_ph2 ph2 vss 20f
cw_ph3 ph3 vss 20f
cw_ph4 ph4 vss 20f
cw_ph5 ph5 vss 20f
cw_ph6 ph6 vss 20f
cw_ph7 ph7 vss 20f
cw_up up vss 5f
cw_dn dn vss 5f
cw_hold hold vss 10f
cw_vctrl vctrl vss 10f
cw_nbias nbias vss 10f
cw_pbias pbias vss 20f
cw_nslow nslow vss 20f
cw_b0 b0 vss 30f
cw_b1 b1 vss 30f
cw_start start vss 5f
cw_start_retimed start_retimed vss 5f
cw_line_in line_in vss 5f
cw_preset preset vss 5f
cw_freeze freeze vss 5f
cw_sel_enable sel_enable vss 5f
cw_clk_div clk_div vss 10f
cw_s_low s_low vss 5f
cw_s_high s_high vss 5f
cw_present present vss 5f
cw_step step vss 10f
cw_steer_up steer_up vss 10f
cw_steer_dn steer_dn vss 10f
.ends llatik
