* Logic cosimulation design deck

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/cosim/llatik_logic_cosim.model
.temp 27
.param supply=1.8
.param edge=100p

vdd vdd 0 {supply}
vss vss 0 0

* clk_div at 62.5 MHz, stopped from 632 to 715 ns with the reference
vclk clk_src 0 pulse(0 {supply} 0 {edge} {edge} {8n-edge} 16n)
vrun clk_run 0 pwl(0 {supply} 631.9n {supply} 632n 0 715n 0 715.1n {supply})

* reset and analog flags
vrst rst_n 0 pwl(0 0 40n 0 40.1n {supply})
vlow v_low 0 0
vhigh v_high 0 0

* lock-window samples, out of window until 200 ns and again under hold
vearly early 0 pwl(0 {supply} 200n {supply} 200.1n 0 488n 0 488.1n {supply} 552n {supply} 552.1n 0)
vlate late 0 0
vhold hold 0 pwl(0 0 480n 0 480.1n {supply} 560n {supply} 560.1n 0)
vmiss ref_miss 0 pwl(0 0 620n 0 620.1n {supply} 716n {supply} 716.1n 0)

* six switchovers, two and three of them within one clk_div period
vswitch switched 0 pwl(0 0
+ 280n 0 280.1n {supply}
+ 322n {supply} 322.1n 0 330n 0 330.1n {supply}
+ 370n {supply} 370.1n 0 374n 0 374.1n {supply} 378n {supply} 378.1n 0)

* register port: lock counts 0x11, then control 0x15 (band 2 override)
vwrite reg_write 0 pwl(0 0 72n 0 72.1n {supply} 104n {supply} 104.1n 0)
va1 reg_addr1 0 pwl(0 0 72n 0 72.1n {supply} 88n {supply} 88.1n 0 440n 0 440.1n {supply} 470n {supply} 470.1n 0)
va0 reg_addr0 0 pwl(0 0 72n 0 72.1n {supply} 88n {supply} 88.1n 0 104n 0 104.1n {supply} 440n {supply} 440.1n 0 470n 0 470.1n {supply})
vw7 reg_wdata7 0 0
vw6 reg_wdata6 0 0
vw5 reg_wdata5 0 0
vw4 reg_wdata4 0 pwl(0 0 72n 0 72.1n {supply} 104n {supply} 104.1n 0)
vw3 reg_wdata3 0 0
vw2 reg_wdata2 0 pwl(0 0 88n 0 88.1n {supply} 104n {supply} 104.1n 0)
vw1 reg_wdata1 0 0
vw0 reg_wdata0 0 pwl(0 0 72n 0 72.1n {supply} 104n {supply} 104.1n 0)

* input bridges
abridge_in [clk_src clk_run rst_n v_low v_high early late hold ref_miss switched
+ reg_addr1 reg_addr0 reg_write reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4
+ reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [d_clk_src d_clk_run d_rst_n d_v_low d_v_high d_early d_late d_hold d_ref_miss d_switched
+ d_reg_addr1 d_reg_addr0 d_reg_write d_reg_wdata7 d_reg_wdata6 d_reg_wdata5 d_reg_wdata4
+ d_reg_wdata3 d_reg_wdata2 d_reg_wdata1 d_reg_wdata0] adc
.model adc adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=10p fall_delay=10p

* gate the clock while the reference is missing
aclock_gate [d_clk_src d_clk_run] d_clk_div gate
.model gate d_and rise_delay=10p fall_delay=10p input_load=1f

* logic under test, inputs and outputs MSB first
alogic [d_clk_div d_rst_n d_v_low d_v_high d_early d_late d_hold d_ref_miss d_switched
+ d_reg_addr1 d_reg_addr0 d_reg_write d_reg_wdata7 d_reg_wdata6 d_reg_wdata5 d_reg_wdata4
+ d_reg_wdata3 d_reg_wdata2 d_reg_wdata1 d_reg_wdata0]
+ [d_band1 d_band0 d_preset d_start d_freeze d_sel_enable d_locked d_cal_fail
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0] logic

* output bridges
abridge_out [d_band1 d_band0 d_preset d_start d_freeze d_sel_enable d_locked d_cal_fail
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0]
+ [a_band1 a_band0 a_preset a_start a_freeze a_sel_enable a_locked a_cal_fail
+ a_rdata7 a_rdata6 a_rdata5 a_rdata4 a_rdata3 a_rdata2 a_rdata1 a_rdata0] dac
.model dac dac_bridge out_low=0 out_high={supply} out_undef={supply/2} input_load=1f t_rise=100p t_fall=100p

* kit buffers into the analog blocks
xbuf_band1 a_band1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_band0 a_band0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_preset a_preset vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
xbuf_start a_start vss vss vdd vdd start sky130_fd_sc_hd__buf_2
xbuf_freeze a_freeze vss vss vdd vdd freeze sky130_fd_sc_hd__buf_2
xbuf_sel_enable a_sel_enable vss vss vdd vdd sel_enable sky130_fd_sc_hd__buf_2
xbuf_locked a_locked vss vss vdd vdd locked sky130_fd_sc_hd__buf_2
xbuf_cal_fail a_cal_fail vss vss vdd vdd cal_fail sky130_fd_sc_hd__buf_2
xbuf_rdata7 a_rdata7 vss vss vdd vdd rdata7 sky130_fd_sc_hd__buf_2
xbuf_rdata6 a_rdata6 vss vss vdd vdd rdata6 sky130_fd_sc_hd__buf_2
xbuf_rdata5 a_rdata5 vss vss vdd vdd rdata5 sky130_fd_sc_hd__buf_2
xbuf_rdata4 a_rdata4 vss vss vdd vdd rdata4 sky130_fd_sc_hd__buf_2
xbuf_rdata3 a_rdata3 vss vss vdd vdd rdata3 sky130_fd_sc_hd__buf_2
xbuf_rdata2 a_rdata2 vss vss vdd vdd rdata2 sky130_fd_sc_hd__buf_2
xbuf_rdata1 a_rdata1 vss vss vdd vdd rdata1 sky130_fd_sc_hd__buf_2
xbuf_rdata0 a_rdata0 vss vss vdd vdd rdata0 sky130_fd_sc_hd__buf_2

* wire and pin loads
cw_band1 band1 0 10f
cw_band0 band0 0 10f
cw_preset preset 0 10f
cw_start start 0 10f
cw_freeze freeze 0 10f
cw_sel_enable sel_enable 0 10f
cw_locked locked 0 10f
cw_cal_fail cal_fail 0 10f
cw_rdata7 rdata7 0 5f
cw_rdata6 rdata6 0 5f
cw_rdata5 rdata5 0 5f
cw_rdata4 rdata4 0 5f
cw_rdata3 rdata3 0 5f
cw_rdata2 rdata2 0 5f
cw_rdata1 rdata1 0 5f
cw_rdata0 rdata0 0 5f

.options method=trap

.control
set num_threads=1
echo "running 1.32 us of the logic"
tran 20p 1320n 0 500p

* sequence after reset and the override write
meas tran preset_rise when v(preset)=0.9 rise=1
meas tran preset_fall when v(preset)=0.9 fall=1
meas tran start_rise when v(start)=0.9 rise=1
meas tran band1_at_start find v(band1) at=200n
meas tran band0_at_start find v(band0) at=200n

* lock after two in-window samples
meas tran locked_rise when v(locked)=0.9 rise=1
meas tran sel_enable_rise when v(sel_enable)=0.9 rise=1

* switchover count on address 2
let switchovers = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran bit_value find v(rdata$bit) at=460n
  let switchovers = switchovers + (bit_value gt 0.9)*weight
  let weight = 2*weight
end

* lock kept through hold
meas tran locked_hold find v(locked) at=600n

* loss of reference
meas tran miss_rise when v(ref_miss)=0.9 rise=1
meas tran miss_fall when v(ref_miss)=0.9 fall=1
meas tran locked_fall when v(locked)=0.9 fall=1
meas tran sel_enable_fall when v(sel_enable)=0.9 fall=1
meas tran freeze_rise when v(freeze)=0.9 rise=1
meas tran freeze_fall when v(freeze)=0.9 fall=1
meas tran relock when v(locked)=0.9 rise=2

* status register at the end
let status = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran bit_value find v(rdata$bit) at=1310n
  let status = status + (bit_value gt 0.9)*weight
  let weight = 2*weight
end
meas tran cal_fail_max max v(cal_fail)

* figures
let half = 0.9
let preset_ns = (preset_fall - preset_rise)*1e9
let start_ns = start_rise*1e9
let band = 2*(band1_at_start gt half) + (band0_at_start gt half)
let locked_ns = locked_rise*1e9
let locked_after_hold = locked_hold gt half
let locked_clear_ps = (locked_fall - miss_rise)*1e12
let sel_enable_clear_ps = (sel_enable_fall - miss_rise)*1e12
let freeze_set_ps = (freeze_rise - miss_rise)*1e12
let freeze_release_cycles = (freeze_fall - miss_fall)/16e-9
let relock_ns = (relock - freeze_fall)*1e9
let cal_fail = cal_fail_max gt half

* The override write at 96 ns cuts the first preset short and restarts the
* sequence, so start rises four cycles later at 160 ns.
let failures = (abs(start_ns - 160.5) gt 1) + (band ne 2) + (abs(locked_ns - 256.5) gt 1) + (switchovers ne 6) + (locked_after_hold ne 1) + (locked_clear_ps gt 1000) + (sel_enable_clear_ps gt 1000) + (freeze_release_cycles lt 32) + (freeze_release_cycles gt 36) + (relock_ns gt 40) + (status ne 37) + (cal_fail ne 0)

echo "preset_ns = $&preset_ns"
echo "start_ns = $&start_ns"
echo "band = $&band"
echo "locked_ns = $&locked_ns"
echo "switchovers = $&switchovers"
echo "locked_after_hold = $&locked_after_hold"
echo "locked_clear_ps = $&locked_clear_ps"
echo "sel_enable_clear_ps = $&sel_enable_clear_ps"
echo "freeze_set_ps = $&freeze_set_ps"
echo "freeze_release_cycles = $&freeze_release_cycles"
echo "relock_ns = $&relock_ns"
echo "status = $&status"
echo "cal_fail = $&cal_fail"
echo "failures = $&failures"
.endc

.end
