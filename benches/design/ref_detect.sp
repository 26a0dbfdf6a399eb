* Reference activity detector design deck
* Run from the repository root with LINE_CORNER naming a corner header (models, standard cells, .temp, .param vdd).

.include $LINE_CORNER

.include blocks/ref_rx.spice
.include blocks/ref_detect.spice
.param period=2.5n
.csparam half={vdd/2}
.csparam period={period}

vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}

* Gate a free-running clock with two bench controls, so the reference can stop
* low, return and then stick high. The controls switch only while the clock is
* steady.
vclock clock 0 pulse(0 1 1n 100p 100p {period/2-100p} {period})
vrun run 0 pwl(0 1 20.3n 1 20.31n 0 35.3n 0 35.31n 1)
vstuck stuck 0 pwl(0 0 49n 0 49.01n 1)
bsource ref_source 0 v = {vdd}*min(1, v(clock)*v(run) + v(stuck))

* reference through the pad and the receiver
rref ref_source ref_in 50
cpad ref_in 0 1p
xrx ref_in ref vdd 0 ref_rx
* first delay stage, divider and wire on the receiver
cload_ref ref 0 40f

* detector under test
xdetect ref present vdd_dut 0 ref_detect
cload_present present 0 5f

.options method=trap trtol=1

.control
set num_threads=1
echo "ref_detect: 400 MHz, stopped low at 20 ns, back at 36 ns, stuck high at 49 ns"
tran 5p 62n

* time from the last edge to the fall of present
meas tran t_last_fall when v(ref)=$&half fall=1 td=19.5n
meas tran t_lost_low when v(present)=$&half fall=1 td=19.5n
meas tran t_first_rise when v(ref)=$&half rise=1 td=35n
meas tran t_back when v(present)=$&half rise=1 td=35n
meas tran t_last_rise when v(ref)=$&half rise=1 td=48.3n
meas tran t_lost_high when v(present)=$&half fall=1 td=48.3n
meas tran present_min_v min v(present) from=5n to=19.8n
meas tran present_min_return_v min v(present) from=39n to=48.5n
meas tran supply_current avg i(vdd_dut) from=5n to=19.5n
let timeout_low_ns = (t_lost_low - t_last_fall)*1e9
let timeout_high_ns = (t_lost_high - t_last_rise)*1e9
let return_ns = (t_back - t_first_rise)*1e9
let return_edges = floor((t_back - t_first_rise)/$&period) + 1
let power_uw = -supply_current*$&half*2e6

* margin against the longer phase of a 40/60 reference at 400 MHz
let margin_ns = min(timeout_low_ns, timeout_high_ns) - 0.6*$&period*1e9
print timeout_low_ns timeout_high_ns margin_ns return_ns return_edges present_min_v present_min_return_v power_uw

echo "ref_detect: 640 MHz running"
alter @vclock[pulse] = [ 0 1 1n 100p 100p 681.25p 1.5625n ]
alter @vrun[pwl] = [ 0 1 100n 1 ]
alter @vstuck[pwl] = [ 0 0 100n 0 ]
tran 5p 30n
meas tran present_min_640_v min v(present) from=5n to=30n
print present_min_640_v

echo "ref_detect: 400 MHz running at 40 % duty"
alter @vclock[pulse] = [ 0 1 1n 100p 100p 900p 2.5n ]
tran 5p 30n
meas tran present_min_duty40_v min v(present) from=5n to=30n
print present_min_duty40_v

echo "ref_detect: 400 MHz running at 60 % duty"
alter @vclock[pulse] = [ 0 1 1n 100p 100p 1.4n 2.5n ]
tran 5p 30n
meas tran present_min_duty60_v min v(present) from=5n to=30n
print present_min_duty60_v
.endc
.end
