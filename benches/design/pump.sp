* Charge pump design deck

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8

.include blocks/pump.spice
.param supply={vdd}
.csparam supply={supply}

vdd vdd 0 {supply}
vss vss 0 0

* reference diode as in the replica bias
iref vdd nbias 20u
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control inputs
* detector-like pulses, 150 ps wide with 40 ps edges: a pair at 1 ns, up alone at 4 ns, dn alone at 7 ns
vup up_src 0 pwl(0 0 1n 0 1.04n {supply} 1.15n {supply} 1.19n 0 4n 0 4.04n {supply} 4.15n {supply} 4.19n 0)
vdn dn_src 0 pwl(0 0 1n 0 1.04n {supply} 1.15n {supply} 1.19n 0 7n 0 7.04n {supply} 7.15n {supply} 7.19n 0)
rup up_src up 50
rdn dn_src dn 50
vhold hold 0 0
vfreeze freeze 0 0
vpreset preset 0 0
vlow v_low 0 0
vhigh v_high 0 0

* vctrl held by a source, positive current charges vctrl
vctrl vctrl 0 0.9
xpump up dn hold freeze preset v_low v_high nbias vctrl vdd vss pump

.options method=trap

.control
set num_threads=1
echo "pump: charge of 150 ps pulses at 0.9 V"
tran 2p 10n
meas tran q_pair integ i(vctrl) from=0.5n to=3.5n
meas tran q_up integ i(vctrl) from=3.5n to=6.5n
meas tran q_down integ i(vctrl) from=6.5n to=9.5n
meas tran dummy_low min v(xpump.dummy) from=3.5n to=6.5n
meas tran dummy_high max v(xpump.dummy) from=6.5n to=9.5n
let pair_fc = q_pair*1e15
let up_fc = q_up*1e15
let down_fc = q_down*1e15
let pair_ps = 1e12*q_pair/(0.5*(q_up - q_down)/150p)
let dummy_dip_mv = (0.9 - dummy_low)*1e3
let dummy_rise_mv = (dummy_high - 0.9)*1e3
echo "pair_fc = $&pair_fc"
echo "up_fc = $&up_fc"
echo "down_fc = $&down_fc"
echo "pair_ps = $&pair_ps"
echo "dummy_dip_mv = $&dummy_dip_mv"
echo "dummy_rise_mv = $&dummy_rise_mv"

echo "pump: currents at three control voltages"
set worst = 0
foreach level 0.66 0.9 1.14
  alter vctrl dc = $level
  alter vup dc = $&supply
  alter vdn dc = 0
  op
  let up_ua = i(vctrl)*1e6
  set up_ua = $&up_ua
  alter vup dc = 0
  alter vdn dc = $&supply
  op
  let down_ua = -i(vctrl)*1e6
  let mismatch = 200*($up_ua - down_ua)/($up_ua + down_ua)
  echo "vctrl = $level"
  echo "up_ua = $up_ua"
  echo "down_ua = $&down_ua"
  echo "mismatch = $&mismatch"
  if abs(mismatch) > abs($worst)
    set worst = $&mismatch
  end
end
echo "mismatch_pct = $worst"

echo "pump: blocking inputs at 0.9 V, up and dn both asserted"
alter vctrl dc = 0.9
alter vup dc = $&supply
alter vdn dc = $&supply
op
let both_na = i(vctrl)*1e9
let supply_ua = -i(vdd)*1e6
let power_uw = supply_ua*$&supply
echo "both_na = $&both_na"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
alter vhold dc = $&supply
op
let hold_na = i(vctrl)*1e9
echo "hold_na = $&hold_na"
alter vhold dc = 0
alter vfreeze dc = $&supply
op
let freeze_na = i(vctrl)*1e9
echo "freeze_na = $&freeze_na"
alter vfreeze dc = 0
alter vdn dc = 0
alter vhigh dc = $&supply
op
let clamp_up_na = i(vctrl)*1e9
echo "clamp_up_na = $&clamp_up_na"
alter vhigh dc = 0
alter vup dc = 0
alter vdn dc = $&supply
alter vlow dc = $&supply
op
let clamp_down_na = i(vctrl)*1e9
echo "clamp_down_na = $&clamp_down_na"
alter vlow dc = 0
alter vdn dc = 0
op
let idle_na = i(vctrl)*1e9
let dummy_offset_mv = (v(xpump.dummy) - v(vctrl))*1e3
echo "idle_na = $&idle_na"
echo "dummy_offset_mv = $&dummy_offset_mv"
alter vpreset dc = $&supply
op
let preset_ua = i(vctrl)*1e6
echo "preset_ua = $&preset_ua"
alter vpreset dc = 0

echo "pump: leakage into vctrl at 125 C, idle"
set temp = 125
op
let leak_hot_na = i(vctrl)*1e9
echo "leak_hot_na = $&leak_hot_na"
set temp = 27
.endc
.end
