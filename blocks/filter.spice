* Loop filter

.subckt filter vctrl vss

* three MIM plates, each under the 30 um side limit, 5.0 pF together
xcap1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcap2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcap3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
.ends filter
