* Current-starved delay stage
.subckt delay_stage in out vctrl pbias b0 b1 vdd vss

* first inverter, 0.7x of the second
xp1 mid in sp1 vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.44 as=2.44 pd=17.38 ps=17.38
xn1 mid in sn1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
* lvt, 2x its min length: full current at pbias near 1 V with vdd 1.71 V
xps1 sp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 ad=6.09 as=6.09 pd=42.58 ps=42.58
* 2x min length: flicker
xns1 sn1 vctrl vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.3 ad=2.44 as=2.44 pd=17.38 ps=17.38
* always on, sets the slow end and keeps edges passing at any vctrl
xnf1 sn1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.61 as=0.61 pd=4.78 ps=4.78

* first band, 0.7x the area of the second to match the weaker inverter
xsa1 mid b0 ca1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca1 ca1 vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xsb1 mid b1 cb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb1 cb1 vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* second inverter, W for the tap load and the next stage
xp2 out mid sp2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn2 out mid sn2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xps2 sp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xns2 sn2 vctrl vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnf2 sn2 vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second band, C on b0 and 2C on b1
xsa2 out b0 ca2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca2 ca2 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xsb2 out b1 cb2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2 cb2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends delay_stage
