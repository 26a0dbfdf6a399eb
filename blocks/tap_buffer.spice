* Tap buffer

.subckt tap_buffer in out vdd vss

* input inverter
* The nfet times the rising phase edge off the tap's slow rise, at about
* 0.15 ps per mV of threshold. It is long for that reason: 12 mV (1 sigma)
* against 44 mV at 0.5/0.15, where the kit's small-geometry terms triple the
* mismatch. Every tap carries this gate, so the input stays near 3 fF.
* pfet narrower to keep the input near 3 fF, fall delay within 20 ps of rise
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drive as the old 0.5/0.15
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output inverter
* W for 80 ps edges into 30 fF
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wider than the P/N ratio asks, for the slower rise of mid behind xp1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends tap_buffer
