* Window comparator design deck
* Run from the repository root with LINE_CORNER naming a corner header (models, standard cells, .temp, .param vdd).

.include $LINE_CORNER

.include blocks/window_comparator.spice
.param bottom=0.3 top={vdd-0.3}
.csparam supply={vdd}
.csparam half={vdd/2}
.csparam bottom={bottom}
.csparam top={top}
.csparam low_t={11/30*vdd}
.csparam slow_t={13/30*vdd}
.csparam shigh_t={17/30*vdd}
.csparam high_t={19/30*vdd}

vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}
vss vss 0 0

* slow ramp up over 10 us and back
vctrl vctrl 0 pwl(0 {bottom} 10u {top} 20u {bottom})
xcomparator vctrl v_low v_high s_low s_high vdd_dut vss window_comparator

* pump gates and the bridge inputs
cload_low v_low 0 5f
cload_high v_high 0 5f
cload_search_low s_low 0 5f
cload_search_high s_high 0 5f

.options method=trap trtol=1

.control
set num_threads=1
echo "window_comparator: slow ramp"
tran 2n 20u
let rate = ($&top - $&bottom)/10u

* find each output's crossings on the way up and down
meas tran t_low_up when v(v_low)=$&half fall=1
meas tran t_low_down when v(v_low)=$&half rise=1
meas tran t_slow_up when v(s_low)=$&half fall=1
meas tran t_slow_down when v(s_low)=$&half rise=1
meas tran t_shigh_up when v(s_high)=$&half rise=1
meas tran t_shigh_down when v(s_high)=$&half fall=1
meas tran t_high_up when v(v_high)=$&half rise=1
meas tran t_high_down when v(v_high)=$&half fall=1
meas tran supply_current avg i(vdd_dut) from=0.5u to=19.5u

* convert crossings to thresholds, errors and hysteresis
let low_up_v = $&bottom + rate*t_low_up
let low_down_v = $&top - rate*(t_low_down - 10u)
let slow_up_v = $&bottom + rate*t_slow_up
let slow_down_v = $&top - rate*(t_slow_down - 10u)
let shigh_up_v = $&bottom + rate*t_shigh_up
let shigh_down_v = $&top - rate*(t_shigh_down - 10u)
let high_up_v = $&bottom + rate*t_high_up
let high_down_v = $&top - rate*(t_high_down - 10u)
let v_low_threshold_v = (low_up_v + low_down_v)/2
let s_low_threshold_v = (slow_up_v + slow_down_v)/2
let s_high_threshold_v = (shigh_up_v + shigh_down_v)/2
let v_high_threshold_v = (high_up_v + high_down_v)/2
let v_low_error_mv = 1e3*(v_low_threshold_v - 11/30*$&supply)
let s_low_error_mv = 1e3*(s_low_threshold_v - 13/30*$&supply)
let s_high_error_mv = 1e3*(s_high_threshold_v - 17/30*$&supply)
let v_high_error_mv = 1e3*(v_high_threshold_v - 19/30*$&supply)
let v_low_split_mv = 1e3*(low_up_v - low_down_v)
let s_low_split_mv = 1e3*(slow_up_v - slow_down_v)
let s_high_split_mv = 1e3*(shigh_up_v - shigh_down_v)
let v_high_split_mv = 1e3*(high_up_v - high_down_v)
let power_uw = -supply_current*$&supply*1e6
print v_low_threshold_v s_low_threshold_v s_high_threshold_v v_high_threshold_v
print v_low_error_mv s_low_error_mv s_high_error_mv v_high_error_mv
print v_low_split_mv s_low_split_mv s_high_split_mv v_high_split_mv
print power_uw

echo "window_comparator: response to 50 mV steps past each threshold"
let a = $&low_t - 0.05
let b = $&low_t + 0.05
let c = $&slow_t - 0.05
let d = $&slow_t + 0.05
let e = $&shigh_t - 0.05
let f = $&shigh_t + 0.05
let g = $&high_t - 0.05
let h = $&high_t + 0.05
alter @vctrl[pwl] = [ 0 $&a 20n $&a 21n $&b 220n $&b 221n $&a 420n $&a 421n $&c 620n $&c 621n $&d 820n $&d 821n $&c 1020n $&c 1021n $&f 1220n $&f 1221n $&e 1420n $&e 1421n $&h 1620n $&h 1621n $&g ]
tran 0.5n 1820n
meas tran low_release trig v(vctrl) val=$&low_t rise=1 targ v(v_low) val=$&half fall=1
meas tran low_assert trig v(vctrl) val=$&low_t fall=1 targ v(v_low) val=$&half rise=1
meas tran slow_release trig v(vctrl) val=$&slow_t rise=1 targ v(s_low) val=$&half fall=1
meas tran slow_assert trig v(vctrl) val=$&slow_t fall=1 targ v(s_low) val=$&half rise=1
meas tran shigh_assert trig v(vctrl) val=$&shigh_t rise=1 targ v(s_high) val=$&half rise=1
meas tran shigh_release trig v(vctrl) val=$&shigh_t fall=1 targ v(s_high) val=$&half fall=1
meas tran high_assert trig v(vctrl) val=$&high_t rise=1 targ v(v_high) val=$&half rise=1
meas tran high_release trig v(vctrl) val=$&high_t fall=1 targ v(v_high) val=$&half fall=1
let low_release_ns = low_release*1e9
let low_assert_ns = low_assert*1e9
let slow_release_ns = slow_release*1e9
let slow_assert_ns = slow_assert*1e9
let shigh_assert_ns = shigh_assert*1e9
let shigh_release_ns = shigh_release*1e9
let high_assert_ns = high_assert*1e9
let high_release_ns = high_release*1e9
print low_release_ns low_assert_ns slow_release_ns slow_assert_ns
print shigh_assert_ns shigh_release_ns high_assert_ns high_release_ns
echo "window_comparator: ramps at the pump's full slew of 24 mV/ns"
let ramp = ($&top - $&bottom)/24e6
let t1 = 300n
let t2 = t1 + ramp
let t3 = t2 + 300n
let t4 = t3 + ramp
let t5 = t4 + 300n
alter @vctrl[pwl] = [ 0 $&bottom $&t1 $&bottom $&t2 $&top $&t3 $&top $&t4 $&bottom $&t5 $&bottom ]
tran 0.1n $&t5
meas tran high_overshoot trig v(vctrl) val=$&high_t rise=1 targ v(v_high) val=$&half rise=1
meas tran low_overshoot trig v(vctrl) val=$&low_t fall=1 targ v(v_low) val=$&half rise=1
meas tran shigh_overshoot trig v(vctrl) val=$&shigh_t rise=1 targ v(s_high) val=$&half rise=1
meas tran slow_overshoot trig v(vctrl) val=$&slow_t fall=1 targ v(s_low) val=$&half rise=1

* Convert each delay at 24 mV/ns to the voltage that vctrl runs past its threshold.
let clamp_high_overshoot_mv = high_overshoot*24e9
let clamp_low_overshoot_mv = low_overshoot*24e9
let search_high_overshoot_mv = shigh_overshoot*24e9
let search_low_overshoot_mv = slow_overshoot*24e9
print clamp_high_overshoot_mv clamp_low_overshoot_mv search_high_overshoot_mv search_low_overshoot_mv
.endc
.end
