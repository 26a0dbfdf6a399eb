* Divide-by-eight

.subckt divider clk out rst_n vdd vss

* ripple of three TSPC toggle stages
xstage1 toggle1 clk q1 vdd vss tspc_dff
xstage2 nq2 nq1 q2 vdd vss tspc_dff
xstage3 nq3 nq2 q3 vdd vss tspc_dff

* feedback inverters, which also clock the next stage
* minimum size, each drives one flop and one gate
xp1 nq1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 nq1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 nq2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 nq2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 nq3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 nq3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Stop the first stage only once the count is zero while rst_n is low. A reset gate on
* the later stages would starve their clocks, so the count runs on to zero instead,
* which takes up to seven clocks and can give out one last pulse.
* Sizes are relaxed because d1 has most of a period to settle.
xpark_p1 park_a rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpark_p2 park_b q2 park_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpark_p3 park q3 park_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpark_n1 park rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_n2 park q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_n3 park q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first stage feedback, low while parked
xtoggle_p1 toggle_a q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xtoggle_p2 toggle1 park toggle_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xtoggle_n1 toggle1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtoggle_n2 toggle1 park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
* W for 10 fF of bridge input and wire
xpout out nq3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnout out nq3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
.ends divider
