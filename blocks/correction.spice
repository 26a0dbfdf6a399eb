* Single-event correction circuit

.subckt correction ref ref_buf tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 line sel_enable step out
+ hold early late ref_miss switched steer_up steer_dn vdd vss

* add tap wiring
cw_tap1 tap1 vss 5f
cw_tap2 tap2 vss 5f
cw_tap3 tap3 vss 5f
cw_tap4 tap4 vss 5f
cw_tap5 tap5 vss 5f
cw_tap6 tap6 vss 5f
cw_tap7 tap7 vss 5f
cw_tap8 tap8 vss 5f
cw_ref ref vss 5f

* invert each tap
* Wider than minimum because each clocks two flops and its delay is part of
* the flag path.
xpib1 ib1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnib1 ib1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpib2 ib2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnib2 ib2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpib3 ib3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnib3 ib3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpib4 ib4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnib4 ib4 tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpib5 ib5 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnib5 ib5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpib6 ib6 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnib6 ib6 tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpib7 ib7 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnib7 ib7 tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpib8 ib8 tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnib8 ib8 tap8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sense tap 8 for the window, with dummies on the other taps
xpt8s t8_s tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnt8s t8_s tap8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdum1 dum1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xndum1 dum1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdum2 dum2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xndum2 dum2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdum3 dum3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xndum3 dum3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdum4 dum4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xndum4 dum4 tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdum5 dum5 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xndum5 dum5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdum6 dum6 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xndum6 dum6 tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdum7 dum7 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xndum7 dum7 tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* load ref like a tap
* ref is tap 0, which drives stage 1 and the reference replica, so it gets
* the inverter and the four flop pins of each polarity that every tap carries.
xpib0 ib0 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnib0 ib0 ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* The flop clocked by ib0 keeps use_ref until the reference falls, and gates
* on ref stand in for its data pin.
xhold_last use_ref_n ib0 use_ref_n_last vdd vss tspc_dff
xpdum_a0 vdd ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xndum_a0 vss ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The second flop, clocked by ref, holds the raw window reading of the period
* before for the steering, and MOS gates on ib0 stand in for its data pin.
xfault_last raw_fault ref fault_last vdd vss tspc_dff
xpdum_d0 vdd ib0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xndum_d0 vss ib0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdum_c0 ref ib0 dum_qc0 vdd vss tspc_dff
xdum_d0 ib0 ref dum_qd0 vdd vss tspc_dff

* sample every tap four times a period
* A and B check the low and high phase T/8 after each edge, C and D check T/8
* before the next edge. Each clock comes from an earlier tap, so a gap never
* removes its own sample. A flop output of 1 flags a wrong level.
xa1 tap1 tap6 qa1 vdd vss tspc_dff
xb1 ib1 ib6 qb1 vdd vss tspc_dff
xc1 tap1 tap8 qc1 vdd vss tspc_dff
xd1 ib1 ib8 qd1 vdd vss tspc_dff
xa2 tap2 tap7 qa2 vdd vss tspc_dff
xb2 ib2 ib7 qb2 vdd vss tspc_dff
xc2 tap2 tap1 qc2 vdd vss tspc_dff
xd2 ib2 ib1 qd2 vdd vss tspc_dff
xa3 tap3 tap8 qa3 vdd vss tspc_dff
xb3 ib3 ib8 qb3 vdd vss tspc_dff
xc3 tap3 tap2 qc3 vdd vss tspc_dff
xd3 ib3 ib2 qd3 vdd vss tspc_dff
xa4 tap4 tap1 qa4 vdd vss tspc_dff
xb4 ib4 ib1 qb4 vdd vss tspc_dff
xc4 tap4 tap3 qc4 vdd vss tspc_dff
xd4 ib4 ib3 qd4 vdd vss tspc_dff
xa5 tap5 tap2 qa5 vdd vss tspc_dff
xb5 ib5 ib2 qb5 vdd vss tspc_dff
xc5 tap5 tap4 qc5 vdd vss tspc_dff
xd5 ib5 ib4 qd5 vdd vss tspc_dff
xa6 tap6 tap3 qa6 vdd vss tspc_dff
xb6 ib6 ib3 qb6 vdd vss tspc_dff
xc6 tap6 tap5 qc6 vdd vss tspc_dff
xd6 ib6 ib5 qd6 vdd vss tspc_dff
xa7 tap7 tap4 qa7 vdd vss tspc_dff
xb7 ib7 ib4 qb7 vdd vss tspc_dff
xc7 tap7 tap6 qc7 vdd vss tspc_dff
xd7 ib7 ib6 qd7 vdd vss tspc_dff
xa8 tap8 tap5 qa8 vdd vss tspc_dff
xb8 ib8 ib5 qb8 vdd vss tspc_dff
xc8 tap8 tap7 qc8 vdd vss tspc_dff
xd8 ib8 ib7 qd8 vdd vss tspc_dff

* merge the flags of each tap pair
* Ratioed NORs keep the flag-to-selector path short. Their long loads draw
* current only while a flag is up, and one pull-down easily overpowers its load.
xpload1 flag1_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnga1 flag1_n qa1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngb1 flag1_n qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngc1 flag1_n qc1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngd1 flag1_n qd1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xnga2 flag1_n qa2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngb2 flag1_n qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngc2 flag1_n qc2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngd2 flag1_n qd2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cw_flag1_n flag1_n vss 2f
xpload2 flag2_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnga3 flag2_n qa3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngb3 flag2_n qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngc3 flag2_n qc3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngd3 flag2_n qd3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xnga4 flag2_n qa4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngb4 flag2_n qb4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngc4 flag2_n qc4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngd4 flag2_n qd4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cw_flag2_n flag2_n vss 2f
xpload3 flag3_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnga5 flag3_n qa5 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngb5 flag3_n qb5 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngc5 flag3_n qc5 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngd5 flag3_n qd5 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xnga6 flag3_n qa6 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngb6 flag3_n qb6 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngc6 flag3_n qc6 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngd6 flag3_n qd6 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cw_flag3_n flag3_n vss 2f
xpload4 flag4_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnga7 flag4_n qa7 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngb7 flag4_n qb7 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngc7 flag4_n qc7 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngd7 flag4_n qd7 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xnga8 flag4_n qa8 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngb8 flag4_n qb8 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngc8 flag4_n qc8 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xngd8 flag4_n qd8 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cw_flag4_n flag4_n vss 2f

* combine the pairs into gap
xpgap1 gap flag1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgap2 gap flag2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgap3 gap flag3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgap4 gap flag4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngap1 gap flag1_n gap_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xngap2 gap_m1 flag2_n gap_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xngap3 gap_m2 flag3_n gap_m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xngap4 gap_m3 flag4_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_gap gap vss 5f
xpgapn gap_n gap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xngapn gap_n gap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay ref and tap 8 by the window half-width
* Three inverters set w (about 90 ps at tt). The long first stages trim w, and
* the last stage on the ref side is wider because it clocks two flops.
xprs ref_s ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnrs ref_s ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprd1 ref_d1 ref_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnrd1 ref_d1 ref_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprd2 ref_d2 ref_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnrd2 ref_d2 ref_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xprd3 ref_dly ref_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xnrd3 ref_dly ref_d2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xptd1 t8_d1 t8_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.22 ad=0.24 as=0.24 pd=2.26 ps=2.26
xntd1 t8_d1 t8_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 ad=0.12 as=0.12 pd=1.42 ps=1.42
xptd2 t8_d2 t8_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xntd2 t8_d2 t8_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xptd3 t8_dly t8_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xntd3 t8_dly t8_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sample the lock window
* late_w catches tap 8 still low at ref + w, early_w catches ref still low
* at tap 8 + w.
xlate t8_s ref_dly late_w vdd vss tspc_dff
xearly ref_s t8_dly early_w vdd vss tspc_dff
xgap_seen gap ref_dly gap_seen vdd vss tspc_dff

* flag a stopped line
* A stopped line gives the window samplers no clock, so early_w would hold its
* last value. Each timer is held at vdd in one phase of tap 8 and drained by
* a weak sink, so it falls only when tap 8 stays in the other phase for tens
* of nanoseconds. A sink draws current only while its timer is held.
* The sinks are 0.65 wide, because at 0.42 by 20 the kit's ss bin has a
* negative Pclm and the simulator stops. The MIMs grew with their current.
xphold_high timer_high t8_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xndrain_high timer_high vdd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=20 ad=0.19 as=0.19 pd=1.88 ps=1.88
xcap_alive_high timer_high vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xphold_low timer_low t8_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xndrain_low timer_low vdd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=20 ad=0.19 as=0.19 pd=1.88 ps=1.88
xcap_alive_low timer_low vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xpstopa stopped timer_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpstopb stopped timer_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnstopa stopped timer_high stop_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnstopb stop_m timer_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* flag a lost reference
* gone samples, when tap 8 falls, whether ref is low now and was low at
* tap 8 + w. The looks lie more than a low time apart unless the line is
* displaced by nearly half a period, so only a reference that missed its
* edge reads low twice. A reference stuck high is left to the activity
* detector.
xprga ref_gone_n early_w vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprgb ref_gone_n ref_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnrga ref_gone_n early_w rg_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnrgb rg_m ref_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprg ref_gone ref_gone_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnrg ref_gone ref_gone_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_gone ref_gone t8_d2 gone vdd vss tspc_dff

* mask early and fold a stopped line and a recent gap into late
* A lock at twice the period gives a gap every period, so it reads late.
* early drives the logic directly.
xpea early_m early_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpeb early stopped early_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnea early early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xneb early stopped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplga lg_m late_w vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xplgb lg_m2 gap_seen lg_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xplgc late_gap_n stopped lg_m2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnlga late_gap_n late_w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlgb late_gap_n gap_seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlgc late_gap_n stopped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplatea late_m early vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xplateb late late_gap_n late_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnlatea late early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlateb late late_gap_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch ref_miss
* It is raised only while armed, when ref reads the same level at tap 8 + w and
* half a period later, so a line displaced by less than half a period never
* raises it. It is then held by its own feedback until ref reads two levels
* again or sel_enable falls. The logic's freeze holds the pump from then on.
* Dropping the hold with sel_enable also clears a latch that powers up set.
xpama arm_miss_n sel_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpamb arm_miss_n gap_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpamc arm_miss_n use_ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpamd arm_miss_n step_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnama arm_miss_n sel_enable am_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnamb am_m1 gap_n am_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnamc am_m2 use_ref_n am_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnamd am_m3 step_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpam arm_miss arm_miss_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnam arm_miss arm_miss_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpmgo ref_miss_n gone vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpmam ref_miss_n arm_miss rm_p2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpmrm rm_p2 ref_miss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpmse rm_p2 sel_enable vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnmgo ref_miss_n gone rm_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnmam rm_n arm_miss vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnmrm rm_n ref_miss rm_se vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnmse rm_se sel_enable vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xprm ref_miss ref_miss_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnrm ref_miss ref_miss_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clear after two clean periods or while sel_enable is low
* The clear acts only while line and ref_buf are both low, so the return to
* the line is glitch-free.
xpcla cl_m early vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpclb clean late cl_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xncla clean early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnclb clean late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclean_last clean ref_d2 clean_last vdd vss tspc_dff
xpse sel_enable_n sel_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnse sel_enable_n sel_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpbla bl_m line vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpblb both_low ref_buf bl_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnbla both_low line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnblb both_low ref_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpcbl clear_n both_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpccl clear_n clean_last cl_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpccn clear_n clean cl_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpcse cl_p sel_enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xncbl clear_n both_low cl_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnccl cl_n1 clean_last cl_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnccn cl_n2 clean vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xncse cl_n1 sel_enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* raise a fifth flag on a window fault or a control step
xpstepn step_n step vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnstepn step_n step vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwfa window_fault clean vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpwfb window_fault step_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnwfa window_fault clean wf_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnwfb wf_m step_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpf5 flag5_n window_fault vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnf5 flag5_n window_fault vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_step step vss 5f

* compare the tap levels behind the selector inputs
* The selector may move only while line and ref_buf agree, so a gap found
* with the reference high and the line low waits for both to be low instead
* of cutting a runt. levels_same disarms the set through arm_n.
xplvla levels_same t8_s lvl_mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplvlnb levels_same ref_d1 lvl_mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplvlna lvl_mp t8_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplvlb lvl_mp ref_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlvla levels_same t8_s lvl_mn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlvlnb lvl_mn1 ref_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlvlna levels_same t8_d1 lvl_mn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlvlb lvl_mn2 ref_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch use_ref, set over clear
* Each flag node drives the set pull-up directly. The clear path is a five-high
* stack, which is slow but has half a period to act. The set devices are wide
* because use_ref drives the selector.
xparma arm_n sel_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xparmb arm_n ref_miss_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xparmc arm_n levels_same vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnarma arm_n sel_enable arm_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnarmb arm_m ref_miss_n arm_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnarmc arm_m2 levels_same vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpkeepa keep_n use_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpkeepb keep_n clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnkeepa keep_n use_ref keep_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnkeepb keep_m clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpua ur_p arm_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
xpuf1 use_ref flag1_n ur_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xpuf2 use_ref flag2_n ur_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xpuf3 use_ref flag3_n ur_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xpuf4 use_ref flag4_n ur_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xpuf5 use_ref flag5_n ur_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpuk use_ref keep_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnuf1 use_ref flag1_n ur_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnuf2 ur_n1 flag2_n ur_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnuf3 ur_n2 flag3_n ur_n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnuf4 ur_n3 flag4_n ur_n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnuf5 ur_n4 flag5_n ur_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnua use_ref arm_n ur_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnuk ur_n keep_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
cw_use_ref use_ref vss 3f
xpur use_ref_n use_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnur use_ref_n use_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* raise hold, W for 10 fF of pump and detector input
* early_w and late_w reach fault directly, because the path through clean
* takes half a nanosecond while the detector pumps. early_w also reaches hold
* itself, two gates after a reference edge goes missing.
* After a return to the line, hold falls only once the reference has fallen
* again (use_ref_n_last). Released in the low half just before a rising
* edge, the detector's flops were not yet loaded and missed that reference
* edge, which pumped down for a whole period (38 to 44 mV at tt).
xplwn late_w_n late_w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnlwn late_w_n late_w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpfta fault gap_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpftb fault flag5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpftc fault early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpftd fault late_w_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnfta fault gap_n ft_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnftb ft_m1 flag5_n ft_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnftc ft_m2 early_b ft_m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnftd ft_m3 late_w_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpgsea gap_enabled_n fault vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpgseb gap_enabled_n sel_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xngsea gap_enabled_n fault gse_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xngseb gse_m sel_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpholda hold use_ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpholdb hold gap_enabled_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpholdc hold ref_miss_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpholdd hold early_hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpholde hold use_ref_n_last vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xnholda hold use_ref_n hold_m1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnholdb hold_m1 gap_enabled_n hold_m2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnholdc hold_m2 ref_miss_n hold_m3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnholdd hold_m3 early_hold_b hold_m4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnholde hold_m4 use_ref_n_last vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* invert early_w
* It keeps the output load off early_w, which starts the hold path.
xpeb1 early_b early_w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xneb1 early_b early_w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold on an early reading only in lock
* Out of lock an early window reading is the search itself, and a hold there
* stopped the pump for good on a line that started early.
xpehb1 early_hold_b early_w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpehb2 early_hold_b sel_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnehb1 early_hold_b early_w ehb_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnehb2 ehb_m sel_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* steer the pump while hold is high
* A missing or extra tap-8 pulse reads late or early for one period only, so
* steering also needs early or late_w at the reference before. The gap folded
* into late is left out, because a gap seen a period ahead of tap 8 would
* otherwise pass one packet the wrong way. It passes one
* packet in the low half of each period, while ib0 is high.
xprfa raw_fault early_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprfb raw_fault late_w_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnrfa raw_fault early_n rf_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnrfb rf_m late_w_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsea steer_clock_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpseb steer_clock_n sel_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpsec steer_clock_n fault_last vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpsed steer_clock_n ib0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsea steer_clock_n hold se_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnseb se_m1 sel_enable se_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsec se_m2 fault_last se_m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsed se_m3 ib0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpsua su_p steer_clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpsub steer_up late_w_n su_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsua steer_up steer_clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsub steer_up late_w_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpern early_n early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnern early_n early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsda sd_p steer_clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpsdb steer_dn early_n sd_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsda steer_dn steer_clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsdb steer_dn early_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* toggle on each switchover
xptc toggle_clk use_ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xntc toggle_clk use_ref_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsw switched_n switched vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsw switched_n switched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtoggle switched_n toggle_clk switched vdd vss tspc_dff

* select the output clock
xsel line ref_buf use_ref out vdd vss selector

* add output wiring
cw_hold hold vss 3f
cw_early early vss 3f
cw_late late vss 3f
cw_ref_miss ref_miss vss 3f
cw_switched switched vss 3f
cw_steer_up steer_up vss 5f
cw_steer_dn steer_dn vss 5f
.ends correction
