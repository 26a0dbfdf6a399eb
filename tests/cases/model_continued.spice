* Sample cell
.subckt delay_line in tap0 tap1 tap2
+ tap3 vctrl vdd vss w=1
x1 in tap1 vdd vss inv
.ends
