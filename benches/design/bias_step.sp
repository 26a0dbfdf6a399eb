* Line delay after a control step
* Run from the repository root with LINE_CORNER naming a corner header (models, standard cells, .temp, .param vdd).

.include $LINE_CORNER
.include blocks/ref_rx.spice
.include blocks/tap_buffer.spice
.include blocks/delay_stage.spice
.include blocks/delay_line.spice
.include blocks/replica_bias.spice
.param period=2n
.csparam supply={vdd}
.csparam period={period}

* tap load, with the correction inputs as 18 fF
.subckt tap_load tap vdd vss
xbuf tap tb vdd vss tap_buffer
xhit vss tb vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
cw_tb tb vss 20f
csel tb vss 5f
ccorrection tap vss 18f
.ends tap_load

vdd vdd 0 {vdd}
vline vdd vdd_line 0

* reference through the pad and the receiver
vref src 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref src pad 50
cpad pad 0 1p
xrx pad ref vdd 0 ref_rx

* line, bias and tap loads
xline ref t0 t1 t2 t3 t4 t5 t6 t7 t8 vctrl pbias nslow b0 b1 vdd_line 0 delay_line
xbias vctrl pbias nslow nbias vdd_line 0 replica_bias
xl0 t0 vdd 0 tap_load
xl1 t1 vdd 0 tap_load
xl2 t2 vdd 0 tap_load
xl3 t3 vdd 0 tap_load
xl4 t4 vdd 0 tap_load
xl5 t5 vdd 0 tap_load
xl6 t6 vdd 0 tap_load
xl7 t7 vdd 0 tap_load
xl8 t8 vdd 0 tap_load

* pump mirror on nbias, 1:6 as in the pump
xmirror nbias_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnbias vdd nbias_drain 0

* control voltage as a held level plus a 10 ps step
vbase vbase 0 0.9
vstep vctrl vbase pulse(0 0 8n 10p 10p 1u 2u)
vb0 b0 0 0
vb1 b1 0 0

.options method=trap trtol=1

.control
set num_threads=1
let half = supply/2
let per = period
let t_step = 8n
let v_low = supply*11/30
let v_high = supply*19/30

* observation window after the step, 30 ns unless given with -D window=NS
if $?window = 0
  set window = 30
end
let window = $window*1e-9
let t_stop = t_step + window + 2*per + 1n

* pick the band whose mid-window delay lies nearest one period
let best_band = 0
let best_error = 1
foreach band 0 1 2 3
  let bit1 = floor($band/2)
  let bit0 = $band - 2*bit1
  let level0 = bit0*supply
  let level1 = bit1*supply
  alter vb0 dc=$&level0
  alter vb1 dc=$&level1
  let trial = supply/2
  alter vbase dc=$&trial
  tran 20p 10n
  meas tran t_in when v(t0)=$&half rise=2
  meas tran e1 when v(t1)=$&half rise=1 td=$&t_in
  meas tran e2 when v(t2)=$&half rise=1 td=$&e1
  meas tran e3 when v(t3)=$&half rise=1 td=$&e2
  meas tran e4 when v(t4)=$&half rise=1 td=$&e3
  meas tran e5 when v(t5)=$&half rise=1 td=$&e4
  meas tran e6 when v(t6)=$&half rise=1 td=$&e5
  meas tran e7 when v(t7)=$&half rise=1 td=$&e6
  meas tran e8 when v(t8)=$&half rise=1 td=$&e7
  let delay = e8 - t_in
  let error = abs(delay - per)
  echo "bias_step: band $band, vctrl $&trial V, delay $&delay s"
  set error = $&error
  set best_band = $&best_band
  set best_error = $&best_error
  destroy all
  let best_band = $best_band
  let best_error = $best_error
  let error = $error
  if error lt best_error
    let best_error = error
    let best_band = $band
  end
  let half = supply/2
  let per = period
  let t_step = 8n
  let window = $window*1e-9
  let t_stop = t_step + window + 2*per + 1n
end
let bit1 = floor(best_band/2)
let bit0 = best_band - 2*bit1
let level0 = bit0*supply
let level1 = bit1*supply
alter vb0 dc=$&level0
alter vb1 dc=$&level1

* bisect vctrl for a delay of one period
let v_lo = 0.5
let v_hi = supply - 0.5
let round = 0
while round < 9
  let trial = (v_lo + v_hi)/2
  alter vbase dc=$&trial
  tran 20p 10n
  meas tran t_in when v(t0)=$&half rise=2
  meas tran e1 when v(t1)=$&half rise=1 td=$&t_in
  meas tran e2 when v(t2)=$&half rise=1 td=$&e1
  meas tran e3 when v(t3)=$&half rise=1 td=$&e2
  meas tran e4 when v(t4)=$&half rise=1 td=$&e3
  meas tran e5 when v(t5)=$&half rise=1 td=$&e4
  meas tran e6 when v(t6)=$&half rise=1 td=$&e5
  meas tran e7 when v(t7)=$&half rise=1 td=$&e6
  meas tran e8 when v(t8)=$&half rise=1 td=$&e7
  let delay = e8 - t_in
  if delay gt per
    let v_lo = trial
  else
    let v_hi = trial
  end
  set v_lo = $&v_lo
  set v_hi = $&v_hi
  set round = $&round
  set best_band = $&best_band
  destroy all
  let v_lo = $v_lo
  let v_hi = $v_hi
  let round = $round + 1
  let best_band = $best_band
  let half = supply/2
  let per = period
  let t_step = 8n
  let window = $window*1e-9
  let t_stop = t_step + window + 2*per + 1n
end
let lock_v = (v_lo + v_hi)/2
alter vbase dc=$&lock_v
echo "bias_step: lock point band $&best_band, vctrl $&lock_v V"
set lock_v = $&lock_v

* step up, then down
foreach direction 1 -1
  let lock_v = $lock_v
  let dv = 0.02*($direction)
  let final_v = lock_v + dv

  * static delays at the final vctrl, from its own operating point
  alter vbase dc=$&final_v
  alter @vstep[pulse] = [ 0 0 8n 10p 10p 1u 2u ]
  tran 20p 16n
  let half = supply/2
  let per = period
  let rise_sum = 0
  let fall_sum = 0
  let count = 0
  let from = 4n
  while count < 8
    meas tran t_in when v(t0)=$&half cross=1 td=$&from
    let probe = t_in + 50p
    meas tran level find v(t0) at=$&probe
    let after = t_in + 0.75*per
    meas tran t_out when v(t8)=$&half cross=1 td=$&after
    if level gt half
      let rise_sum = rise_sum + t_out - t_in
    else
      let fall_sum = fall_sum + t_out - t_in
    end
    let from = t_in + 1p
    let count = count + 1
  end
  meas tran pbias_final avg v(pbias) from=4n to=16n
  set final_rise = $&rise_sum
  set final_fall = $&fall_sum
  set pbias_final = $&pbias_final
  destroy all

  * step from the lock point
  let lock_v = $lock_v
  let dv = 0.02*($direction)
  alter vbase dc=$&lock_v
  alter @vstep[pulse] = [ 0 $&dv 8n 10p 10p 1u 2u ]
  let t_stop = 8n + $window*1e-9 + 5n
  tran 10p $&t_stop
  let half = supply/2
  let per = period
  let t_step = 8n
  let final_rise = $final_rise/4
  let final_fall = $final_fall/4

  * time pbias itself to 63% and 90% of its static change
  let pbias_final = $pbias_final
  meas tran pbias_start avg v(pbias) from=4n to=8n
  let pbias_63 = pbias_start + 0.632*(pbias_final - pbias_start)
  let pbias_90 = pbias_start + 0.9*(pbias_final - pbias_start)
  let pbias_at63 = 0
  let pbias_at90 = 0
  meas tran pbias_at63 when v(pbias)=$&pbias_63 cross=1 td=8n
  meas tran pbias_at90 when v(pbias)=$&pbias_90 cross=1 td=8n
  let pbias_t63 = (pbias_at63 - 8n)*1e9
  let pbias_t90 = (pbias_at90 - 8n)*1e9
  if pbias_at63 lt 8n
    let pbias_t63 = -1
  end
  if pbias_at90 lt 8n
    let pbias_t90 = -1
  end
  let pbias_change_mv = (pbias_final - pbias_start)*1e3

  * measure the delays before the step
  let rise_sum = 0
  let fall_sum = 0
  let count = 0
  let from = 2n
  while count < 4
    meas tran t_in when v(t0)=$&half cross=1 td=$&from
    let probe = t_in + 50p
    meas tran level find v(t0) at=$&probe
    let after = t_in + 0.75*per
    meas tran t_out when v(t8)=$&half cross=1 td=$&after
    if level gt half
      let rise_sum = rise_sum + t_out - t_in
    else
      let fall_sum = fall_sum + t_out - t_in
    end
    let from = t_in + 1p
    let count = count + 1
  end
  let start_rise = rise_sum/2
  let start_fall = fall_sum/2
  let change = (final_rise + final_fall - start_rise - start_fall)/2
  let change_ps = change*1e12
  let start_ps = start_rise*1e12
  let final_ps = final_rise*1e12
  echo "bias_step: step $&dv V, rising-edge delay $&start_ps ps before, $&final_ps ps static after, mean change $&change_ps ps"

  * walk the edges through the window, rising and falling
  let limit = t_step + $window*1e-9
  let from = t_step - 2*per
  let t63 = -1
  let t90 = -1
  let t63_out = -1
  let t90_out = -1
  let last_fraction = 0
  let last_mid = -2*per
  let last_out = 0
  let edge = 0
  while edge < 100
    meas tran t_in when v(t0)=$&half cross=1 td=$&from
    let probe = t_in + 50p
    meas tran level find v(t0) at=$&probe
    let after = t_in + 0.75*per
    meas tran t_out when v(t8)=$&half cross=1 td=$&after
    let delay = t_out - t_in
    if level gt half
      let fraction = (delay - start_rise)/(final_rise - start_rise)
    else
      let fraction = (delay - start_fall)/(final_fall - start_fall)
    end
    let mid = (t_in + t_out)/2 - t_step
    let out = t_out - t_step
    let delay_ps = delay*1e12
    let mid_ns = mid*1e9
    let out_ns = out*1e9
    echo "bias_step: edge at tap 8 $&out_ns ns, transit midpoint $&mid_ns ns, delay $&delay_ps ps, fraction $&fraction"
    if t63 lt 0
      if fraction ge 0.632
        let t63 = last_mid + (mid - last_mid)*(0.632 - last_fraction)/(fraction - last_fraction)
        let t63_out = last_out + (out - last_out)*(0.632 - last_fraction)/(fraction - last_fraction)
      end
    end
    if t90 lt 0
      if fraction ge 0.9
        let t90 = last_mid + (mid - last_mid)*(0.9 - last_fraction)/(fraction - last_fraction)
        let t90_out = last_out + (out - last_out)*(0.9 - last_fraction)/(fraction - last_fraction)
      end
    end
    let last_fraction = fraction
    let last_mid = mid
    let last_out = out
    let from = t_in + 1p
    let edge = edge + 1
    if t_out gt limit
      let edge = 100
    end
  end

  * report, with -1 for a level not reached in the window
  let t63_ns = t63*1e9
  let t90_ns = t90*1e9
  let t63_out_ns = t63_out*1e9
  let t90_out_ns = t90_out*1e9
  if t63 lt 0
    let t63_ns = -1
    let t63_out_ns = -1
  end
  if t90 lt 0
    let t90_ns = -1
    let t90_out_ns = -1
  end
  if $direction = 1
    echo "bias_step_up_t63_ns = $&t63_ns"
    echo "bias_step_up_t90_ns = $&t90_ns"
    echo "bias_step_up_t63_at_tap8_ns = $&t63_out_ns"
    echo "bias_step_up_t90_at_tap8_ns = $&t90_out_ns"
    echo "bias_step_up_change_ps = $&change_ps"
    echo "bias_step_up_pbias_change_mv = $&pbias_change_mv"
    echo "bias_step_up_pbias_t63_ns = $&pbias_t63"
    echo "bias_step_up_pbias_t90_ns = $&pbias_t90"
  else
    echo "bias_step_down_t63_ns = $&t63_ns"
    echo "bias_step_down_t90_ns = $&t90_ns"
    echo "bias_step_down_t63_at_tap8_ns = $&t63_out_ns"
    echo "bias_step_down_t90_at_tap8_ns = $&t90_out_ns"
    echo "bias_step_down_change_ps = $&change_ps"
    echo "bias_step_down_pbias_change_mv = $&pbias_change_mv"
    echo "bias_step_down_pbias_t63_ns = $&pbias_t63"
    echo "bias_step_down_pbias_t90_ns = $&pbias_t90"
  end
  destroy all
end

* power of the line and its bias at the lock point
let lock_v = $lock_v
alter vbase dc=$&lock_v
alter @vstep[pulse] = [ 0 0 8n 10p 10p 1u 2u ]
tran 20p 14n
meas tran line_current avg i(vline) from=6n to=14n
let power_mw = line_current*supply*1e3
echo "bias_step_power_mw = $&power_mw"
.endc
.end
