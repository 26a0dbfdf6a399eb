* Replica bias
.subckt replica_bias vctrl pbias nbias vdd vss

* replica of the starved pull-down, 0.14x the second inverter
* Every length is the stage's own, so the mirror ratio holds at every corner.
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.22 as=1.22 pd=8.98 ps=8.98
xnr pbias vdd rs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns rs vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnf rs vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pbias decoupling
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Take the pump bias from a poly resistor, not from the replica leg, because
* the replica current at lock changes about 2x with the band.
xr vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=49
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends replica_bias
