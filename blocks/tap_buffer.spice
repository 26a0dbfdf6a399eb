* Tap buffer

.subckt tap_buffer in out vdd vss

* input inverter
* kept near 2 fF because every tap carries it
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output inverter
* W for 80 ps edges into 30 fF, P/N ratio for equal rise and fall delay
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends tap_buffer
