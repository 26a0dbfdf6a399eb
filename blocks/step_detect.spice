* Control step detector

.subckt step_detect vctrl preset step vdd vss

* two bias chains of about 1.5 uA, the wide end of each in weak inversion
xp_rise_ref pgate_rise pgate_rise vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xres_rise_ref pgate_rise ngate_rise vss sky130_fd_pr__res_high_po_0p35 l=150
xn_rise_ref ngate_rise ngate_rise vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_fall_ref pgate_fall pgate_fall vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xres_fall_ref pgate_fall ngate_fall vss sky130_fd_pr__res_high_po_0p35 l=150
xn_fall_ref ngate_fall ngate_fall vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold the sense biases against the current of the lag resistors
xcap_ngate ngate_rise vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_pgate pgate_fall vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Pass the jump of vctrl onto each sense node and let the resistor pull it back
* to its bias with a 20 ns time constant, so each sense node minus its bias is
* vctrl minus a copy of vctrl lagged by 20 ns. The MIM is ten times the sense
* gate so nine tenths of the jump arrive.
xcap_rise vctrl sense_n sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
xres_rise ngate_rise sense_n vss sky130_fd_pr__res_high_po_0p35 l=56
xcap_fall vctrl sense_p sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
xres_fall pgate_fall sense_p vss sky130_fd_pr__res_high_po_0p35 l=56
cw_sense_n sense_n vss 1f
cw_sense_p sense_p vss 1f

* Each sense device copies the wide end of its chain and fights a load of five
* times the chain current, mirrored from the narrow long end to keep the
* output node small. It trips when vctrl jumps by n VT ln 5 in either
* direction (about 90 mV at tt). Static current stays at the chain current.
xn_rise rise_n sense_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_rise_load rise_n pgate_rise vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xp_fall fall sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_fall_load fall ngate_fall vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08

* Skew the next inverters toward the resting level, so a third of the swing
* already trips them. This halves the delay after a 1 pC jump.
xp_rise_hit rise_hit rise_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_rise_hit rise_hit rise_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_rise_ok rise_ok rise_hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_rise_ok rise_ok rise_hit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_fall_n fall_n fall vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_fall_n fall_n fall vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* step unless both are quiet or preset is high, W for 10 fF of wire and gate
xp_quiet_a step_p rise_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_quiet_b step_p fall_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_mask step preset step_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_quiet_a step rise_ok quiet_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_quiet_b quiet_m fall_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_mask step preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends step_detect
