* Line input gate

.subckt line_gate ref start line_in start_retimed vdd vss

* clock both flops on the reference fall
xclock ref vss vss vdd vdd ref_b sky130_fd_sc_hd__inv_1

* Retime start through two flops. start comes from the logic 1.0 to 1.45 ns
* after a reference rise, which lands on the reference fall at 400 and
* 500 MHz, so the first flop may sample it late. The second one then has a
* whole period of settled data and moves only early in the low half.
xsample ref_b start vss vss vdd vdd start_sampled sky130_fd_sc_hd__dfxtp_1
xretime ref_b start_sampled vss vss vdd vdd start_retimed sky130_fd_sc_hd__dfxtp_1

* pass the reference while the retimed start is high
* ref on A, the input next to the output, for the shorter delay
xpass ref start_retimed vss vss vdd vdd line_in_b sky130_fd_sc_hd__nand2_1
* inv_2 for line-like edges into the lead stage's 6 um of gate
xdrive line_in_b vss vss vdd vdd line_in sky130_fd_sc_hd__inv_2

* wire loads
cw_ref_b ref_b vss 2f
cw_start_sampled start_sampled vss 2f
cw_line_in_b line_in_b vss 2f
.ends line_gate
