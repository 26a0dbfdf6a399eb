* Reference activity detector

.subckt ref_detect ref present vdd vss

* split the reference into both polarities
xp_in ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_in ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_buf ref_d ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_buf ref_d ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Time the low and the high phase apart, each RC charged through the inverter
* that drives it and cleared in the opposite phase. A stuck reference of
* either level runs one timer out, and no duty cycle can trip it.
* low-phase timer
xr_low ref_b timer_low vss sky130_fd_pr__res_high_po_0p35 l=90
xc_low timer_low vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* clear, wide enough to empty the timer within one 640 MHz half period
xn_clear_low timer_low ref_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high-phase timer
xr_high ref_d timer_high vss sky130_fd_pr__res_high_po_0p35 l=90
xc_high timer_high vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* clear, as the low-phase timer
xn_clear_high timer_high ref_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense each timer
* long devices keep the crowbar current of the slow ramp small
xp_sense_low alive_low timer_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_sense_low alive_low timer_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_sense_high alive_high timer_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_sense_high alive_high timer_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
