* Tap buffer

.subckt tap_buffer in out vdd vss

* input inverter
* The nfet times the rising phase edge off the tap's slow rise, at about
* 0.15 ps per mV of threshold. It is long for that reason: 12 mV (1 sigma)
* against 44 mV at 0.5/0.15, where the kit's small-geometry terms triple the
* mismatch. Every tap carries this gate, so the input is kept near 3.3 fF.
* pfet for equal rise and fall delay with xn1
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3 as=0.3 pd=2.68 ps=2.68
* W/L for the drive of a 0.5/0.15 device
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output inverter
* W for 80 ps edges into 30 fF
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wider than the P/N ratio asks, to offset the slower fall of out behind the
* larger selector inputs
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tap_buffer
