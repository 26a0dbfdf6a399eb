* Phase-frequency detector design deck
* Run from the repository root with LINE_CORNER naming a corner header (models, .temp, .param vdd).

.include $LINE_CORNER
.include blocks/pfd.spice
.include blocks/pump.spice
.param supply={vdd}
.param period=2n
.csparam supply={supply}
.csparam half={supply/2}

vdd vdd 0 {supply}
vdd_dut vdd_dut 0 {supply}
vss vss 0 0

* Reference edges at 1, 3, 5 ns and on, 100 ps edges through 50 ohm.
vref ref_src 0 pulse(0 {supply} 0.95n 100p 100p {period/2-100p} {period})
rref ref_src ref 50

* Feedback runs from the start, as the line does, offset from the reference by
* the delay set in each run below.
vtrain fb_src 0 pulse(0 {supply} 1.05n 100p 100p {period/2-100p} {period})
rfb fb_src fb 50

* start rises at 3.9 ns, so the ref edge at 5 ns arms; hold is high from 13.5 ns to 18.5 ns
vstart start 0 pwl(0 0 3.85n 0 3.95n {supply})
vhold hold 0 pwl(0 0 13.45n 0 13.55n {supply} 18.45n {supply} 18.55n 0)

* run state first, so the hold is a switchover that keeps the arming
vsel sel_enable 0 {supply}

xpfd ref fb start hold sel_enable up dn vdd_dut vss pfd

* pump as the load, with its bias
iref vdd nbias 20u
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vctrl vctrl 0 0.9
xpump up dn vss vss vss vss vss nbias vss vss vctrl vdd vss pump

.options method=trap trtol=1

.control
set num_threads=1
echo "pfd: start, arming and hold, feedback 100 ps late"
tran 2p 26n
meas tran start_up_max max v(up) from=0 to=3.9n
meas tran start_dn_max max v(dn) from=0 to=3.9n
meas tran arm_ref when v(ref)=$&half rise=3
meas tran arm_at when v(xpfd.armed)=$&half rise=1
meas tran first_up when v(up)=$&half rise=1
meas tran hold_up_max max v(up) from=14n to=18.5n
meas tran hold_dn_max max v(dn) from=14n to=18.5n
meas tran late_up trig v(up) val=$&half rise=6 targ v(up) val=$&half fall=6
meas tran late_dn trig v(dn) val=$&half rise=6 targ v(dn) val=$&half fall=6
meas tran resume_up trig v(up) val=$&half rise=5 targ v(up) val=$&half fall=5
meas tran hold_delay trig v(hold) val=$&half rise=1 targ v(xpfd.hold_b) val=$&half fall=1
meas tran supply_current avg i(vdd_dut) from=8n to=12n
let arm_delay_ps = (arm_at - arm_ref)*1e12
let first_up_ns = first_up*1e9
let late_up_ps = late_up*1e12
let late_dn_ps = late_dn*1e12
let resume_up_ps = resume_up*1e12
let hold_delay_ps = hold_delay*1e12
let power_uw = -supply_current*$&supply*1e6
echo "start_up_max = $&start_up_max"
echo "start_dn_max = $&start_dn_max"
echo "arm_delay_ps = $&arm_delay_ps"
echo "first_up_ns = $&first_up_ns"
echo "hold_up_max = $&hold_up_max"
echo "hold_dn_max = $&hold_dn_max"
echo "late_up_ps = $&late_up_ps"
echo "late_dn_ps = $&late_dn_ps"
echo "resume_up_ps = $&resume_up_ps"
echo "hold_delay_ps = $&hold_delay_ps"
echo "power_uw = $&power_uw"

echo "pfd: feedback 100 ps early"
alter @vtrain[pulse] = [ 0 $&supply 0.85n 100p 100p 900p 2n ]
tran 2p 14n
meas tran early_up trig v(up) val=$&half rise=4 targ v(up) val=$&half fall=4
meas tran early_dn trig v(dn) val=$&half rise=4 targ v(dn) val=$&half fall=4
let early_up_ps = early_up*1e12
let early_dn_ps = early_dn*1e12
echo "early_up_ps = $&early_up_ps"
echo "early_dn_ps = $&early_dn_ps"

echo "pfd: aligned inputs"
alter @vtrain[pulse] = [ 0 $&supply 0.95n 100p 100p 900p 2n ]
tran 2p 14n
meas tran min_up trig v(up) val=$&half rise=4 targ v(up) val=$&half fall=4
meas tran min_dn trig v(dn) val=$&half rise=4 targ v(dn) val=$&half fall=4
meas tran up_rise when v(up)=$&half rise=4
meas tran dn_rise when v(dn)=$&half rise=4
let min_up_ps = min_up*1e12
let min_dn_ps = min_dn*1e12
let skew_ps = (up_rise - dn_rise)*1e12
let min_pulse_ps = min_up_ps
if min_dn_ps < min_pulse_ps
  let min_pulse_ps = min_dn_ps
end
echo "min_up_ps = $&min_up_ps"
echo "min_dn_ps = $&min_dn_ps"
echo "min_pulse_ps = $&min_pulse_ps"
set min_pulse_ps = "$&min_pulse_ps"
echo "skew_ps = $&skew_ps"

echo "pfd: pump charge a cycle at feedback offsets of -20, -5, 5 and 20 ps"
* A dead zone shows as a smaller gain between the inner offsets than between
* the outer ones. Each run integrates three comparisons, at 9, 11 and 13 ns,
* and keeps its charge in a variable, because vectors die with their plot.
alter @vtrain[pulse] = [ 0 $&supply 0.930n 100p 100p 900p 2n ]
tran 2p 14.5n
meas tran q_early_outer integ i(vctrl) from=8.5n to=14.5n
set q_early_outer = "$&q_early_outer"
alter @vtrain[pulse] = [ 0 $&supply 0.945n 100p 100p 900p 2n ]
tran 2p 14.5n
meas tran q_early_inner integ i(vctrl) from=8.5n to=14.5n
set q_early_inner = "$&q_early_inner"
alter @vtrain[pulse] = [ 0 $&supply 0.955n 100p 100p 900p 2n ]
tran 2p 14.5n
meas tran q_late_inner integ i(vctrl) from=8.5n to=14.5n
set q_late_inner = "$&q_late_inner"
alter @vtrain[pulse] = [ 0 $&supply 0.970n 100p 100p 900p 2n ]
tran 2p 14.5n
meas tran q_late_outer integ i(vctrl) from=8.5n to=14.5n
set q_late_outer = "$&q_late_outer"
let inner_gain_ua = (($q_late_inner) - ($q_early_inner))/3/10e-12*1e6
let outer_gain_ua = (($q_late_outer) - ($q_early_outer))/3/40e-12*1e6
let zone_gain_ratio = inner_gain_ua/outer_gain_ua
echo "inner_gain_ua = $&inner_gain_ua"
echo "outer_gain_ua = $&outer_gain_ua"
echo "zone_gain_ratio = $&zone_gain_ratio"

echo "pfd: first comparison after start, feedback in lock, late, early and from a short line"
* The first ref edge after start arms at 5 ns, so the first comparison falls near 7 ns.
* A late feedback must give up, an early one or a short line dn.
alter @vtrain[pulse] = [ 0 $&supply 0.95n 100p 100p 900p 2n ]
tran 2p 9n
meas tran first_up_lock trig v(up) val=$&half rise=1 td=3.9n targ v(up) val=$&half fall=1 td=3.9n
meas tran first_dn_lock trig v(dn) val=$&half rise=1 td=3.9n targ v(dn) val=$&half fall=1 td=3.9n
let first_up_lock_ps = first_up_lock*1e12
let first_dn_lock_ps = first_dn_lock*1e12
set first_up_lock_ps = "$&first_up_lock_ps"
set first_dn_lock_ps = "$&first_dn_lock_ps"
echo "first_up_lock_ps = $first_up_lock_ps"
echo "first_dn_lock_ps = $first_dn_lock_ps"

alter @vtrain[pulse] = [ 0 $&supply 1.00n 100p 100p 900p 2n ]
tran 2p 9n
meas tran first_up_late50 trig v(up) val=$&half rise=1 td=3.9n targ v(up) val=$&half fall=1 td=3.9n
meas tran first_dn_late50 trig v(dn) val=$&half rise=1 td=3.9n targ v(dn) val=$&half fall=1 td=3.9n
let first_up_late50_ps = first_up_late50*1e12
let first_dn_late50_ps = first_dn_late50*1e12
set first_up_late50_ps = "$&first_up_late50_ps"
set first_dn_late50_ps = "$&first_dn_late50_ps"
echo "first_up_late50_ps = $first_up_late50_ps"
echo "first_dn_late50_ps = $first_dn_late50_ps"

alter @vtrain[pulse] = [ 0 $&supply 0.90n 100p 100p 900p 2n ]
tran 2p 9n
meas tran first_up_early50 trig v(up) val=$&half rise=1 td=3.9n targ v(up) val=$&half fall=1 td=3.9n
meas tran first_dn_early50 trig v(dn) val=$&half rise=1 td=3.9n targ v(dn) val=$&half fall=1 td=3.9n
let first_up_early50_ps = first_up_early50*1e12
let first_dn_early50_ps = first_dn_early50*1e12
set first_up_early50_ps = "$&first_up_early50_ps"
set first_dn_early50_ps = "$&first_dn_early50_ps"
echo "first_up_early50_ps = $first_up_early50_ps"
echo "first_dn_early50_ps = $first_dn_early50_ps"

alter @vtrain[pulse] = [ 0 $&supply 1.10n 100p 100p 900p 2n ]
tran 2p 9n
meas tran first_up_late150 trig v(up) val=$&half rise=1 td=3.9n targ v(up) val=$&half fall=1 td=3.9n
meas tran first_dn_late150 trig v(dn) val=$&half rise=1 td=3.9n targ v(dn) val=$&half fall=1 td=3.9n
let first_up_late150_ps = first_up_late150*1e12
let first_dn_late150_ps = first_dn_late150*1e12
set first_up_late150_ps = "$&first_up_late150_ps"
set first_dn_late150_ps = "$&first_dn_late150_ps"
echo "first_up_late150_ps = $first_up_late150_ps"
echo "first_dn_late150_ps = $first_dn_late150_ps"

alter @vtrain[pulse] = [ 0 $&supply 0.45n 100p 100p 900p 2n ]
tran 2p 9n
meas tran first_up_early500 trig v(up) val=$&half rise=1 td=3.9n targ v(up) val=$&half fall=1 td=3.9n
meas tran first_dn_early500 trig v(dn) val=$&half rise=1 td=3.9n targ v(dn) val=$&half fall=1 td=3.9n
let first_up_early500_ps = first_up_early500*1e12
let first_dn_early500_ps = first_dn_early500*1e12
set first_up_early500_ps = "$&first_up_early500_ps"
set first_dn_early500_ps = "$&first_dn_early500_ps"
echo "first_up_early500_ps = $first_up_early500_ps"
echo "first_dn_early500_ps = $first_dn_early500_ps"

alter @vtrain[pulse] = [ 0 $&supply 1.55n 100p 100p 900p 2n ]
tran 2p 9n
meas tran first_up_cold trig v(up) val=$&half rise=1 td=3.9n targ v(up) val=$&half fall=1 td=3.9n
meas tran first_dn_cold trig v(dn) val=$&half rise=1 td=3.9n targ v(dn) val=$&half fall=1 td=3.9n
let first_up_cold_ps = first_up_cold*1e12
let first_dn_cold_ps = first_dn_cold*1e12
set first_up_cold_ps = "$&first_up_cold_ps"
set first_dn_cold_ps = "$&first_dn_cold_ps"
echo "first_up_cold_ps = $first_up_cold_ps"
echo "first_dn_cold_ps = $first_dn_cold_ps"

echo "pfd: hold in the search, feedback from a 1.5 ns line"
* With sel_enable low the hold clears the arming, and the ref edge at 19 ns arms
* again. The first comparison must then be dn from the fb edge at 20.5 ns until
* the ref edge at 21 ns, not up from 19 ns until that fb edge.
alter vsel dc = 0
alter @vtrain[pulse] = [ 0 $&supply 0.45n 100p 100p 900p 2n ]
tran 2p 23n
meas tran search_rearm when v(xpfd.armed)=$&half rise=1 td=18.5n
meas tran search_up trig v(up) val=$&half rise=1 td=18.5n targ v(up) val=$&half fall=1 td=18.5n
meas tran search_dn trig v(dn) val=$&half rise=1 td=18.5n targ v(dn) val=$&half fall=1 td=18.5n
meas tran search_dn_at when v(dn)=$&half rise=1 td=18.5n
let search_rearm_ns = search_rearm*1e9
let search_up_ps = search_up*1e12
let search_dn_ps = search_dn*1e12
let search_dn_at_ns = search_dn_at*1e9
echo "search_rearm_ns = $&search_rearm_ns"
echo "search_up_ps = $&search_up_ps"
echo "search_dn_ps = $&search_dn_ps"
echo "search_dn_at_ns = $&search_dn_at_ns"

* the widest pulse of the first comparison from lock, less the minimum pulse
let start_kick_ps = $first_up_lock_ps - $min_pulse_ps
if $first_dn_lock_ps - $min_pulse_ps > start_kick_ps
  let start_kick_ps = $first_dn_lock_ps - $min_pulse_ps
end
echo "start_kick_ps = $&start_kick_ps"
.endc
.end
