* Reference receiver

.subckt ref_rx in out vdd vss

* input inverter
* 3 to 1 ratio puts the threshold at mid supply for duty cycle
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98

* output inverter
* W for 65 ps edges into 60 fF
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends ref_rx
