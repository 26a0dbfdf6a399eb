* Correction circuit design deck

* Run from the repository root with LINE_CORNER naming a corner header (models, cells, .temp, .param vdd).
.include $LINE_CORNER
.include blocks/tspc_dff.spice
.include blocks/selector.spice
.include blocks/ref_detect.spice
.include blocks/correction.spice

* rshunt, and the 1k in series with sel_enable, avoid time-step stalls under trap
.options method=trap rshunt=1e12 trtol=1
.csparam supply={vdd}
.csparam half={vdd/2}
.param period=2n skew=0 stage={(period + skew) / 8} enable={vdd}

* supplies, the block on its own for the power figure
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* reference, stopped low for ten periods from 95.8 ns and high from 196.2 ns
vref_pulse ref_pulse 0 pulse(0 {vdd} 0.2n 100p 100p {period / 2 - 100p} {period})
vref_gate ref_gate 0 pwl(0 1 95.8n 1 95.81n 0 115.8n 0 115.81n 1)
vref_stuck ref_stuck 0 pwl(0 0 196.2n 0 196.3n {vdd} 216.2n {vdd} 216.3n 0)
bref ref_src 0 v=max(v(ref_pulse) * v(ref_gate), v(ref_stuck))
rref ref_src ref 50

* the line stops at 8 ns when stop is 1 (low) or 2 (high), for the window runs
.param stop=0
vstop_low stop_low 0 pwl(0 1 8n 1 8.1n {stop == 1 ? 0 : 1})
vstop_high stop_high 0 pwl(0 0 8n 0 8.1n {stop == 2 ? vdd : 0})
bline_in line_in 0 v=max(v(ref_src) * v(stop_low), v(stop_high))

* ideal line, one transmission line a stage
* Faults are applied at tap 6 and travel on to taps 7 and 8 like a real gap.
t1 line_in 0 s1p 0 z0=50 td={stage}
rt1 s1p 0 50
e1 s1 0 s1p 0 1
t2 s1 0 s2p 0 z0=50 td={stage}
rt2 s2p 0 50
e2 s2 0 s2p 0 1
t3 s2 0 s3p 0 z0=50 td={stage}
rt3 s3p 0 50
e3 s3 0 s3p 0 1
t4 s3 0 s4p 0 z0=50 td={stage}
rt4 s4p 0 50
e4 s4 0 s4p 0 1
t5 s4 0 s5p 0 z0=50 td={stage}
rt5 s5p 0 50
e5 s5 0 s5p 0 1
t6 s5 0 s6p 0 z0=50 td={stage}
rt6 s6p 0 50
t7 s6 0 s7p 0 z0=50 td={stage}
rt7 s7p 0 50
e7 s7 0 s7p 0 1
t8 s7 0 s8p 0 z0=50 td={stage}
rt8 s8p 0 50

* faults at tap 6: a missing pulse at 25.75 ns, an extra pulse at 50.9 ns and a
* pulse cut short after its middle at 74.35 ns
vmask mask 0 pwl(0 0 25.1n 0 25.2n {vdd} 27.0n {vdd} 27.1n 0 74.3n 0 74.4n {vdd} 75.2n {vdd} 75.3n 0)
vextra extra 0 pwl(0 0 50.85n 0 50.95n {vdd} 51.35n {vdd} 51.45n 0)
bfault s6 0 v=max(v(s6p) * (1 - v(mask) / {vdd}), v(extra))

* a missing pulse at tap 8 alone at 150.2 ns, as from a strike in stage 8
vmask8 mask8 0 pwl(0 0 150.0n 0 150.1n {vdd} 151.3n {vdd} 151.4n 0)
bfault8 s8 0 v=v(s8p) * (1 - v(mask8) / {vdd})

* taps through 50 ohm, each with a tap buffer input
rtap1 s1 tap1 50
rtap2 s2 tap2 50
rtap3 s3 tap3 50
rtap4 s4 tap4 50
rtap5 s5 tap5 50
rtap6 s6 tap6 50
rtap7 s7 tap7 50
rtap8 s8 tap8 50
xtb1 tap1 0 0 vdd vdd tb1 sky130_fd_sc_hd__inv_2
xtb2 tap2 0 0 vdd vdd tb2 sky130_fd_sc_hd__inv_2
xtb3 tap3 0 0 vdd vdd tb3 sky130_fd_sc_hd__inv_2
xtb4 tap4 0 0 vdd vdd tb4 sky130_fd_sc_hd__inv_2
xtb5 tap5 0 0 vdd vdd tb5 sky130_fd_sc_hd__inv_2
xtb6 tap6 0 0 vdd vdd tb6 sky130_fd_sc_hd__inv_2
xtb7 tap7 0 0 vdd vdd tb7 sky130_fd_sc_hd__inv_2
xtb8 tap8 0 0 vdd vdd tb8 sky130_fd_sc_hd__inv_2
xtbr ref 0 0 vdd vdd tbr sky130_fd_sc_hd__inv_2

* tap buffer stand-ins for line and ref_buf, each with its hit register and wire
xtb8o tb8 0 0 vdd vdd line sky130_fd_sc_hd__inv_4
xhit8 ref_pulse line 0 0 vdd vdd hit8 sky130_fd_sc_hd__dfxtp_1
cw_line line 0 20f
xtbro tbr 0 0 vdd vdd ref_buf sky130_fd_sc_hd__inv_4
xhitr ref_pulse ref_buf 0 0 vdd vdd hitr sky130_fd_sc_hd__dfxtp_1
cw_ref_buf ref_buf 0 20f

* sel_enable from the logic through its buffer, dropped after each loss of the
* reference and raised again at 125 ns
vse se_drive 0 pwl(0 0 8n 0 8.1n {enable} 97.5n {enable} 97.6n 0 125n 0 125.1n {enable} 202n {enable} 202.1n 0)
rse se_drive se_src 1k
xbse se_src 0 0 vdd vdd sel_enable sky130_fd_sc_hd__buf_2

* block under test and its loads
* control step from 170 to 180 ns, as the step detector gives it
vstep step_drive 0 pwl(0 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0)
rstep step_drive step 1k
cw_step step 0 10f

xcorr ref ref_buf tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 line sel_enable step out
+ hold early late ref_miss switched steer_up steer_dn vddc 0 correction
cout out 0 15f
chold hold 0 10f
cearly early 0 5f
clate late 0 5f
cref_miss ref_miss 0 5f
cswitched switched 0 5f
csteer_up steer_up 0 10f
csteer_dn steer_dn 0 10f

.control
set num_threads=1
echo "correction: main run, faults at tap 6 and 8, a control step and two lost references"
tran 5p 225n 0 40p

echo "correction: lock, no fault"
meas tran gap_lock_max_v max v(xcorr.gap) from=10n to=24n
meas tran use_ref_lock_max_v max v(xcorr.use_ref) from=10n to=24n
meas tran hold_lock_max_v max v(hold) from=10n to=24n
meas tran early_lock_v find v(early) at=24n
meas tran late_lock_v find v(late) at=24n
meas tran supply_ua avg i(vddc) from=12n to=24n
let power_mw = -$&supply * supply_ua * 1e3
print power_mw

echo "correction: missing pulse at tap 6"
meas tran set1 when v(xcorr.use_ref)=$&half rise=1 td=24n
meas tran clock1 when v(xcorr.ib3)=$&half rise=1 td=25.8n
meas tran edge1 when v(ref_buf)=$&half rise=1 td=26n
meas tran clear1 when v(xcorr.use_ref)=$&half fall=1 td=26n
let gap_latency_missing_ps = (set1 - clock1) * 1e12
let switch_margin_ps = (edge1 - set1) * 1e12
let return_missing_periods = (clear1 - set1) / 2n
print gap_latency_missing_ps switch_margin_ps return_missing_periods

echo "correction: extra pulse at tap 6"
meas tran set2 when v(xcorr.use_ref)=$&half rise=1 td=48n
meas tran clock2 when v(tap6)=$&half rise=1 td=50.8n
meas tran edge2 when v(line)=$&half rise=1 td=51.3n
meas tran clear2 when v(xcorr.use_ref)=$&half fall=1 td=51n
let gap_latency_extra_ps = (set2 - clock2) * 1e12
let switch_margin_extra_ps = (edge2 - set2) * 1e12
let return_extra_periods = (clear2 - set2) / 2n
print gap_latency_extra_ps switch_margin_extra_ps return_extra_periods

echo "correction: pulse cut short at tap 6"
meas tran set3 when v(xcorr.use_ref)=$&half rise=1 td=72n
meas tran clock3 when v(xcorr.ib6)=$&half rise=1 td=74.3n
meas tran edge3 when v(line)=$&half fall=1 td=74.6n
meas tran clear3 when v(xcorr.use_ref)=$&half fall=1 td=75n
let gap_latency_cut_ps = (set3 - clock3) * 1e12
let switch_margin_cut_ps = (edge3 - set3) * 1e12
let return_cut_periods = (clear3 - set3) / 2n
print gap_latency_cut_ps switch_margin_cut_ps return_cut_periods

echo "correction: reference lost low"
* The draining line reads as a gap, so the selector may move, but only once
* line and ref_buf are both low. The last ph0 pulse stays whole.
meas tran fb_alone when v(out)=$&half rise=1 td=96.2n
meas tran hold_rise when v(hold)=$&half rise=1 td=96.2n
meas tran last_fall when v(out)=$&half fall=1 td=96.6n
meas tran line_fall when v(line)=$&half fall=1 td=96.6n
meas tran out_loss_max_v max v(out) from=97.5n to=115n
let hold_after_fb_ps = (hold_rise - fb_alone) * 1e12
let last_pulse_pct = 100 * (last_fall - fb_alone) / 2n
let last_pulse_cut_ps = (line_fall - last_fall) * 1e12
print hold_after_fb_ps last_pulse_pct last_pulse_cut_ps out_loss_max_v

echo "correction: missing pulse at tap 8"
* The reference is high when the gap is found, so the switch waits for its
* falling edge and ph0 loses the pulse whole.
meas tran set8 when v(xcorr.use_ref)=$&half rise=1 td=148n
meas tran ref_fall8 when v(ref_buf)=$&half fall=1 td=151n
meas tran out_max8_v max v(out) from=150.3n to=151.9n
meas tran hold8_v find v(hold) at=151n
let switch_after_ref_fall_ps = (set8 - ref_fall8) * 1e12
print switch_after_ref_fall_ps out_max8_v hold8_v

echo "correction: control step"
meas tran set_step when v(xcorr.use_ref)=$&half rise=1 td=170n
meas tran clear_step when v(xcorr.use_ref)=$&half fall=1 td=171n
meas tran hold_step_v min v(hold) from=171n to=179n
meas tran steer_step_v max v(steer_up) from=170n to=190n
let step_latency_ps = (set_step - 170.05n) * 1e12
let step_return_ns = (clear_step - 180.05n) * 1e9
print step_latency_ps step_return_ns hold_step_v steer_step_v

echo "correction: reference lost high"
* gone reads only a reference stuck low, so this case is left to the
* activity detector and sel_enable
meas tran use_ref_high_max_v max v(xcorr.use_ref) from=196n to=202n
meas tran hold_high_v find v(hold) at=199n
print use_ref_high_max_v hold_high_v

echo "correction: switchover count"
meas tran sw0 find v(switched) at=20n
meas tran sw1 find v(switched) at=40n
meas tran sw2 find v(switched) at=65n
meas tran sw3 find v(switched) at=90n
meas tran sw4 find v(switched) at=140n
meas tran sw5 find v(switched) at=165n
meas tran sw6 find v(switched) at=192n
let toggles = abs(sw1 - sw0) / $&supply + abs(sw2 - sw1) / $&supply + abs(sw3 - sw2) / $&supply
let toggles = toggles + abs(sw5 - sw4) / $&supply + abs(sw6 - sw5) / $&supply
print toggles

echo "correction: shortest out pulse"
linearize v(out)
let vout = v(out)
let t = time
let n = length(t)
let i = 1
let last = 0
let min_high = 1
let min_low = 1
let min_high_at = 0
let min_low_at = 0
while i < n
  let a = vout[i - 1] - $&half
  let b = vout[i] - $&half
  if a * b < 0
    let tc = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)
    if last > 10n
      let width = tc - last
      if b > 0
        if width < min_low
          let min_low = width
          let min_low_at = tc
        end
      else
        if width < min_high
          let min_high = width
          let min_high_at = tc
        end
      end
    end
    let last = tc
  end
  let i = i + 1
end
let min_out_pulse_pct = 100 * min(min_high, min_low) / 2n
let min_high_pulse_pct = 100 * min_high / 2n
let min_high_at_ns = min_high_at * 1e9
let min_low_at_ns = min_low_at * 1e9
print min_out_pulse_pct min_high_pulse_pct min_high_at_ns min_low_at_ns

echo "correction: lock window, tap 8 moved against ref"
foreach shift -150p -50p 50p 150p
  alterparam skew=$shift
  reset
  tran 5p 8n 0 40p
  meas tran early_v find v(early) at=7.9n
  meas tran late_v find v(late) at=7.9n
  echo "tap 8 shift $shift"
  print early_v late_v
end

echo "correction: line displaced by 0.3 of a period, sel_enable high"
* The selector moves to the reference, ref_miss stays low, and the steering
* packets push the line back, down for an early line and up for a late one.
foreach shift -600p 600p
  alterparam skew=$shift
  reset
  tran 5p 20n 0 40p
  meas tran use_ref_v find v(xcorr.use_ref) at=19.9n
  meas tran ref_miss_v max v(ref_miss) from=8n to=20n
  meas tran up_packets integ v(steer_up) from=12n to=20n
  meas tran down_packets integ v(steer_dn) from=12n to=20n
  let up_packets = up_packets / ($&supply * 1n)
  let down_packets = down_packets / ($&supply * 1n)
  echo "tap 8 shift $shift"
  print use_ref_v ref_miss_v up_packets down_packets
end
alterparam skew=0

echo "correction: line stopped at 8 ns, low then high"
* A stopped line reads late whichever level it stops at, once the timers run
* out some 30 ns later.
foreach level 1 2
  alterparam stop=$level
  reset
  tran 10p 60n 0 40p
  meas tran early_v find v(early) at=59.9n
  meas tran late_v find v(late) at=59.9n
  meas tran stopped_at when v(xcorr.stopped)=$&half rise=1
  let stopped_after_ns = (stopped_at - 8n) * 1e9
  echo "line stopped, level $level"
  print early_v late_v stopped_after_ns
end
alterparam stop=0

echo "correction: line locked at twice the period, sel_enable low"
alterparam skew=2n
alterparam enable=0
reset
* Trap stalls the time step on this waveform, so this run uses gear.
option method=gear
tran 5p 16n 0 40p
meas tran early_2t_v find v(early) at=15.9n
meas tran late_2t_v find v(late) at=15.9n
print early_2t_v late_2t_v
.endc
.end
