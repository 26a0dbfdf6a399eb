* Replica bias
.subckt replica_bias vctrl pbias nbias vdd vss

* replica of the starved pull-down at 0.1x the second inverter
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnr pbias vdd rs vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xns rs vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.35 as=0.35 pd=2.98 ps=2.98
* L stretched instead of W below the minimum, same W/L as 0.3/0.5
xnf rs vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pbias decoupling
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Pump bias from a poly resistor rather than the replica leg, because the replica current
* at lock moves with the band by about 2x while the pump needs 20 uA within 20 %.
xr vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=49
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends replica_bias
