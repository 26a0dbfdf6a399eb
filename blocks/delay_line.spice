* Eight-stage delay line
.subckt delay_line in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl pbias b0 b1 vdd vss

* stages
x1 in tap1 vctrl pbias b0 b1 vdd vss delay_stage
x2 tap1 tap2 vctrl pbias b0 b1 vdd vss delay_stage
x3 tap2 tap3 vctrl pbias b0 b1 vdd vss delay_stage
x4 tap3 tap4 vctrl pbias b0 b1 vdd vss delay_stage
x5 tap4 tap5 vctrl pbias b0 b1 vdd vss delay_stage
x6 tap5 tap6 vctrl pbias b0 b1 vdd vss delay_stage
x7 tap6 tap7 vctrl pbias b0 b1 vdd vss delay_stage
x8 tap7 tap8 vctrl pbias b0 b1 vdd vss delay_stage

* dummy stage, so tap 8 sees a stage input like the others
xdummy tap8 dummy_out vctrl pbias b0 b1 vdd vss delay_stage

* wire loads
cw_in in vss 2f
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
.ends delay_line
