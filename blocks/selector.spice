* Glitch-free clock selector

.subckt selector line ref sel out vdd vss

* select inverter
xpsel seln sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsel seln sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The pull-up is not the dual of the pull-down. Every branch on either side
* contains a line or a ref device, so while line and ref are equal only the
* correct side can conduct and out cannot glitch as sel moves. During the sel
* overlap outb floats for one inverter delay at most, holding its level.
* Consensus devices (line and ref in series) were left out on purpose because
* a dummy with ref at vss never uses them, and they skewed the real selector in
* lock against its dummies by 10 to 20 ps.

* line branch
* Select devices sit on the output side, so the unselected input only moves an
* internal node and never shares charge with outb.
xnls outb seln nl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* times the rising output edge, so long for a 9 mV threshold (24 mV at 0.84/0.15, 1 sigma)
xnl nl line vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpls outb sel pl vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpl pl line vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* reference branch, mirror of the line branch
xnrs outb sel nr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnr nr ref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xprs outb seln pr vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpr pr ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* output inverter, W for 15 fF of detector input and wire
xpo out outb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wider than the P/N ratio asks, to offset the slower fall of line behind the larger xnl and xnr gates
xno out outb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends selector
