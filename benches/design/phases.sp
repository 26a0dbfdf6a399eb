* Phase spacing design deck
* Run from the repository root with LINE_CORNER naming a corner header (models, standard cells, .temp, .param vdd).

.include $LINE_CORNER

.include blocks/ref_rx.spice
.include blocks/delay_stage.spice
.include blocks/replica_bias.spice
.include blocks/tap_buffer.spice
.include blocks/tspc_dff.spice
.include blocks/selector.spice
.include blocks/step_detect.spice
.include blocks/pfd.spice
.include blocks/pfd_load.spice
.include blocks/pump.spice
.include blocks/filter.spice
.include blocks/window_comparator.spice
.include blocks/ref_detect.spice
.include blocks/line_gate.spice
.include blocks/delay_line.spice
.include blocks/divider.spice
.include blocks/correction.spice
.include blocks/llatik.spice

* band, picked by a scan unless band_scan is 0, and the search bracket
.param period=2n band_scan=1 band0=1 band1=0
.csparam band_scan={band_scan}
.csparam half={vdd/2}
.csparam period={period}
.csparam bottom=0.45
.csparam top={vdd-0.45}
.csparam vdd_half={vdd/2}

vdd vdd 0 {vdd}

* reference through the pad
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref ref_source ref_in 50
cpad ref_in 0 1p

* hold the loop open with the line on the selector and the line gate open
* The operating point can leave the gate's flops either way, so their master
* outputs start high.
vrst rst_n 0 {vdd}
vband0 band0_in 0 {band0*vdd}
vband1 band1_in 0 {band1*vdd}
vpreset preset_in 0 0
vstart start_in 0 {vdd}
vfreeze freeze_in 0 {vdd}
vsel_enable sel_enable_in 0 0
.ic v(xdut.xgate.xsample.a_634_159#)={vdd} v(xdut.xgate.xretime.a_634_159#)={vdd}

xdut ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div rst_n
+ band0_in band1_in preset_in start_in freeze_in sel_enable_in
+ v_low v_high s_low s_high present early late hold ref_miss switched vdd 0 llatik

* force the control voltage
vforce xdut.vctrl 0 0.9

.options method=trap trtol=1 klu noinit
.tran 5p 13n 0 10p

.control
set num_threads=1
set half = $&half
set target = $&period

* Pick the band whose line delay at mid-window lies nearest one period, which
* with similar gains in every band is the band that locks nearest mid-window.
let start = $&vdd_half
if $&band_scan > 0
  set best_error = 1e6
  set best_band = 1
  foreach band 0 1 2 3
    let bit1 = floor($band/2)
    let bit0 = $band - 2*bit1
    let level0 = bit0*2*$&vdd_half
    let level1 = bit1*2*$&vdd_half
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vforce dc = $&start
    tran 5p 13n 0 10p
    let line_delay = 0
    meas tran line_delay trig v(xdut.tap0) val=$half rise=4 targ v(xdut.tap8) val=$half rise=4
    let error_ps = (line_delay - $target)*1e12
    if line_delay = 0
      let error_ps = 9999
    end
    set err = "$&error_ps"
    echo "phases: band $band at mid-window, line error $err ps"
    if abs(error_ps) < $best_error
      let best_abs = abs(error_ps)
      set best_error = "$&best_abs"
      set best_band = $band
    end
    destroy all
  end
  let bit1 = floor($best_band/2)
  let bit0 = $best_band - 2*bit1
  let level0 = bit0*2*$&vdd_half
  let level1 = bit1*2*$&vdd_half
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  echo "band = $best_band"
end

* Search vctrl for a line delay of one period. The first run sits mid-window
* and the second steps by a 3 ns/V gain guess. After that, the secant through
* the last two runs is kept inside the bracket of slow and fast runs, and a
* run whose tap 8 never arrives counts as slow and halves the bracket.
set lo = $&bottom
set hi = $&top
set vnext = "$&start"
set have_prev = 0
set v_prev = 0
set e_prev = 0
set runs = 0
while $runs < 8
  alter vforce dc = $vnext
  tran 5p 13n 0 10p
  let line_delay = 0
  meas tran line_delay trig v(xdut.tap0) val=$half rise=4 targ v(xdut.tap8) val=$half rise=4
  let error_ps = (line_delay - $target)*1e12
  if line_delay = 0
    let error_ps = 9999
  end
  set err = "$&error_ps"
  let runs_now = $runs + 1
  set runs = "$&runs_now"
  echo "phases: run $runs vctrl $vnext line error $err ps"
  if abs(error_ps) < 0.5
    break
  end
  if $runs = 8
    break
  end
  if error_ps > 0
    set lo = $vnext
  else
    set hi = $vnext
  end
  if line_delay = 0
    let guess = ($lo + $hi)/2
    set have_prev = 0
  else
    if $have_prev = 1
      let guess = $vnext - error_ps*($vnext - $v_prev)/(error_ps - ($e_prev))
    else
      let guess = $vnext + error_ps/3000
    end
    set v_prev = $vnext
    set e_prev = $err
    set have_prev = 1
  end
  let guess_bounded = max(min(guess, $hi - 1e-5), $lo + 1e-5)
  set vnext = "$&guess_bounded"
  destroy all
end
echo "vctrl_v = $vnext"

* intervals of one period, from a ph0 edge to the next
meas tran t_ph1 when v(ph1)=$half rise=5
meas tran t_ph2 when v(ph2)=$half rise=5
meas tran t_ph3 when v(ph3)=$half rise=5
meas tran t_ph4 when v(ph4)=$half rise=5
meas tran t_ph5 when v(ph5)=$half rise=5
meas tran t_ph6 when v(ph6)=$half rise=5
meas tran t_ph7 when v(ph7)=$half rise=5
let td_a = t_ph7 - $target
let td_b = t_ph7
meas tran t_ph0_a when v(ph0)=$half rise=1 td=$&td_a
meas tran t_ph0_b when v(ph0)=$half rise=1 td=$&td_b
let td_ref = t_ph0_b - $target/2
meas tran t_pfd_ref when v(xdut.pfd_ref)=$half rise=1 td=$&td_ref
meas tran use_ref_v find v(xdut.xcorr.use_ref) at=12.5n
meas tran line_delay_3 trig v(xdut.tap0) val=$half rise=3 targ v(xdut.tap8) val=$half rise=3
let interval_01_ps = (t_ph1 - t_ph0_a)*1e12
let interval_12_ps = (t_ph2 - t_ph1)*1e12
let interval_23_ps = (t_ph3 - t_ph2)*1e12
let interval_34_ps = (t_ph4 - t_ph3)*1e12
let interval_45_ps = (t_ph5 - t_ph4)*1e12
let interval_56_ps = (t_ph6 - t_ph5)*1e12
let interval_67_ps = (t_ph7 - t_ph6)*1e12
let interval_70_ps = (t_ph0_b - t_ph7)*1e12
let eighth = $target*1e12/8
let worst = max(abs(interval_01_ps - eighth), abs(interval_12_ps - eighth))
let worst = max(worst, abs(interval_23_ps - eighth))
let worst = max(worst, abs(interval_34_ps - eighth))
let worst = max(worst, abs(interval_45_ps - eighth))
let worst = max(worst, abs(interval_56_ps - eighth))
let worst = max(worst, abs(interval_67_ps - eighth))
let interval_error_ps = max(worst, abs(interval_70_ps - eighth))
let pfd_ref_to_ph0_ps = (t_ph0_b - t_pfd_ref)*1e12
let line_error_ps = error_ps
let line_drift_ps = (line_delay - line_delay_3)*1e12
print interval_01_ps interval_12_ps interval_23_ps interval_34_ps
print interval_45_ps interval_56_ps interval_67_ps interval_70_ps
print interval_error_ps pfd_ref_to_ph0_ps line_error_ps line_drift_ps use_ref_v

* stage and output path delays, for diagnosis
meas tran stage1 trig v(xdut.tap0) val=$half rise=4 targ v(xdut.tap1) val=$half rise=4
meas tran stage2 trig v(xdut.tap1) val=$half rise=4 targ v(xdut.tap2) val=$half rise=4
meas tran stage3 trig v(xdut.tap2) val=$half rise=4 targ v(xdut.tap3) val=$half rise=4
meas tran stage4 trig v(xdut.tap3) val=$half rise=4 targ v(xdut.tap4) val=$half rise=4
meas tran stage5 trig v(xdut.tap4) val=$half rise=4 targ v(xdut.tap5) val=$half rise=4
meas tran stage6 trig v(xdut.tap5) val=$half rise=4 targ v(xdut.tap6) val=$half rise=4
meas tran stage7 trig v(xdut.tap6) val=$half rise=4 targ v(xdut.tap7) val=$half rise=4
meas tran stage8 trig v(xdut.tap7) val=$half rise=4 targ v(xdut.tap8) val=$half rise=4
meas tran t_tap0 when v(xdut.tap0)=$half rise=5
meas tran t_tap1 when v(xdut.tap1)=$half rise=5
meas tran t_tap4 when v(xdut.tap4)=$half rise=5
meas tran t_tap7 when v(xdut.tap7)=$half rise=5
meas tran t_tap8 when v(xdut.tap8)=$half rise=4
meas tran t_out0 when v(xdut.pfd_ref)=$half rise=1 td=$&t_tap0
meas tran t_out1 when v(ph1)=$half rise=1 td=$&t_tap1
meas tran t_out4 when v(ph4)=$half rise=1 td=$&t_tap4
meas tran t_out7 when v(ph7)=$half rise=1 td=$&t_tap7
meas tran t_out8 when v(ph0)=$half rise=1 td=$&t_tap8
let stage1_ps = 1e12*stage1
let stage2_ps = 1e12*stage2
let stage3_ps = 1e12*stage3
let stage4_ps = 1e12*stage4
let stage5_ps = 1e12*stage5
let stage6_ps = 1e12*stage6
let stage7_ps = 1e12*stage7
let stage8_ps = 1e12*stage8
let path_pfd_ref_ps = 1e12*(t_out0 - t_tap0)
let path_ph1_ps = 1e12*(t_out1 - t_tap1)
let path_ph4_ps = 1e12*(t_out4 - t_tap4)
let path_ph7_ps = 1e12*(t_out7 - t_tap7)
let path_ph0_ps = 1e12*(t_out8 - t_tap8)
print stage1_ps stage2_ps stage3_ps stage4_ps
print stage5_ps stage6_ps stage7_ps stage8_ps
print path_pfd_ref_ps path_ph1_ps path_ph4_ps path_ph7_ps path_ph0_ps
.endc
.end
