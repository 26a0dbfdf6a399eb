* Window comparator

.subckt window_comparator vctrl v_low v_high s_low s_high vdd vss

* Thresholds at 11, 13, 17 and 19 thirtieths of vdd, thirty equal units of about 8 kohm each for about 7 uA.
* Wide units keep the mismatch of the divider ratio small.
xr30 vdd tap29 vss sky130_fd_pr__res_high_po_1p41 l=32
xr29 tap29 tap28 vss sky130_fd_pr__res_high_po_1p41 l=32
xr28 tap28 tap27 vss sky130_fd_pr__res_high_po_1p41 l=32
xr27 tap27 tap26 vss sky130_fd_pr__res_high_po_1p41 l=32
xr26 tap26 tap25 vss sky130_fd_pr__res_high_po_1p41 l=32
xr25 tap25 tap24 vss sky130_fd_pr__res_high_po_1p41 l=32
xr24 tap24 tap23 vss sky130_fd_pr__res_high_po_1p41 l=32
xr23 tap23 tap22 vss sky130_fd_pr__res_high_po_1p41 l=32
xr22 tap22 tap21 vss sky130_fd_pr__res_high_po_1p41 l=32
xr21 tap21 tap20 vss sky130_fd_pr__res_high_po_1p41 l=32
xr20 tap20 threshold_high vss sky130_fd_pr__res_high_po_1p41 l=32
xr19 threshold_high tap18 vss sky130_fd_pr__res_high_po_1p41 l=32
xr18 tap18 search_high vss sky130_fd_pr__res_high_po_1p41 l=32
xr17 search_high tap16 vss sky130_fd_pr__res_high_po_1p41 l=32
xr16 tap16 tap15 vss sky130_fd_pr__res_high_po_1p41 l=32
xr15 tap15 tap14 vss sky130_fd_pr__res_high_po_1p41 l=32
xr14 tap14 search_low vss sky130_fd_pr__res_high_po_1p41 l=32
xr13 search_low tap12 vss sky130_fd_pr__res_high_po_1p41 l=32
xr12 tap12 threshold_low vss sky130_fd_pr__res_high_po_1p41 l=32
xr11 threshold_low tap10 vss sky130_fd_pr__res_high_po_1p41 l=32
xr10 tap10 tap9 vss sky130_fd_pr__res_high_po_1p41 l=32
xr9 tap9 tap8 vss sky130_fd_pr__res_high_po_1p41 l=32
xr8 tap8 tap7 vss sky130_fd_pr__res_high_po_1p41 l=32
xr7 tap7 tap6 vss sky130_fd_pr__res_high_po_1p41 l=32
xr6 tap6 tap5 vss sky130_fd_pr__res_high_po_1p41 l=32
xr5 tap5 tap4 vss sky130_fd_pr__res_high_po_1p41 l=32
xr4 tap4 tap3 vss sky130_fd_pr__res_high_po_1p41 l=32
xr3 tap3 tap2 vss sky130_fd_pr__res_high_po_1p41 l=32
xr2 tap2 tap1 vss sky130_fd_pr__res_high_po_1p41 l=32
xr1 tap1 vss vss sky130_fd_pr__res_high_po_1p41 l=32

* high comparator, nmos pair, tail biased from the upper threshold
* Pairs and loads are 1 um long, a quarter of the area that gave an offset of
* a few mV, because at the pump's full slew (24 mV/ns) every nanosecond of
* delay lets vctrl run 24 mV past the clamp.
xn_high_tail high_tail threshold_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_high_in high_mirror vctrl high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_high_ref high_out threshold_high high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_high_mirror high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_high_load high_out high_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low comparator, pmos pair
* The tail takes its gate from 6/30 of vdd, because a gate at the lower
* threshold left it almost without current at ss and -55 C, where v_low then
* never asserted for a 50 mV step. The pair is lvt for headroom under the tail
* at 1.71 V. Pair and loads stay 2 um long, since at 1 um the mirror's drain
* mismatch moved the threshold by up to 22 mV at ff_hot.
xp_low_tail low_tail tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_low_in low_mirror vctrl low_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_low_ref low_out threshold_low low_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_low_mirror low_mirror low_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_low_load low_out low_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* upper search comparator, nmos pair
* Both search tails take their gate from the upper threshold, because a gate at
* 13/30 of vdd leaves the lower one almost without current at ss and -55 C.
xn_shigh_tail shigh_tail threshold_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_shigh_in shigh_mirror vctrl shigh_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_shigh_ref shigh_out search_high shigh_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_shigh_mirror shigh_mirror shigh_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_shigh_load shigh_out shigh_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower search comparator, nmos pair
* A pmos pair, as on v_low, runs out of headroom at 13/30 of vdd at ff and -55 C.
xn_slow_tail slow_tail threshold_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_slow_in slow_mirror vctrl slow_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_slow_ref slow_out search_low slow_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_slow_mirror slow_mirror slow_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_slow_load slow_out slow_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
xp_high_inv high_b high_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_high_inv high_b high_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_high_buf v_high high_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_high_buf v_high high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_low_inv v_low low_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_low_inv v_low low_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xp_shigh_inv shigh_b shigh_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_shigh_inv shigh_b shigh_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_shigh_buf s_high shigh_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_shigh_buf s_high shigh_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_slow_inv s_low slow_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_slow_inv s_low slow_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire to the pump and the logic
cw_v_low v_low vss 5f
cw_v_high v_high vss 5f
cw_s_low s_low vss 5f
cw_s_high s_high vss 5f
.ends window_comparator
