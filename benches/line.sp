Llatik delay line range
.include blocks/delay_line.spice
.include blocks/correction.spice

.param period=2.5n
.csparam supply={vdd}

* supplies, the line and its bias measured apart
vdd vdd 0 {vdd}
vline vdd vdd_line 0

* reference through the pad and the receiver
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref ref_source ref_in 50
cpad ref_in 0 1p
xrx ref_in ref vdd 0 ref_rx

* line under test and its bias
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl pbias nslow b0 b1 vdd_line 0 delay_line
xbias vctrl pbias nslow nbias vdd_line 0 replica_bias

* pump mirror on nbias, 1:6 as in the pump
xmirror nbias_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnbias vdd nbias_drain 0

* control voltage and band
vctrl vctrl 0 0.9
vb0 b0 0 0
vb1 b1 0 0

* tap buffers with their hit registers and wire, tap 0 as the reference replica
xtb0 tap0 ref_buf vdd 0 tap_buffer
xtb1 tap1 tb1 vdd 0 tap_buffer
xtb2 tap2 tb2 vdd 0 tap_buffer
xtb3 tap3 tb3 vdd 0 tap_buffer
xtb4 tap4 tb4 vdd 0 tap_buffer
xtb5 tap5 tb5 vdd 0 tap_buffer
xtb6 tap6 tb6 vdd 0 tap_buffer
xtb7 tap7 tb7 vdd 0 tap_buffer
xtb8 tap8 tb8 vdd 0 tap_buffer
xhit0 0 ref_buf 0 0 vdd vdd hit_q0 sky130_fd_sc_hd__dfxtp_1
xhit1 0 tb1 0 0 vdd vdd hit_q1 sky130_fd_sc_hd__dfxtp_1
xhit2 0 tb2 0 0 vdd vdd hit_q2 sky130_fd_sc_hd__dfxtp_1
xhit3 0 tb3 0 0 vdd vdd hit_q3 sky130_fd_sc_hd__dfxtp_1
xhit4 0 tb4 0 0 vdd vdd hit_q4 sky130_fd_sc_hd__dfxtp_1
xhit5 0 tb5 0 0 vdd vdd hit_q5 sky130_fd_sc_hd__dfxtp_1
xhit6 0 tb6 0 0 vdd vdd hit_q6 sky130_fd_sc_hd__dfxtp_1
xhit7 0 tb7 0 0 vdd vdd hit_q7 sky130_fd_sc_hd__dfxtp_1
xhit8 0 tb8 0 0 vdd vdd hit_q8 sky130_fd_sc_hd__dfxtp_1
cw_ref_buf ref_buf 0 20f
cw_tb1 tb1 0 20f
cw_tb2 tb2 0 20f
cw_tb3 tb3 0 20f
cw_tb4 tb4 0 20f
cw_tb5 tb5 0 20f
cw_tb6 tb6 0 20f
cw_tb7 tb7 0 20f
cw_tb8 tb8 0 20f

* dummy selectors on taps 1 to 7 and the detector reference
xds1 tb1 tb1 0 ph1 vdd 0 selector
xds2 tb2 tb2 0 ph2 vdd 0 selector
xds3 tb3 tb3 0 ph3 vdd 0 selector
xds4 tb4 tb4 0 ph4 vdd 0 selector
xds5 tb5 tb5 0 ph5 vdd 0 selector
xds6 tb6 tb6 0 ph6 vdd 0 selector
xds7 tb7 tb7 0 ph7 vdd 0 selector
xds_pfd ref_buf tb8 0 pfd_ref vdd 0 selector
cload_ph1 ph1 0 15f
cload_ph2 ph2 0 15f
cload_ph3 ph3 0 15f
cload_ph4 ph4 0 15f
cload_ph5 ph5 0 15f
cload_ph6 ph6 0 15f
cload_ph7 ph7 0 15f
cload_pfd_ref pfd_ref 0 15f

* correction circuit on every tap, selector held on the line
xcorr tap0 ref_buf tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tb8 0 0 ph0
+ hold early late ref_miss switched steer_up steer_dn vdd 0 correction
cload_ph0 ph0 0 15f

* Stay at the default trtol of 7 until the run cost allows 1: at trtol 1 this
* deck took 42 minutes at tt and would run past its 45-minute limit at ff_cold.
.options method=trap
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
.save v(pbias) v(nbias) i(vline) i(vnbias)

.control
set num_threads=1
let v_low = supply*11/30
let v_high = supply*19/30
let half = supply/2
let dv = 0.03
let period_fast = 1.5625e-9
let period_slow = 2.5e-9

* Each run drives a 50 % clock and follows the third edge of tap 0 stage by
* stage to tap 8, because one edge may take longer than a period to cross the
* line, and the first edges after the operating point can be distorted in
* band 3 at ss_hot. The narrowest tap-8 pulse is taken over two periods once
* the line has filled. Measures s1 to s8 fail where no edge passes, and their
* start values then read as not passing.

* Points of each band: 0 lower threshold at 400 MHz, 1 lower threshold at the
* band's own clock, 2 upper threshold, 3 and 4 a step inside each threshold
* for the gain, 5 and 6 at 0.115 V and 0.23 V below the lower threshold.
foreach band 0 1 2 3
  let bit1 = floor($band/2)
  let bit0 = $band - 2*bit1
  let level0 = bit0*supply
  let level1 = bit1*supply
  alter vb0 dc=$&level0
  alter vb1 dc=$&level1
  set band_pulse = 100
  set band_pulse_threshold = 100
  set band_passes = 1
  set band_passes_threshold = 1
  set band_low = 0
  set band_high = 0
  set band_gain_low = 0
  set band_gain_high = 0
  set band_gain_low_ok = 1
  set band_gain_high_ok = 1
  set period_band = 2.5e-9

  * Take the lower threshold first at the slowest rate. Its delay, clipped to
  * the rates the band can lock to, sets the clock of the other points.
  foreach point 0 1 2 3 4 5 6
    let per = $period_band
    let delay_guess = 1.2*$band_low
    if $band_low = 0
      let delay_guess = 5e-9
    end
    if $point = 0
      let per = period_slow
      let delay_guess = 5e-9
    end
    let vc = v_low
    let widths = 1
    if $point = 2
      let vc = v_high
    end
    if $point = 3
      let vc = v_low + dv
      let widths = 0
    end
    if $point = 4
      let vc = v_high - dv
      let widths = 0
    end
    if $point = 5
      let vc = v_low - 0.115
    end
    if $point = 6
      let vc = v_low - 0.23
    end
    let skip = 0
    if $point = 1
      if per ge period_slow
        let skip = 1
      end
    end
    if skip = 0
      let high_time = per/2 - 100p
      alter @vref[pulse] = [ 0 $&supply 1n 100p 100p $&high_time $&per ]
      alter vctrl dc=$&vc
      let from = 1n + 2*per + 1.1*delay_guess + 0.5n
      let tstop = from + 3.2*per
      if widths = 0
        let tstop = 1.5n + 2*per + 1.1*delay_guess
      end
      echo "line: band $band, point $point, vctrl = $&vc V, clock $&per s"
      tran 20p $&tstop
      let t_in = 0
      meas tran t_in when v(tap0)=$&half rise=3
      let s1 = 0
      let s2 = 0
      let s3 = 0
      let s4 = 0
      let s5 = 0
      let s6 = 0
      let s7 = 0
      let s8 = 0
      meas tran s1 when v(tap1)=$&half rise=1 td=$&t_in
      meas tran s2 when v(tap2)=$&half rise=1 td=$&s1
      meas tran s3 when v(tap3)=$&half rise=1 td=$&s2
      meas tran s4 when v(tap4)=$&half rise=1 td=$&s3
      meas tran s5 when v(tap5)=$&half rise=1 td=$&s4
      meas tran s6 when v(tap6)=$&half rise=1 td=$&s5
      meas tran s7 when v(tap7)=$&half rise=1 td=$&s6
      meas tran s8 when v(tap8)=$&half rise=1 td=$&s7
      let passed = (t_in gt 0) and (s1 gt t_in) and (s2 gt s1) and (s3 gt s2) and (s4 gt s3)
      let passed = passed and (s5 gt s4) and (s6 gt s5) and (s7 gt s6) and (s8 gt s7)

      * A stage that takes most of a period has let the followed edge die and
      * passed on the next one, so the edge counts as lost.
      let step_max = 0.8*per
      let passed = passed and ((s1 - t_in) lt step_max) and ((s2 - s1) lt step_max)
      let passed = passed and ((s3 - s2) lt step_max) and ((s4 - s3) lt step_max)
      let passed = passed and ((s5 - s4) lt step_max) and ((s6 - s5) lt step_max)
      let passed = passed and ((s7 - s6) lt step_max) and ((s8 - s7) lt step_max)
      let delay = (s8 - t_in)*passed
      set delay_now = $&delay
      set passed_now = $&passed
      set pulse_now = 100
      if widths = 1
        let s1 = 0
        let s2 = 0
        let s3 = 0
        let s4 = 0
        let s5 = 0
        meas tran s1 when v(tap8)=$&half rise=1 td=$&from
        meas tran s2 when v(tap8)=$&half fall=1 td=$&s1
        meas tran s3 when v(tap8)=$&half rise=1 td=$&s2
        meas tran s4 when v(tap8)=$&half fall=1 td=$&s3
        meas tran s5 when v(tap8)=$&half rise=1 td=$&s4
        let found = (s1 gt from) and (s2 gt s1) and (s3 gt s2) and (s4 gt s3) and (s5 gt s4)
        let narrow = vector(4)
        let narrow[0] = s2 - s1
        let narrow[1] = s3 - s2
        let narrow[2] = s4 - s3
        let narrow[3] = s5 - s4
        let pulse = 100*found*vecmin(narrow)/per
        set pulse_now = $&pulse
        echo "line: band $band, point $point, narrowest tap-8 pulse $&pulse % of the clock"
      end
      destroy all

      * keep the results as variables, since vectors die with their plot
      let passed = $passed_now
      if passed = 0
        set band_passes = 0
        if $point < 3
          set band_passes_threshold = 0
        end
        echo "line: band $band, point $point, no edge crosses the line"

        * clear the gains that use this point, since its delay reads 0
        if ($point = 0) or ($point = 3)
          set band_gain_low_ok = 0
        end
        if ($point = 2) or ($point = 4)
          set band_gain_high_ok = 0
        end
      end
      if $point = 0
        set band_low = $delay_now
        let per = $delay_now
        if passed = 0
          let per = period_slow
        end
        if per lt period_fast
          let per = period_fast
        end
        if per gt period_slow
          let per = period_slow
        end
        set period_band = $&per
      end
      if $point = 2
        set band_high = $delay_now
      end
      if $point = 3
        set band_gain_low = $delay_now
      end
      if $point = 4
        set band_gain_high = $delay_now
      end
      let pulse = $pulse_now
      if pulse lt $band_pulse
        set band_pulse = $pulse_now
      end
      if $point < 3
        if pulse lt $band_pulse_threshold
          set band_pulse_threshold = $pulse_now
        end
      end
    end
  end
  let gain = ($band_low - $band_gain_low)/dv*1e9
  set band_slope_low = $&gain
  let gain = ($band_gain_high - $band_high)/dv*1e9
  set band_slope_high = $&gain
  echo "line: band $band done, clock $period_band s"

  * file the band's results under its own names
  if $band = 0
    set low0 = $band_low
    set high0 = $band_high
    set slope_low0 = $band_slope_low
    set slope_high0 = $band_slope_high
    set pulse0 = $band_pulse
    set pulse_threshold0 = $band_pulse_threshold
    set passes0 = $band_passes
    set passes_threshold0 = $band_passes_threshold
    set gain_low_ok0 = $band_gain_low_ok
    set gain_high_ok0 = $band_gain_high_ok
  end
  if $band = 1
    set low1 = $band_low
    set high1 = $band_high
    set slope_low1 = $band_slope_low
    set slope_high1 = $band_slope_high
    set pulse1 = $band_pulse
    set pulse_threshold1 = $band_pulse_threshold
    set passes1 = $band_passes
    set passes_threshold1 = $band_passes_threshold
    set gain_low_ok1 = $band_gain_low_ok
    set gain_high_ok1 = $band_gain_high_ok
  end
  if $band = 2
    set low2 = $band_low
    set high2 = $band_high
    set slope_low2 = $band_slope_low
    set slope_high2 = $band_slope_high
    set pulse2 = $band_pulse
    set pulse_threshold2 = $band_pulse_threshold
    set passes2 = $band_passes
    set passes_threshold2 = $band_passes_threshold
    set gain_low_ok2 = $band_gain_low_ok
    set gain_high_ok2 = $band_gain_high_ok
  end
  if $band = 3
    set low3 = $band_low
    set high3 = $band_high
    set slope_low3 = $band_slope_low
    set slope_high3 = $band_slope_high
    set pulse3 = $band_pulse
    set pulse_threshold3 = $band_pulse_threshold
    set passes3 = $band_passes
    set passes_threshold3 = $band_passes_threshold
    set gain_low_ok3 = $band_gain_low_ok
    set gain_high_ok3 = $band_gain_high_ok
  end
end

* Search the stop voltage in band 3 at 400 MHz, from vctrl = 0 first. The
* line passes if it leaves tap 8 with pulses of at least a quarter period.
alter vb0 dc=$&supply
alter vb1 dc=$&supply
let high_time = period_slow/2 - 100p
alter @vref[pulse] = [ 0 $&supply 1n 100p 100p $&high_time $&period_slow ]
let stop_low = 0
let stop_high = v_low
let round = 0
while round < 7
  if round = 0
    let trial = 0
  else
    let trial = (stop_low + stop_high)/2
  end
  alter vctrl dc=$&trial
  echo "line: stop search at vctrl = $&trial V"
  let from = 1n + 2*period_slow + 10n
  let tstop = from + 3.2*period_slow
  tran 20p $&tstop
  let s1 = 0
  let s2 = 0
  let s3 = 0
  meas tran s1 when v(tap8)=$&half rise=1 td=$&from
  meas tran s2 when v(tap8)=$&half fall=1 td=$&s1
  meas tran s3 when v(tap8)=$&half rise=1 td=$&s2
  let passes = (s1 gt from) and (s2 gt s1) and (s3 gt s2)
  let passes = passes and ((s2 - s1) gt 0.25*period_slow) and ((s3 - s2) gt 0.25*period_slow)
  if round = 0
    if passes
      let stop_high = 0
      let round = 7
    end
  else
    if passes
      let stop_high = trial
    else
      let stop_low = trial
    end
  end
  set stop_high = $&stop_high
  set stop_low = $&stop_low
  set round = $&round
  destroy all
  let stop_high = $stop_high
  let stop_low = $stop_low
  let round = $round + 1
end

* Find the 500 MHz lock point as the band search would: of the bands that
* reach 2 ns inside the window, take the one whose lock lies nearest
* mid-window. The delay is taken as exponential in vctrl between the
* thresholds.
let low = vector(4)
let high = vector(4)
let low[0] = $low0
let low[1] = $low1
let low[2] = $low2
let low[3] = $low3
let high[0] = $high0
let high[1] = $high1
let high[2] = $high2
let high[3] = $high3
let lock_band = -1
let lock_v = 0
let best = 10
let target = 2e-9
let index = 0
while index < 4
  if (low[index] ge target) and (high[index] le target) and (high[index] gt 0)
    let v_lock = v_low + (v_high - v_low)*ln(low[index]/target)/ln(low[index]/high[index])
    let distance = abs(v_lock - half)
    if distance lt best
      let best = distance
      let lock_band = index
      let lock_v = v_lock
    end
  end
  let index = index + 1
end
set lock_band = $&lock_band
set lock_v = $&lock_v
set lock_found = 0
set lock_passed = 0
if lock_band ge 0
  let bit1 = floor(lock_band/2)
  let bit0 = lock_band - 2*bit1
  let level0 = bit0*supply
  let level1 = bit1*supply
  alter vb0 dc=$&level0
  alter vb1 dc=$&level1
  alter @vref[pulse] = [ 0 $&supply 1n 100p 100p 0.9n 2n ]
  set lock_found = 1
  set lock_passed = 1

  * Correct the estimate twice with the slope found there, then take the
  * slope again at the corrected point.
  foreach pass 0 1 2
    foreach side 0 1
      let vc = $lock_v - 0.01 + $side*0.02
      alter vctrl dc=$&vc
      echo "line: 500 MHz lock point, band $lock_band, vctrl = $&vc V"
      tran 20p 9n
      let t_in = 0
      meas tran t_in when v(tap0)=$&half rise=3
      let s1 = 0
      let s2 = 0
      let s3 = 0
      let s4 = 0
      let s5 = 0
      let s6 = 0
      let s7 = 0
      let s8 = 0
      meas tran s1 when v(tap1)=$&half rise=1 td=$&t_in
      meas tran s2 when v(tap2)=$&half rise=1 td=$&s1
      meas tran s3 when v(tap3)=$&half rise=1 td=$&s2
      meas tran s4 when v(tap4)=$&half rise=1 td=$&s3
      meas tran s5 when v(tap5)=$&half rise=1 td=$&s4
      meas tran s6 when v(tap6)=$&half rise=1 td=$&s5
      meas tran s7 when v(tap7)=$&half rise=1 td=$&s6
      meas tran s8 when v(tap8)=$&half rise=1 td=$&s7
      let passed = (t_in gt 0) and (s1 gt t_in) and (s2 gt s1) and (s3 gt s2) and (s4 gt s3)
      let passed = passed and (s5 gt s4) and (s6 gt s5) and (s7 gt s6) and (s8 gt s7)
      if passed = 0
        set lock_passed = 0
        echo "line: 500 MHz lock point, vctrl = $&vc V, no edge crosses the line"
      end
      let delay = (s8 - t_in)*passed
      if $side = 0
        set lock_delay_low = $&delay
      else
        set lock_delay_high = $&delay
      end
      destroy all
    end
    if ($pass < 2) and ($lock_passed = 1)
      let slope = ($lock_delay_low - $lock_delay_high)/0.02
      let middle = ($lock_delay_low + $lock_delay_high)/2
      let lock_v = $lock_v + (middle - 2e-9)/slope
      set lock_v = $&lock_v
    end
  end
else
  echo "line: no band reaches 2 ns inside the window"
end

* power and bias at 500 MHz in band 1, mid window
alter vb0 dc=$&supply
alter vb1 dc=0
alter vctrl dc=$&half
alter @vref[pulse] = [ 0 $&supply 1n 100p 100p 0.9n 2n ]
echo "line: power at 500 MHz, band 1, vctrl = $&half V"
tran 20p 11n
meas tran line_current avg i(vline) from=5n to=11n
meas tran pbias_v avg v(pbias) from=5n to=11n
meas tran pbias_pp pp v(pbias) from=5n to=11n
meas tran nbias_v avg v(nbias) from=5n to=11n
meas tran mirror_current avg i(vnbias) from=5n to=11n

* figures
let low = vector(4)
let high = vector(4)
let low[0] = $low0
let low[1] = $low1
let low[2] = $low2
let low[3] = $low3
let high[0] = $high0
let high[1] = $high1
let high[2] = $high2
let high[3] = $high3
let pulse_band = vector(4)
let pulse_band[0] = $pulse0
let pulse_band[1] = $pulse1
let pulse_band[2] = $pulse2
let pulse_band[3] = $pulse3
let all_pass = $passes_threshold0 and $passes_threshold1 and $passes_threshold2 and $passes_threshold3
let overlap = vector(3)
let overlap[0] = 100*(low[0] - high[1])/(low[0] - high[0])
let overlap[1] = 100*(low[1] - high[2])/(low[1] - high[1])
let overlap[2] = 100*(low[2] - high[3])/(low[2] - high[2])
let period_min_ns = high[0]*1e9
let period_max_ns = low[3]*1e9
let overlap_pct = vecmin(overlap)
let stop_v = stop_high
let stop_margin_v = v_low - stop_v
let pulse_min_pct = vecmin(pulse_band)
let power_mw = line_current*supply*1e3
let pbias_ripple_mv = pbias_pp*1e3
let nbias_ua = mirror_current/6*1e6
let low_ns = low*1e9
let high_ns = high*1e9

* A figure taken where its band passes no pulse is left unprinted, so its
* row fails. The pulse at the thresholds is the narrowest of points 0 to 2.
if ($passes_threshold0 = 1) and ($pulse_threshold0 gt 25)
  echo "period_min_ns = $&period_min_ns"
else
  echo "line: band 0 passes no pulse at the upper threshold"
end
if ($passes_threshold3 = 1) and ($pulse_threshold3 gt 25)
  echo "period_max_ns = $&period_max_ns"
else
  echo "line: band 3 passes no pulse at the lower threshold"
end
if all_pass
  echo "overlap_pct = $&overlap_pct"
else
  echo "line: a band passes no edge at a threshold, so the overlap is left out"
end
if $gain_low_ok3 = 1
  echo "gain_low_ns_per_v = $slope_low3"
else
  echo "line: band 3 passes no edge at or just above the lower threshold, so its gain there is left out"
end
if $gain_high_ok3 = 1
  echo "gain_high_ns_per_v = $slope_high3"
else
  echo "line: band 3 passes no edge at or just below the upper threshold, so its gain there is left out"
end
echo "pulse_min_pct = $&pulse_min_pct"
echo "stop_v = $&stop_v"
echo "stop_margin_v = $&stop_margin_v"
if $passes0 = 1
  let low_now = low_ns[0]
  let high_now = high_ns[0]
  echo "delay_b0_low_ns = $&low_now"
  echo "delay_b0_high_ns = $&high_now"
  echo "gain_b0_low_ns_per_v = $slope_low0"
  echo "gain_b0_high_ns_per_v = $slope_high0"
else
  echo "line: band 0 loses an edge at some point, so its delays and gains are left out"
end
if $passes1 = 1
  let low_now = low_ns[1]
  let high_now = high_ns[1]
  echo "delay_b1_low_ns = $&low_now"
  echo "delay_b1_high_ns = $&high_now"
  echo "gain_b1_low_ns_per_v = $slope_low1"
  echo "gain_b1_high_ns_per_v = $slope_high1"
else
  echo "line: band 1 loses an edge at some point, so its delays and gains are left out"
end
if $passes2 = 1
  let low_now = low_ns[2]
  let high_now = high_ns[2]
  echo "delay_b2_low_ns = $&low_now"
  echo "delay_b2_high_ns = $&high_now"
  echo "gain_b2_low_ns_per_v = $slope_low2"
  echo "gain_b2_high_ns_per_v = $slope_high2"
else
  echo "line: band 2 loses an edge at some point, so its delays and gains are left out"
end
if $passes3 = 1
  let low_now = low_ns[3]
  let high_now = high_ns[3]
  echo "delay_b3_low_ns = $&low_now"
  echo "delay_b3_high_ns = $&high_now"
  echo "gain_b3_low_ns_per_v = $slope_low3"
  echo "gain_b3_high_ns_per_v = $slope_high3"
else
  echo "line: band 3 loses an edge at some point, so its delays and gains are left out"
end
echo "pulse_b0_min_pct = $pulse0"
echo "pulse_b1_min_pct = $pulse1"
echo "pulse_b2_min_pct = $pulse2"
echo "pulse_b3_min_pct = $pulse3"
if ($lock_found = 1) and ($lock_passed = 0)
  echo "line: an edge is lost at the 500 MHz lock point, so its delay and gain are left out"
end
if ($lock_found = 1) and ($lock_passed = 1)
  let lock_gain_ns_per_v = ($lock_delay_low - $lock_delay_high)/0.02*1e9
  let lock_delay_ns = ($lock_delay_low + $lock_delay_high)/2*1e9
  echo "lock_band = $lock_band"
  echo "lock_vctrl_v = $lock_v"
  echo "lock_delay_ns = $&lock_delay_ns"
  echo "gain_lock_ns_per_v = $&lock_gain_ns_per_v"
end
echo "power_mw = $&power_mw"
echo "pbias_v = $&pbias_v"
echo "pbias_ripple_mv = $&pbias_ripple_mv"
echo "nbias_v = $&nbias_v"
echo "nbias_ua = $&nbias_ua"
.endc
.end
