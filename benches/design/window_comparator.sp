* Window comparator design deck

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include blocks/window_comparator.spice
.temp 27
.param supply=1.8
.csparam supply={supply}
.csparam half={supply/2}
.csparam low_ideal={0.3667*supply}
.csparam high_ideal={0.6333*supply}

vdd vdd 0 {supply}
vdd_dut vdd_dut 0 {supply}
vss vss 0 0

* slow ramp up to 1.5 V over 10 us and back
vctrl vctrl 0 pwl(0 0.3 10u 1.5 20u 0.3)
xcomparator vctrl v_low v_high vdd_dut vss window_comparator

* pump gates and the bridge input
cload_low v_low 0 5f
cload_high v_high 0 5f

.options method=trap

.control
set num_threads=1
echo "window_comparator: slow ramp"
tran 2n 20u
meas tran t_low_up when v(v_low)=$&half fall=1
meas tran t_high_up when v(v_high)=$&half rise=1
meas tran t_high_down when v(v_high)=$&half fall=1
meas tran t_low_down when v(v_low)=$&half rise=1
meas tran supply_current avg i(vdd_dut) from=0.5u to=19.5u
let low_rising_v = 0.3 + 0.12*t_low_up/1u
let high_rising_v = 0.3 + 0.12*t_high_up/1u
let high_falling_v = 1.5 - 0.12*(t_high_down - 10u)/1u
let low_falling_v = 1.5 - 0.12*(t_low_down - 10u)/1u
let low_error_mv = 1e3*((low_rising_v + low_falling_v)/2 - $&low_ideal)
let high_error_mv = 1e3*((high_rising_v + high_falling_v)/2 - $&high_ideal)
let low_split_mv = 1e3*(low_rising_v - low_falling_v)
let high_split_mv = 1e3*(high_rising_v - high_falling_v)
let power_uw = -supply_current*$&supply*1e6
echo "low_rising_v = $&low_rising_v"
echo "low_falling_v = $&low_falling_v"
echo "high_rising_v = $&high_rising_v"
echo "high_falling_v = $&high_falling_v"
echo "low_error_mv = $&low_error_mv"
echo "high_error_mv = $&high_error_mv"
echo "low_split_mv = $&low_split_mv"
echo "high_split_mv = $&high_split_mv"
echo "power_uw = $&power_uw"

echo "window_comparator: response to 50 mV steps past each threshold"
alter @vctrl[pwl] = [ 0 0.6 20n 0.6 21n 0.71 120n 0.71 121n 0.61 220n 0.61 221n 1.19 320n 1.19 321n 1.09 ]
tran 0.2n 420n
meas tran low_release trig v(vctrl) val=0.65 rise=1 targ v(v_low) val=$&half fall=1
meas tran low_assert trig v(vctrl) val=0.65 fall=1 targ v(v_low) val=$&half rise=1
meas tran high_assert trig v(vctrl) val=1.15 rise=1 targ v(v_high) val=$&half rise=1
meas tran high_release trig v(vctrl) val=1.15 fall=1 targ v(v_high) val=$&half fall=1
let low_release_ns = low_release*1e9
let low_assert_ns = low_assert*1e9
let high_assert_ns = high_assert*1e9
let high_release_ns = high_release*1e9
echo "low_release_ns = $&low_release_ns"
echo "low_assert_ns = $&low_assert_ns"
echo "high_assert_ns = $&high_assert_ns"
echo "high_release_ns = $&high_release_ns"
.endc
.end
