* Control step detector design deck
* Run from the repository root with LINE_CORNER naming a corner header (models, cells, .temp, .param vdd).

.include $LINE_CORNER
.include blocks/filter.spice
.include blocks/step_detect.spice
.csparam supply={vdd}
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vdet vdd_det 0 {vdd}

* vctrl on the filter, held near 0.9 V through 1 Mohm
vhold_src vctrl_src 0 0.9
rhold vctrl_src vctrl 1meg
xfilter vctrl 0 filter

* strikes on the filter, 10 ps / 200 ps, amplitude Q / 190 ps
* 1 pC up at 5 ns and down at 65 ns, 0.25 pC up at 125 ns and down at 185 ns,
* 1 pC up at 255 ns while preset is high
istrike1 0 vctrl exp(0 5.263m 5n 10p 5n 200p)
istrike2 vctrl 0 exp(0 5.263m 65n 10p 65n 200p)
istrike3 0 vctrl exp(0 1.316m 125n 10p 125n 200p)
istrike4 vctrl 0 exp(0 1.316m 185n 10p 185n 200p)
istrike5 0 vctrl exp(0 5.263m 255n 10p 255n 200p)
vpreset preset_src 0 pwl(0 0 240n 0 240.1n {vdd} 300n {vdd} 300.1n 0)
rpreset preset_src preset 1k
cw_preset preset 0 5f

* block under test and the correction gate it drives
xdut vctrl preset step vdd_det 0 step_detect
cload step 0 5f

.options method=trap trtol=1
.control
set num_threads=1
echo "step_detect: operating point at 0.9 V"
op
let supply_ua = -i(vdet)*1e6
let power_uw = supply_ua*$&supply
let bias_v = v(xdut.ngate_rise)
echo "bias_v = $&bias_v"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"

echo "step_detect: strikes on the filter"
tran 5p 320n 0 20p
meas tran up_rise when v(step)=$&half rise=1 td=5n
meas tran up_fall when v(step)=$&half fall=1 td=5n
meas tran down_rise when v(step)=$&half rise=1 td=65n
meas tran down_fall when v(step)=$&half fall=1 td=65n
meas tran jump_up_mv find v(vctrl) at=6n
meas tran jump_down_mv find v(vctrl) at=66n
meas tran quiet_small_v max v(step) from=120n to=240n
meas tran quiet_preset_v max v(step) from=245n to=300n
let up_delay_ps = (up_rise - 5n)*1e12
let down_delay_ps = (down_rise - 65n)*1e12
let up_width_ns = (up_fall - up_rise)*1e9
let down_width_ns = (down_fall - down_rise)*1e9
echo "up_delay_ps = $&up_delay_ps"
echo "down_delay_ps = $&down_delay_ps"
echo "up_width_ns = $&up_width_ns"
echo "down_width_ns = $&down_width_ns"
echo "quiet_small_v = $&quiet_small_v"
echo "quiet_preset_v = $&quiet_preset_v"

.endc
.end
