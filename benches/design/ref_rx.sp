* Reference receiver design deck
* Run from the repository root with LINE_CORNER naming a corner header (models, standard cells, .temp, .param vdd).

.include $LINE_CORNER

.include blocks/ref_rx.spice
.include blocks/tap_buffer.spice
.include blocks/tspc_dff.spice
.param supply={vdd}
.param period=2n
.csparam half={supply/2}
.csparam low={0.2*supply}
.csparam high={0.8*supply}
.csparam period={period}

vdd vdd 0 {supply}
vdd_dut vdd_dut 0 {supply}
vss vss 0 0

* pad: 50 ohm source, 100 ps edges, 1 pF
vref src 0 pulse(0 {supply} 0.3n 100p 100p {period/2-100p} {period})
rsource src pad 50
cpad pad 0 1p

* receiver under test
xrx pad out vdd_dut vss ref_rx

* replica tap buffers with their own loads
xreplica1 out replica1 vdd vss tap_buffer
xreplica2 out replica2 vdd vss tap_buffer
creplica1 replica1 0 28f
creplica2 replica2 0 28f

* divider clock
xdivider vss out q_div vdd vss tspc_dff

* line input, correction inputs and wire
cline out 0 10f
ccorrection out 0 10f
cw_out out 0 30f

.options method=trap trtol=1
.tran 5p {6*period}

.control
set num_threads=1
run

* measure delays, edges, duty cycle and supply current
meas tran t_rise trig v(pad) val=$&half rise=2 targ v(out) val=$&half rise=2
meas tran t_fall trig v(pad) val=$&half fall=2 targ v(out) val=$&half fall=2
meas tran t_edge_rise trig v(out) val=$&low rise=2 targ v(out) val=$&high rise=2
meas tran t_edge_fall trig v(out) val=$&high fall=2 targ v(out) val=$&low fall=2
meas tran t_high trig v(out) val=$&half rise=2 targ v(out) val=$&half fall=2
meas tran t_period trig v(out) val=$&half rise=2 targ v(out) val=$&half rise=3
meas tran supply_current avg i(vdd_dut) from=2.3n to=10.3n

* convert and print
let delay_rise_ps = t_rise*1e12
let delay_fall_ps = t_fall*1e12
let edge_rise_ps = t_edge_rise*1e12
let edge_fall_ps = t_edge_fall*1e12
let duty_pct = 100*t_high/t_period
let duty_error_ps = t_high*1e12 - 0.5*t_period*1e12
let power_uw = -supply_current*$&half*2*1e6
print delay_rise_ps delay_fall_ps edge_rise_ps edge_fall_ps duty_pct duty_error_ps power_uw
.endc
.end
