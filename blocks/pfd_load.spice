* Detector input copy

.subckt pfd_load in vdd vss

* Clock gates of the flop and its twin, with the stack partners left out and
* every drain and source on the rail at which the running detector holds it
* between edges. The set nodes sit precharged high and the twin's output low.
* flop precharge gate, as xp_fb_load_clk
xp_load_clk vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* twin precharge gate, as xp_twin_load_clk
xp_twin_load_clk vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* flop fire gate, as xn_fb_fire_clk
xn_fire_clk vss in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* twin fire gate, as xn_twin_fire_clk
xn_twin_fire_clk vss in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pfd_load
