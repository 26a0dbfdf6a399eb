Llatik delay line range
.include blocks/delay_line.spice
.include blocks/correction.spice

* Run at 400 MHz, the slowest reference, because band 3 near the lower
* threshold is only used at that rate and its stop voltage is judged there.
.param period=2.5n
.csparam supply={vdd}
.csparam period={period}

* supplies, the line and its bias measured apart
vdd vdd 0 {vdd}
vline vdd vdd_line 0

* reference through the pad and the receiver
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref ref_source ref_in 50
cpad ref_in 0 1p
xrx ref_in ref vdd 0 ref_rx

* line under test and its bias
xline ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl pbias b0 b1 vdd_line 0 delay_line
xbias vctrl pbias nbias vdd_line 0 replica_bias

* pump mirror on nbias, 1:6 as in the pump
xmirror nbias_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnbias vdd nbias_drain 0

* control voltage and band
vctrl vctrl 0 0.9
vb0 b0 0 0
vb1 b1 0 0

* tap buffers with their hit registers and wire
xtb1 tap1 tb1 vdd 0 tap_buffer
xtb2 tap2 tb2 vdd 0 tap_buffer
xtb3 tap3 tb3 vdd 0 tap_buffer
xtb4 tap4 tb4 vdd 0 tap_buffer
xtb5 tap5 tb5 vdd 0 tap_buffer
xtb6 tap6 tb6 vdd 0 tap_buffer
xtb7 tap7 tb7 vdd 0 tap_buffer
xtb8 tap8 tb8 vdd 0 tap_buffer
xhit1 0 tb1 0 0 vdd vdd hit_q1 sky130_fd_sc_hd__dfxtp_1
xhit2 0 tb2 0 0 vdd vdd hit_q2 sky130_fd_sc_hd__dfxtp_1
xhit3 0 tb3 0 0 vdd vdd hit_q3 sky130_fd_sc_hd__dfxtp_1
xhit4 0 tb4 0 0 vdd vdd hit_q4 sky130_fd_sc_hd__dfxtp_1
xhit5 0 tb5 0 0 vdd vdd hit_q5 sky130_fd_sc_hd__dfxtp_1
xhit6 0 tb6 0 0 vdd vdd hit_q6 sky130_fd_sc_hd__dfxtp_1
xhit7 0 tb7 0 0 vdd vdd hit_q7 sky130_fd_sc_hd__dfxtp_1
xhit8 0 tb8 0 0 vdd vdd hit_q8 sky130_fd_sc_hd__dfxtp_1
cw_tb1 tb1 0 20f
cw_tb2 tb2 0 20f
cw_tb3 tb3 0 20f
cw_tb4 tb4 0 20f
cw_tb5 tb5 0 20f
cw_tb6 tb6 0 20f
cw_tb7 tb7 0 20f
cw_tb8 tb8 0 20f

* dummy selectors on taps 1 to 7, tap 8 goes to the real one
xds1 tb1 0 0 ph1 vdd 0 selector
xds2 tb2 0 0 ph2 vdd 0 selector
xds3 tb3 0 0 ph3 vdd 0 selector
xds4 tb4 0 0 ph4 vdd 0 selector
xds5 tb5 0 0 ph5 vdd 0 selector
xds6 tb6 0 0 ph6 vdd 0 selector
xds7 tb7 0 0 ph7 vdd 0 selector
cload_ph1 ph1 0 15f
cload_ph2 ph2 0 15f
cload_ph3 ph3 0 15f
cload_ph4 ph4 0 15f
cload_ph5 ph5 0 15f
cload_ph6 ph6 0 15f
cload_ph7 ph7 0 15f

* reference replica for the selector
xrb ref ref_buf vdd 0 tap_buffer
xhit_ref 0 ref_buf 0 0 vdd vdd hit_qr sky130_fd_sc_hd__dfxtp_1
cw_ref_buf ref_buf 0 20f

* correction circuit on every tap, selector held on the line
xcorr ref ref_buf tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tb8 0 ph0
+ hold early late ref_miss switched vdd 0 correction
cload_ph0 ph0 0 15f

.options method=trap

.control
set num_threads=1
let v_low = 0.3667*supply
let v_high = 0.6333*supply
let half = supply/2
let step = period/50
let dv = 0.02

* Follow the second reference edge tap by tap, because the first edge after
* the operating point can die in band 3, which would shift a count of tap 8
* edges by one period.

* sweep bands 0 to 2 at both thresholds
foreach band 0 1 2
  let bit1 = floor($band/2)
  let bit0 = $band - 2*bit1
  let level0 = bit0*supply
  let level1 = bit1*supply
  alter vb0 dc=$&level0
  alter vb1 dc=$&level1
  let tstop = 7n + 1.2n*$band
  foreach side 0 1
    if $side = 0
      set name = low
      alter vctrl dc=$&v_low
    else
      set name = high
      alter vctrl dc=$&v_high
    end
    echo "line: band $band at the $name threshold"
    tran $&step $&tstop
    meas tran t_in when v(ref)=$&half rise=2
    meas tran t1 when v(tap1)=$&half rise=1 td=$&t_in
    meas tran t2 when v(tap2)=$&half rise=1 td=$&t1
    meas tran t3 when v(tap3)=$&half rise=1 td=$&t2
    meas tran t4 when v(tap4)=$&half rise=1 td=$&t3
    meas tran t5 when v(tap5)=$&half rise=1 td=$&t4
    meas tran t6 when v(tap6)=$&half rise=1 td=$&t5
    meas tran t7 when v(tap7)=$&half rise=1 td=$&t6
    meas tran t8 when v(tap8)=$&half rise=1 td=$&t7
    let delay = (t8 - t_in)*1e9
    set delay$band$name = $&delay
    destroy all
  end
end

* Take band 3, the steepest, a step either side of each threshold. The mean
* of the pair stands for the delay at the threshold, the difference for the slope.
alter vb0 dc=$&supply
alter vb1 dc=$&supply
foreach side 0 1
  if $side = 0
    set name = low
    let vc = v_low
  else
    set name = high
    let vc = v_high
  end
  let vc_minus = vc - dv
  let vc_plus = vc + dv
  alter vctrl dc=$&vc_minus
  echo "line: band 3 below the $name threshold"
  tran $&step 11.5n
  meas tran t_in when v(ref)=$&half rise=2
  meas tran t1 when v(tap1)=$&half rise=1 td=$&t_in
  meas tran t2 when v(tap2)=$&half rise=1 td=$&t1
  meas tran t3 when v(tap3)=$&half rise=1 td=$&t2
  meas tran t4 when v(tap4)=$&half rise=1 td=$&t3
  meas tran t5 when v(tap5)=$&half rise=1 td=$&t4
  meas tran t6 when v(tap6)=$&half rise=1 td=$&t5
  meas tran t7 when v(tap7)=$&half rise=1 td=$&t6
  meas tran t8 when v(tap8)=$&half rise=1 td=$&t7
  let delay = (t8 - t_in)*1e9
  set delay_minus = $&delay
  let f8 = t8
  meas tran f8 when v(tap8)=$&half fall=1 td=$&t8
  let width = (f8 - t8)/period
  set width_minus = $&width
  destroy all
  alter vctrl dc=$&vc_plus
  echo "line: band 3 above the $name threshold"
  tran $&step 11.5n
  meas tran t_in when v(ref)=$&half rise=2
  meas tran t1 when v(tap1)=$&half rise=1 td=$&t_in
  meas tran t2 when v(tap2)=$&half rise=1 td=$&t1
  meas tran t3 when v(tap3)=$&half rise=1 td=$&t2
  meas tran t4 when v(tap4)=$&half rise=1 td=$&t3
  meas tran t5 when v(tap5)=$&half rise=1 td=$&t4
  meas tran t6 when v(tap6)=$&half rise=1 td=$&t5
  meas tran t7 when v(tap7)=$&half rise=1 td=$&t6
  meas tran t8 when v(tap8)=$&half rise=1 td=$&t7
  let delay_plus = (t8 - t_in)*1e9
  let f8 = t8
  meas tran f8 when v(tap8)=$&half fall=1 td=$&t8
  let width_plus = (f8 - t8)/period
  let width = $width_minus
  if width_plus lt width
    let width = width_plus
  end
  set width$name = $&width
  let delay = ($delay_minus + delay_plus)/2
  let gain = ($delay_minus - delay_plus)/(2*dv)
  set delay3$name = $&delay
  set gain$name = $&gain
  destroy all
end

* Search the stop voltage in band 3, from vctrl = 0 first. The edge passes
* if no stage holds it for half a period and it leaves tap 8 as a pulse of at
* least a quarter period. Measures s1 to s8 and stop_fall fail where it does
* not pass, and their start values then read as stopped.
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
  tran $&step 12n
  meas tran t_in when v(ref)=$&half rise=2
  let s1 = 1
  let s2 = 1
  let s3 = 1
  let s4 = 1
  let s5 = 1
  let s6 = 1
  let s7 = 1
  let s8 = 1
  let stop_fall = 0
  meas tran s1 when v(tap1)=$&half rise=1 td=$&t_in
  meas tran s2 when v(tap2)=$&half rise=1 td=$&s1
  meas tran s3 when v(tap3)=$&half rise=1 td=$&s2
  meas tran s4 when v(tap4)=$&half rise=1 td=$&s3
  meas tran s5 when v(tap5)=$&half rise=1 td=$&s4
  meas tran s6 when v(tap6)=$&half rise=1 td=$&s5
  meas tran s7 when v(tap7)=$&half rise=1 td=$&s6
  meas tran s8 when v(tap8)=$&half rise=1 td=$&s7
  meas tran stop_fall when v(tap8)=$&half fall=1 td=$&s8
  let stage_max = 0.5*period
  let passes = ((stop_fall - s8) gt 0.25*period) and ((s1 - t_in) lt stage_max)
  let passes = passes and ((s2 - s1) lt stage_max) and ((s3 - s2) lt stage_max)
  let passes = passes and ((s4 - s3) lt stage_max) and ((s5 - s4) lt stage_max)
  let passes = passes and ((s6 - s5) lt stage_max) and ((s7 - s6) lt stage_max)
  let passes = passes and ((s8 - s7) lt stage_max)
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

* power and bias at 500 MHz in band 1, mid window
alter vb0 dc=$&supply
alter vb1 dc=0
alter vctrl dc=$&half
alter @vref[pulse] = [ 0 $&supply 1n 100p 100p 0.9n 2n ]
echo "line: power at 500 MHz, band 1, vctrl = $&half V"
tran $&step 11n
meas tran line_current avg i(vline) from=5n to=11n
meas tran pbias_v avg v(pbias) from=5n to=11n
meas tran pbias_pp pp v(pbias) from=5n to=11n
meas tran nbias_v avg v(nbias) from=5n to=11n
meas tran mirror_current avg i(vnbias) from=5n to=11n

* figures
let low = vector(4)
let high = vector(4)
let low[0] = $delay0low
let low[1] = $delay1low
let low[2] = $delay2low
let low[3] = $delay3low
let high[0] = $delay0high
let high[1] = $delay1high
let high[2] = $delay2high
let high[3] = $delay3high
let overlap = vector(3)
let overlap[0] = 100*(low[0] - high[1])/(low[0] - high[0])
let overlap[1] = 100*(low[1] - high[2])/(low[1] - high[1])
let overlap[2] = 100*(low[2] - high[3])/(low[2] - high[2])
let period_min_ns = high[0]
let period_max_ns = low[3]
let overlap_pct = vecmin(overlap)
let stop_v = stop_high
let gain_low_ns_per_v = $gainlow
let gain_high_ns_per_v = $gainhigh
let power_mw = line_current*supply*1e3
let pbias_ripple_mv = pbias_pp*1e3
let nbias_ua = mirror_current/6*1e6
echo "period_min_ns = $&period_min_ns"
* A band 3 pulse that dies before tap 8 leaves no usable delay at the lower
* threshold, so period_max_ns is then left unprinted and the row fails.
let pulse_low_pct = 100*$widthlow
let pulse_high_pct = 100*$widthhigh
echo "pulse_low_pct = $&pulse_low_pct"
echo "pulse_high_pct = $&pulse_high_pct"
if pulse_low_pct gt 25
  echo "period_max_ns = $&period_max_ns"
else
  echo "line: band 3 passes no pulse at the lower threshold"
end
echo "overlap_pct = $&overlap_pct"
echo "stop_v = $&stop_v"
echo "gain_low_ns_per_v = $&gain_low_ns_per_v"
echo "gain_high_ns_per_v = $&gain_high_ns_per_v"
echo "delay_b0_low_ns = $delay0low"
echo "delay_b0_high_ns = $delay0high"
echo "delay_b1_low_ns = $delay1low"
echo "delay_b1_high_ns = $delay1high"
echo "delay_b2_low_ns = $delay2low"
echo "delay_b2_high_ns = $delay2high"
echo "delay_b3_low_ns = $delay3low"
echo "delay_b3_high_ns = $delay3high"
echo "power_mw = $&power_mw"
echo "pbias_v = $&pbias_v"
echo "pbias_ripple_mv = $&pbias_ripple_mv"
echo "nbias_v = $&nbias_v"
echo "nbias_ua = $&nbias_ua"
.endc
.end
