* Tap buffer design deck
* Run from the repository root with LINE_CORNER naming a corner header (models, standard cells, .temp, .param vdd).

.include $LINE_CORNER

.include blocks/tap_buffer.spice
.param supply={vdd}
.param period=2n
.csparam half={supply/2}
.csparam low={0.2*supply}
.csparam high={0.8*supply}

vdd vdd 0 {supply}
vdd_dut vdd_dut 0 {supply}
vss vss 0 0

* tap stimulus with the edges of a delay stage
vtap src 0 pulse(0 {supply} 0.2n 150p 150p {period/2-150p} {period})
rtap src tap 1k
ctap_load tap 0 17f
cw_tap tap 0 5f

* tap buffer under test
xbuf tap out vdd_dut vss tap_buffer

* hit register, wire and selector input
xhit vss out vss vss vdd vdd q_hit sky130_fd_sc_hd__dfxtp_1
cw_out out 0 20f
csel out 0 5f

* copy with a current probe at its input, for the input capacitance
vcopy src_copy 0 pulse(0 {supply} 0.2n 150p 150p {period/2-150p} {period})
rcopy src_copy sense 1k
vsense sense tap_copy 0
xcopy tap_copy out_copy vdd vss tap_buffer
ccopy out_copy 0 28f

.options method=trap trtol=1
.tran 5p {4*period}

.control
set num_threads=1
run

* measure delays, edges, input charge and supply current
meas tran t_rise trig v(tap) val=$&half rise=2 targ v(out) val=$&half rise=2
meas tran t_fall trig v(tap) val=$&half fall=2 targ v(out) val=$&half fall=2
meas tran t_edge_rise trig v(out) val=$&low rise=2 targ v(out) val=$&high rise=2
meas tran t_edge_fall trig v(out) val=$&high fall=2 targ v(out) val=$&low fall=2
meas tran qin integ i(vsense) from=2.15n to=2.9n
meas tran supply_current avg i(vdd_dut) from=2.2n to=6.2n

* convert and print
let delay_rise_ps = t_rise*1e12
let delay_fall_ps = t_fall*1e12
let delay_skew_ps = delay_rise_ps - delay_fall_ps
let edge_rise_ps = t_edge_rise*1e12
let edge_fall_ps = t_edge_fall*1e12
let input_cap_ff = abs(qin)/$&half*0.5*1e15
let power_uw = -supply_current*$&half*2*1e6
print delay_rise_ps delay_fall_ps delay_skew_ps edge_rise_ps edge_fall_ps input_cap_ff power_uw
.endc
.end
