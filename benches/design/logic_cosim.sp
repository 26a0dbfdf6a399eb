* Logic cosimulation design deck
* Run from the repository root with LINE_CORNER naming a corner header (models, standard cells, .temp, .param vdd).

.include $LINE_CORNER
.include benches/logic_harness.spice
.include build/cosim/llatik_logic_cosim.model
.param edge=100p

vdd vdd 0 {vdd}
vss vss 0 0

* clk_div at 62.5 MHz, stopped from 1400 to 1500 ns with the reference
vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {8n-edge} 16n)
vrun clk_run 0 pwl(0 {vdd} 1399.9n {vdd} 1400n 0 1500n 0 1500.1n {vdd})
vpresent present 0 pwl(0 {vdd} 1404.9n {vdd} 1405n 0 1500n 0 1500.1n {vdd})

* reset with no straps, then again at 3 us with band 2 strapped
vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd} 3000n {vdd} 3000.1n 0 3040n 0 3040.1n {vdd})
vstrap_band1 strap_band1 0 pwl(0 0 2990n 0 2990.1n {vdd} 3060n {vdd} 3060.1n 0)
vstrap_band0 strap_band0 0 0
vstrap_override strap_override 0 pwl(0 0 2990n 0 2990.1n {vdd} 3060n {vdd} 3060.1n 0)
vreg_idle reg_idle 0 0

* Every band is too fast until 1380 ns: the line stays early at v_low, so the
* search steps through bands 0 to 3 and fails. The line then sits mid-window.
vlow v_low 0 pwl(0 {vdd} 1380n {vdd} 1380.1n 0)
vslow s_low 0 pwl(0 {vdd} 1380n {vdd} 1380.1n 0)
vhigh v_high 0 0
vshigh s_high 0 0
vearly early 0 pwl(0 {vdd} 1380n {vdd} 1380.1n 0)
vlate late 0 0
vhold hold 0 0
vswitch switched 0 0

* one missing reference edge in lock
vmiss ref_miss 0 pwl(0 0 2600n 0 2600.1n {vdd} 2603n {vdd} 2603.1n 0)

* gate the clock while the reference is missing
abridge_clock [clk_src clk_run] [d_clk_src d_clk_run] clock_adc
.model clock_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aclock_gate [d_clk_src d_clk_run] d_clk_div clock_gate
.model clock_gate d_and rise_delay=10p fall_delay=10p input_load=1f
abridge_clock_out [d_clk_div] [clk_div] clock_dac
.model clock_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

xlogic clk_div rst_n v_low v_high s_low s_high present early late hold ref_miss switched
+ strap_band1 strap_band0 strap_override reg_idle reg_idle reg_idle
+ reg_idle reg_idle reg_idle reg_idle reg_idle reg_idle reg_idle reg_idle
+ a_band1 a_band0 a_preset a_start a_freeze a_sel_enable a_locked a_cal_fail vdd vss logic_harness

* kit buffers into the analog blocks
xbuf_band1 a_band1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_band0 a_band0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_preset a_preset vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
xbuf_start a_start vss vss vdd vdd start sky130_fd_sc_hd__buf_2
xbuf_freeze a_freeze vss vss vdd vdd freeze sky130_fd_sc_hd__buf_2
xbuf_sel_enable a_sel_enable vss vss vdd vdd sel_enable sky130_fd_sc_hd__buf_2
xbuf_locked a_locked vss vss vdd vdd locked sky130_fd_sc_hd__buf_2
xbuf_cal_fail a_cal_fail vss vss vdd vdd cal_fail sky130_fd_sc_hd__buf_2

* wire and pin loads
cw_band1 band1 0 10f
cw_band0 band0 0 10f
cw_preset preset 0 10f
cw_start start 0 10f
cw_freeze freeze 0 10f
cw_sel_enable sel_enable 0 10f
cw_locked locked 0 10f
cw_cal_fail cal_fail 0 10f

.options method=trap trtol=1

.control
set num_threads=1
echo "running 3.4 us of the logic"
tran 20p 3400n 0 500p

* band at each rise of start, read as a two-bit count
let half = 0.9
let bands = 0
let weight = 1
foreach rise 1 2 3 4 5
  meas tran start_at when v(start)=0.9 rise=$rise
  meas tran band1_at find v(band1) at=$&start_at
  meas tran band0_at find v(band0) at=$&start_at
  let bands = bands + (2*(band1_at gt half) + (band0_at gt half))*weight
  let weight = 4*weight
  echo "start $rise at $&start_at s"
end
meas tran cal_fail_rise when v(cal_fail)=0.9 rise=1
meas tran cal_fail_fall when v(cal_fail)=0.9 fall=1

* loss and return of the reference
meas tran present_fall when v(present)=0.9 fall=1
meas tran present_rise when v(present)=0.9 rise=1
meas tran freeze_rise when v(freeze)=0.9 rise=1
meas tran freeze_fall when v(freeze)=0.9 fall=1
meas tran preset_return when v(preset)=0.9 rise=5
meas tran locked_rise when v(locked)=0.9 rise=1

* ref_miss in lock
meas tran miss_rise when v(ref_miss)=0.9 rise=1
meas tran locked_fall when v(locked)=0.9 fall=1
meas tran sel_enable_fall when v(sel_enable)=0.9 fall=1
meas tran freeze_miss max v(freeze) from=2590n to=3000n
meas tran preset_miss max v(preset) from=2590n to=3000n
meas tran relock when v(locked)=0.9 rise=2

* strapped start, no preset
meas tran strap_start when v(start)=0.9 rise=6
meas tran strap_band1 find v(band1) at=$&strap_start
meas tran strap_band0 find v(band0) at=$&strap_start
meas tran strap_preset max v(preset) from=3000n to=3400n
meas tran strap_cal_fail max v(cal_fail) from=3000n to=3400n

* figures
let expected_bands = 0 + 1*4 + 2*16 + 3*64 + 0*256
let cal_fail_ns = cal_fail_rise*1e9
let freeze_set_ps = (freeze_rise - present_fall)*1e12
let freeze_release_cycles = (freeze_fall - present_rise)/16e-9
let return_preset_ns = (preset_return - freeze_fall)*1e9
let locked_ns = locked_rise*1e9
let locked_clear_ps = (locked_fall - miss_rise)*1e12
let sel_enable_clear_ps = (sel_enable_fall - miss_rise)*1e12
let relock_cycles = (relock - miss_rise)/16e-9
let strap_band = 2*(strap_band1 gt half) + (strap_band0 gt half)
let strap_start_cycles = (strap_start - 3040n)/16e-9
let failures = (bands ne expected_bands) + (cal_fail_rise gt present_fall) + (cal_fail_fall lt present_rise) + (freeze_set_ps gt 1000) + (freeze_release_cycles lt 32) + (freeze_release_cycles gt 36) + (return_preset_ns gt 100) + (locked_rise lt freeze_fall) + (locked_clear_ps gt 1000) + (sel_enable_clear_ps gt 1000) + (freeze_miss gt half) + (preset_miss gt half) + (relock_cycles lt 16) + (relock_cycles gt 21) + (strap_band ne 2) + (strap_start_cycles gt 8) + (strap_preset gt half) + (strap_cal_fail gt half)

echo "bands = $&bands (expected $&expected_bands, band at starts 1 to 5 in base 4)"
echo "cal_fail_ns = $&cal_fail_ns"
echo "freeze_set_ps = $&freeze_set_ps"
echo "freeze_release_cycles = $&freeze_release_cycles"
echo "return_preset_ns = $&return_preset_ns"
echo "locked_ns = $&locked_ns"
echo "locked_clear_ps = $&locked_clear_ps"
echo "sel_enable_clear_ps = $&sel_enable_clear_ps"
echo "relock_cycles = $&relock_cycles"
echo "strap_band = $&strap_band"
echo "strap_start_cycles = $&strap_start_cycles"
echo "strap_preset_max = $&strap_preset"
echo "failures = $&failures"
.endc

.end
