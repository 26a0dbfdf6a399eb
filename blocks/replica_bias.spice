* Replica bias
.subckt replica_bias vctrl pbias nslow nbias vdd vss

* slow-end reference
* A poly resistor sets the current, so the slow end no longer follows a
* device with its gate at vdd.
xrs vdd nslow vss sky130_fd_pr__res_high_po_0p35 l=42
* 1:20 of the second inverter's slow-end device, same L
xnd nslow nslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 3 pF against a strike on nslow
xcs nslow vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* Filter nslow for the replica as each stage does, because a strike on
* nslow would otherwise reach pbias at once, ahead of the stages.
xrn nslow nslow_local vss sky130_fd_pr__res_high_po_0p35 l=200
xcn nslow_local vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* replica of the second inverter, 1:10, lengths as in the stage
* The PMOS is 0.65 of the scaled starving PMOS, which evens rise and fall
* at the slow end, where the stage's own PMOS sits closest to the linear region.
xpd rp replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.64 l=0.7 ad=1.056 as=1.056 pd=7.86 ps=7.86
xpr diode vss rp vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xnr diode vdd rs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns rs vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xnf rs nslow_local vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* close the replica diode through a level shift
* The replica's gate comes from a follower and its drain node from a diode of
* the same size and current, so the replica keeps its diode connection.
* shift current, one nbias unit
xshift_ref shift_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long PMOS mirror, so source and sink match
xshift_diode shift_bias shift_bias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* wide for headroom under the follower gates at ff_cold
xshift_source gate shift_bias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* matches xfollow_replica in size and current
xshift gate gate diode vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* takes the shift current back, so xpd carries the replica current alone
xshift_sink diode nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sets the replica gate one follower Vgs below the gate node
xfollow_replica vdd gate replica vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one nbias unit, as the shift
xsink_replica replica nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive the line's pbias
* A follower five times the replica's drives the gates of ten stages
* (about 6 pF), because on the 1:10 diode alone they set a pole of tens of ns
* inside the loop. Its gm and gmb give a pole near 2 ns. Eight times gave
* 1.9 ns against 2.0 ns at tt for 0.1 mW more.
xfollow_line vdd gate pbias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 5 nbias units, at the replica follower current density
* mult repeats m because the kit scales mismatch by mult, not by m.
xsink_line pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Take the pump bias from a poly resistor, not from the replica leg, because
* the replica current at lock changes about 2x with the band.
xr vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=49
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends replica_bias
