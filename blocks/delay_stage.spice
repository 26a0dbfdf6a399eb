* Current-starved delay stage
.subckt delay_stage in out vctrl pbias nslow b0 b1 vdd vss

* local copies of the shared bias
* Keep a short resistor in pbias, so that each stage's own gates absorb its
* switching kick. Without it, tap-8 pulses in band 3 at ss_hot fell from 47%
* to 42% of the period. It costs about 1 ns at the 90% point of a bias step.
xrp pbias pbias_local vss sky130_fd_pr__res_high_po_0p35 l=2
* A strike on nslow reaches the starving devices only through this RC
* filter (about 40 ns), so every stage moves slowly and together and no
* pulse is cut.
xrn nslow nslow_local vss sky130_fd_pr__res_high_po_0p35 l=200
xcn nslow_local vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* first inverter
* Every device and band capacitor is half of the second inverter's, which puts
* both inverters at the same delay, so their rise and fall errors cancel.
xp1 mid in sp1 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 mid in sn1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt for headroom at 1.71 V, 2x its 0.35 um min length: flicker
xps1 sp1 pbias_local vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.0 l=0.7 ad=8.12 as=8.12 pd=56.58 ps=56.58
* 2x min length: flicker
xns1 sn1 vctrl vss vss sky130_fd_pr__nfet_01v8 w=7.0 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58
* referenced slow-end current, near the vctrl device's own at mid-window
xnf1 sn1 nslow_local vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.3 ad=1.218 as=1.218 pd=8.98 ps=8.98

* first band, C on b0 and 2C on b1
xsa1 mid b0 ca1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xca1 ca1 vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
xsb1 mid b1 cb1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1 cb1 vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1

* second inverter
* switch W for band 0 at 1.25 ns into the tap load at ss_hot
xp2 out mid sp2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 out mid sn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt for headroom at 1.71 V, 2x its 0.35 um min length: flicker
xps2 sp2 pbias_local vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.7 ad=16.24 as=16.24 pd=112.58 ps=112.58
* 2x min length: flicker
xns2 sn2 vctrl vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
* referenced slow-end current, near the vctrl device's own at mid-window
xnf2 sn2 nslow_local vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.3 ad=2.436 as=2.436 pd=17.38 ps=17.38

* second band, C on b0 and 2C on b1
xsa2 out b0 ca2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca2 ca2 vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xsb2 out b1 cb2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb2 cb2 vss sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
.ends delay_stage
