* Reference activity detector

.subckt ref_detect ref present vdd vss

* split the reference into both polarities
xp_in ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_in ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_buf ref_d ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_buf ref_d ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Time the low and the high phase apart. Each timer is held at vdd in one
* phase and run down through its resistor in the other, so a stuck reference
* of either level runs one timer out and no duty cycle can trip it.
* The capacitors are nfet gates, which stay inverted down to the 0.6 vdd
* threshold and move about 2 % over the corners, where a MIM capacitor moves
* 15 % with its own corner.
* Keep xhigh_po out of the timers and the bias. Its body is an expression
* resistor in this kit, and ngspice drops the -2.5e-3/K tc1 of its model card,
* so a timer built on it shows none of the drift that the card predicts.

* low-phase timer
* l sets the time-out, 5 ns at tt
xr_low timer_low ref_d vss sky130_fd_pr__res_high_po_0p35 l=156
* about 30 fF, large against the comparator's gate and the drains
xc_low vss timer_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge, wide enough to refill an empty timer within one 640 MHz half period
xp_pre_low timer_low ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high-phase timer
xr_high timer_high ref_b vss sky130_fd_pr__res_high_po_0p35 l=156
* as the low-phase timer
xc_high vss timer_high vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_pre_high timer_high ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set the threshold at 0.6 vdd
* matched units of about 260 kohm, 1.4 uA in the divider, the ratio free of any tc
xr_top1 vdd ref_mid1 vss sky130_fd_pr__res_xhigh_po_0p35 l=35
xr_top2 ref_mid1 threshold vss sky130_fd_pr__res_xhigh_po_0p35 l=35
xr_bottom1 threshold ref_mid2 vss sky130_fd_pr__res_xhigh_po_0p35 l=35
xr_bottom2 ref_mid2 ref_mid3 vss sky130_fd_pr__res_xhigh_po_0p35 l=35
xr_bottom3 ref_mid3 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=35
* about 75 fF to hold the threshold against the comparators' kickback
xc_threshold threshold vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* bias the tails
* about 4 uA, mirrored 1 to 1 into each tail
xr_bias vdd bias vss sky130_fd_pr__res_high_po_0p35 l=275
xn_bias bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compare the low-phase timer with the threshold
* The comparator takes 1.3 to 2.1 ns of the time-out, so a change of tail
* current or of its load moves the time-out. Retune l of xr_low and xr_high.
* L of 0.5 on the pair and the mirror for a small offset, small W for a light output
xn_tail_low tail_low bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_pair_low_timer mirror_low timer_low tail_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_pair_low_threshold alive_low threshold tail_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_mirror_low_diode mirror_low mirror_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp_mirror_low_out alive_low mirror_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* compare the high-phase timer with the threshold
xn_tail_high tail_high bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_pair_high_timer mirror_high timer_high tail_high vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_pair_high_threshold alive_high threshold tail_high vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_mirror_high_diode mirror_high mirror_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp_mirror_high_out alive_high mirror_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* present while neither timer has run out
xp_nand_low lost alive_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_nand_high lost alive_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_nand_low lost alive_low nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_nand_high nand_mid alive_high vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* output inverter, W for the logic bridge and 10 fF of wire
xp_out present lost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_out present lost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire to the logic
cw_present present vss 10f
.ends ref_detect
