* Eight-stage delay line
.subckt delay_line in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl pbias nslow b0 b1 vdd vss

* dummy stage, so stage 1 and the reference replicas see a line-like edge
xlead in tap0 vctrl pbias nslow b0 b1 vdd vss delay_stage

* stages
x1 tap0 tap1 vctrl pbias nslow b0 b1 vdd vss delay_stage
x2 tap1 tap2 vctrl pbias nslow b0 b1 vdd vss delay_stage
x3 tap2 tap3 vctrl pbias nslow b0 b1 vdd vss delay_stage
x4 tap3 tap4 vctrl pbias nslow b0 b1 vdd vss delay_stage
x5 tap4 tap5 vctrl pbias nslow b0 b1 vdd vss delay_stage
x6 tap5 tap6 vctrl pbias nslow b0 b1 vdd vss delay_stage
x7 tap6 tap7 vctrl pbias nslow b0 b1 vdd vss delay_stage
x8 tap7 tap8 vctrl pbias nslow b0 b1 vdd vss delay_stage

* dummy stage, so tap 8 sees a stage input like the others
xdummy tap8 dummy_out vctrl pbias nslow b0 b1 vdd vss delay_stage

* wire loads
cw_in in vss 2f
cw_tap0 tap0 vss 5f
cw_tap1 tap1 vss 5f
cw_tap2 tap2 vss 5f
cw_tap3 tap3 vss 5f
cw_tap4 tap4 vss 5f
cw_tap5 tap5 vss 5f
cw_tap6 tap6 vss 5f
cw_tap7 tap7 vss 5f
cw_tap8 tap8 vss 5f
cw_dummy dummy_out vss 2f
cw_vctrl vctrl vss 5f
cw_pbias pbias vss 5f
cw_nslow nslow vss 5f
.ends delay_line
