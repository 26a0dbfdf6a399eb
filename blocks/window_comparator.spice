* Window comparator

.subckt window_comparator vctrl v_low v_high vdd vss

* Thresholds at 11/30 and 19/30 of vdd, thirty equal units of about 8 kohm each for about 7 uA.
xr30 vdd tap29 vss sky130_fd_pr__res_high_po_0p35 l=8
xr29 tap29 tap28 vss sky130_fd_pr__res_high_po_0p35 l=8
xr28 tap28 tap27 vss sky130_fd_pr__res_high_po_0p35 l=8
xr27 tap27 tap26 vss sky130_fd_pr__res_high_po_0p35 l=8
xr26 tap26 tap25 vss sky130_fd_pr__res_high_po_0p35 l=8
xr25 tap25 tap24 vss sky130_fd_pr__res_high_po_0p35 l=8
xr24 tap24 tap23 vss sky130_fd_pr__res_high_po_0p35 l=8
xr23 tap23 tap22 vss sky130_fd_pr__res_high_po_0p35 l=8
xr22 tap22 tap21 vss sky130_fd_pr__res_high_po_0p35 l=8
xr21 tap21 tap20 vss sky130_fd_pr__res_high_po_0p35 l=8
xr20 tap20 threshold_high vss sky130_fd_pr__res_high_po_0p35 l=8
xr19 threshold_high tap18 vss sky130_fd_pr__res_high_po_0p35 l=8
xr18 tap18 tap17 vss sky130_fd_pr__res_high_po_0p35 l=8
xr17 tap17 tap16 vss sky130_fd_pr__res_high_po_0p35 l=8
xr16 tap16 tap15 vss sky130_fd_pr__res_high_po_0p35 l=8
xr15 tap15 tap14 vss sky130_fd_pr__res_high_po_0p35 l=8
xr14 tap14 tap13 vss sky130_fd_pr__res_high_po_0p35 l=8
xr13 tap13 tap12 vss sky130_fd_pr__res_high_po_0p35 l=8
xr12 tap12 threshold_low vss sky130_fd_pr__res_high_po_0p35 l=8
xr11 threshold_low tap10 vss sky130_fd_pr__res_high_po_0p35 l=8
xr10 tap10 tap9 vss sky130_fd_pr__res_high_po_0p35 l=8
xr9 tap9 tap8 vss sky130_fd_pr__res_high_po_0p35 l=8
xr8 tap8 tap7 vss sky130_fd_pr__res_high_po_0p35 l=8
xr7 tap7 tap6 vss sky130_fd_pr__res_high_po_0p35 l=8
xr6 tap6 tap5 vss sky130_fd_pr__res_high_po_0p35 l=8
xr5 tap5 tap4 vss sky130_fd_pr__res_high_po_0p35 l=8
xr4 tap4 tap3 vss sky130_fd_pr__res_high_po_0p35 l=8
xr3 tap3 tap2 vss sky130_fd_pr__res_high_po_0p35 l=8
xr2 tap2 tap1 vss sky130_fd_pr__res_high_po_0p35 l=8
xr1 tap1 vss vss sky130_fd_pr__res_high_po_0p35 l=8

* high comparator, nmos pair, tail biased from the upper threshold
xn_high_tail high_tail threshold_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_high_in high_mirror vctrl high_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_high_ref high_out threshold_high high_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_high_mirror high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_high_load high_out high_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low comparator, pmos pair, tail biased from the lower threshold
xp_low_tail low_tail threshold_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_low_in low_mirror vctrl low_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_low_ref low_out threshold_low low_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_low_mirror low_mirror low_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.14 as=0.14 pd=1.58 ps=1.58
xn_low_load low_out low_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.14 as=0.14 pd=1.58 ps=1.58

* output inverters
xp_high_inv high_b high_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_high_inv high_b high_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_high_buf v_high high_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_high_buf v_high high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_low_inv v_low low_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_low_inv v_low low_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire to the pump and the logic
cw_v_low v_low vss 5f
cw_v_high v_high vss 5f
.ends window_comparator
