* Phase-frequency detector

.subckt pfd ref fb start hold sel_enable up dn vdd vss

* reference flop, set by a ref rise
xp_ref_load ref_n1 rst_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_ref_load_clk ref_set ref ref_n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_ref_clear ref_set rst_ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_ref_set_inv ref_set_b ref_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_ref_set_inv ref_set_b ref_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Weak keeper, its pull-down split over a tail held on. A single long device lost
* the precharge to the keeper at ss_cold, and a longer switching gate cost power.
xp_ref_set_keep ref_set ref_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_ref_set_keep ref_set ref_set_b ref_keep_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_ref_set_keep_tail ref_keep_n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_ref_reset ref_q_b ref_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_ref_fire_clk ref_q_b ref ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_ref_fire_set ref_n2 ref_set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_ref_q_keep ref_q_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_ref_q_keep ref_q_b up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output driver for the pump gates and 5 fF of wire
xp_ref_q up ref_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_ref_q up ref_q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* feedback flop, set by a fb rise
xp_fb_load fb_n1 rst_fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_fb_load_clk fb_set fb fb_n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_fb_clear fb_set rst_fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_fb_set_inv fb_set_b fb_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_fb_set_inv fb_set_b fb_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak keeper, pull-down split as in the reference flop
xp_fb_set_keep fb_set fb_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_fb_set_keep fb_set fb_set_b fb_keep_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_fb_set_keep_tail fb_keep_n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_fb_reset fb_q_b fb_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_fb_fire_clk fb_q_b fb fb_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_fb_fire_set fb_n2 fb_set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_fb_q_keep fb_q_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_fb_q_keep fb_q_b dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output driver for the pump gates and 5 fF of wire
xp_fb_q dn fb_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_fb_q dn fb_q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* arm flop, set by the first ref rise after start or after a hold in the search
xp_arm_load arm_n1 arm_clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_arm_load_clk arm_set ref arm_n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_arm_clear arm_set arm_clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_arm_set_inv arm_set_b arm_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_arm_set_inv arm_set_b arm_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak keeper, pull-down split as in the reference flop
xp_arm_set_keep arm_set arm_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_arm_set_keep arm_set arm_set_b arm_keep_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_arm_set_keep_tail arm_keep_n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_arm_reset arm_q_b arm_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_arm_fire_clk arm_q_b ref arm_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_arm_fire_set arm_n2 arm_set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_arm_q_keep arm_q_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_arm_q_keep arm_q_b armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives both reset gates
xp_arm_q armed arm_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_arm_q armed arm_q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Keep this idle copy of the arm flop on fb so that both inputs carry the same load.
* input load twin
xp_twin_load twin_n1 arm_clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_twin_load_clk twin_set fb twin_n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_twin_clear twin_set arm_clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_twin_set_inv twin_set_b twin_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_twin_set_inv twin_set_b twin_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak keeper, pull-down split as in the reference flop
xp_twin_set_keep twin_set twin_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_twin_set_keep twin_set twin_set_b twin_keep_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_twin_set_keep_tail twin_keep_n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_twin_reset twin_q_b twin_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_twin_fire_clk twin_q_b fb twin_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_twin_fire_set twin_n2 twin_set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_twin_q_keep twin_q_b twin_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_twin_q_keep twin_q_b twin_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same driver as the arm flop
xp_twin_q twin_q twin_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_twin_q twin_q twin_q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* coincidence gate
xn_both_up both_late_b up both_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_both_dn both_n1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_both_up both_late_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_both_dn both_late_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Hold both flops in reset until armed. The first fb edge they take is then the
* line's copy of the arming ref edge, which pairs with the next ref edge.
* reference flop reset
xp_rst_ref_both rst_ref both_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_rst_ref_enable rst_ref armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_rst_ref_hold rst_ref hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_rst_ref_both rst_ref both_late_b rst_ref_n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_rst_ref_enable rst_ref_n1 armed rst_ref_n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_rst_ref_hold rst_ref_n2 hold_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* feedback flop reset
xp_rst_fb_both rst_fb both_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_rst_fb_enable rst_fb armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_rst_fb_hold rst_fb hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_rst_fb_both rst_fb both_late_b rst_fb_n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_rst_fb_enable rst_fb_n1 armed rst_fb_n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_rst_fb_hold rst_fb_n2 hold_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* Clear the arming while start is low, and while hold is high outside the run
* state (sel_enable low). A hold in the search can end on a reference edge, and
* an armed detector would then pair a short line with its own reference edge.
* In the run state a hold is a switchover with ph0 near the reference, and a
* re-armed detector would pair a lagging ph0 with the next reference edge.
* arming clear
* start pfet as in the inverter it replaces
xp_clear_start arm_clear start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* smallest pair, since it only sets the level during a hold of many periods
xp_clear_hold arm_clear hold_arm_b clear_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_clear_enable clear_p1 sel_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* each stacked pair matches the 0.42 um nfet of the old start inverter
xn_clear_start arm_clear start clear_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_clear_hold clear_n1 hold_arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_clear_enable clear_n1 sel_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Give the clear its own hold inverter. On hold_b these legs slowed the reset
* path's hold edge by 8 ps at tt. Minimum size, since only the level matters.
xp_hold_arm_inv hold_arm_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_hold_arm_inv hold_arm_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold inverter
xp_hold_inv hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_hold_inv hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire to the pump
cw_up up vss 5f
cw_dn dn vss 5f
.ends pfd
