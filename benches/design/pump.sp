* Charge pump design deck

* Run from the repository root with LINE_CORNER naming a corner header (models, cells, .temp, .param vdd).
.include $LINE_CORNER

.include blocks/pump.spice
.param supply={vdd}
.csparam supply={supply}

vdd vdd 0 {supply}
vss vss 0 0

* reference diode as in the replica bias
iref vdd nbias 20u
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control inputs
* detector pulses as wide as its minimum, 40 ps edges: a pair at 1 ns, up alone at 4 ns, dn alone at 7 ns
.param width=350p edge=40p
.csparam width={width}
vup up_src 0 pwl(0 0 1n 0 {1n+edge} {supply} {1n+width} {supply} {1n+width+edge} 0
+ 4n 0 {4n+edge} {supply} {4n+width} {supply} {4n+width+edge} 0)
vdn dn_src 0 pwl(0 0 1n 0 {1n+edge} {supply} {1n+width} {supply} {1n+width+edge} 0
+ 7n 0 {7n+edge} {supply} {7n+width} {supply} {7n+width+edge} 0)
rup up_src up 50
rdn dn_src dn 50
vhold hold 0 0
vfreeze freeze 0 0
vpreset preset 0 0
vlow v_low 0 0
vhigh v_high 0 0

* steering packets as short as the low half of a 640 MHz period: four up from 12 ns,
* four down from 22 ns, then four up at 32 ns and four down at 42 ns with the
* clamps raised
vsteer_up steer_up_src 0 pulse(0 {supply} 13n 40p 40p 0.68n 2n 4)
vsteer_up2 steer_up_src2 0 pulse(0 {supply} 33n 40p 40p 0.68n 2n 4)
vsteer_dn steer_dn_src 0 pulse(0 {supply} 23n 40p 40p 0.68n 2n 4)
vsteer_dn2 steer_dn_src2 0 pulse(0 {supply} 43n 40p 40p 0.68n 2n 4)
bsteer_up steer_up_sum 0 v=v(steer_up_src) + v(steer_up_src2)
bsteer_dn steer_dn_sum 0 v=v(steer_dn_src) + v(steer_dn_src2)
rsteer_up steer_up_sum steer_up 1k
rsteer_dn steer_dn_sum steer_dn 1k
csteer_up steer_up 0 5f
csteer_dn steer_dn 0 5f
vclamp clamp 0 pwl(0 0 31n 0 31.1n {supply})

* vctrl held by a source, positive current charges vctrl
vctrl vctrl 0 0.9
* hold stays high through the steering runs, as it does while the selector passes the reference
xpump up dn hold_pin freeze preset clamp_low clamp_high nbias steer_up steer_dn vctrl vdd vss pump
vsteer_hold steer_hold 0 pwl(0 0 11n 0 11.1n {supply})
bhold_pin hold_pin 0 v=min(v(hold) + v(steer_hold), {supply})
bclamp_low clamp_low 0 v=min(v(v_low) + v(clamp), {supply})
bclamp_high clamp_high 0 v=min(v(v_high) + v(clamp), {supply})

.options method=trap trtol=1
* Use the sparse solver because KLU returned a 40 mA vctrl current from the
* 0.9 V operating points while every device on vctrl carried picoamps.
.options sparse

.control
set num_threads=1
echo "pump: charge of detector-width pulses at 0.9 V, then steering packets"
tran 2p 50n
meas tran q_pair integ i(vctrl) from=0.5n to=3.5n
meas tran q_up integ i(vctrl) from=3.5n to=6.5n
meas tran q_down integ i(vctrl) from=6.5n to=9.5n
meas tran dummy_low min v(xpump.dummy) from=3.5n to=6.5n
meas tran dummy_high max v(xpump.dummy) from=6.5n to=9.5n
let pair_fc = q_pair*1e15
let up_fc = q_up*1e15
let down_fc = q_down*1e15
let pair_ps = 1e12*q_pair/(0.5*(q_up - q_down)/width)
let dummy_dip_mv = (0.9 - dummy_low)*1e3
let dummy_rise_mv = (dummy_high - 0.9)*1e3
echo "pair_fc = $&pair_fc"
echo "up_fc = $&up_fc"
echo "down_fc = $&down_fc"
echo "pair_ps = $&pair_ps"
echo "dummy_dip_mv = $&dummy_dip_mv"
echo "dummy_rise_mv = $&dummy_rise_mv"

meas tran q_steer_up integ i(vctrl) from=12n to=21n
meas tran q_steer_dn integ i(vctrl) from=22n to=31n
meas tran q_clamped_up integ i(vctrl) from=32n to=41n
meas tran q_clamped_dn integ i(vctrl) from=42n to=50n
let steer_up_fc = q_steer_up*1e15/4
let steer_dn_fc = -q_steer_dn*1e15/4
let clamped_up_fc = q_clamped_up*1e15/4
let clamped_dn_fc = -q_clamped_dn*1e15/4
echo "steer_up_fc = $&steer_up_fc"
echo "steer_dn_fc = $&steer_dn_fc"
echo "clamped_up_fc = $&clamped_up_fc"
echo "clamped_dn_fc = $&clamped_dn_fc"

echo "pump: pulse pairs and steering packets at the clamp points"
let clamp_low_v = 0.5 + 0.2*($&supply - 1)
let clamp_high_v = 0.5 + 0.8*($&supply - 1)
set clamp_low_v = "$&clamp_low_v"
set clamp_high_v = "$&clamp_high_v"
set packets = ( $&steer_up_fc $&steer_dn_fc )
alter vctrl dc = $clamp_low_v
tran 2p 31n
meas tran q_up integ i(vctrl) from=12n to=21n
meas tran q_dn integ i(vctrl) from=22n to=31n
let up_fc = q_up*1e15/4
let dn_fc = -q_dn*1e15/4
meas tran q_pair_edge integ i(vctrl) from=0.5n to=3.5n
meas tran q_up_edge integ i(vctrl) from=3.5n to=6.5n
meas tran q_down_edge integ i(vctrl) from=6.5n to=9.5n
let pair_edge_ps = 1e12*q_pair_edge/(0.5*(q_up_edge - q_down_edge)/width)
echo "vctrl = $clamp_low_v"
echo "steer_up_low_fc = $&up_fc"
echo "steer_dn_low_fc = $&dn_fc"
echo "pair_low_ps = $&pair_edge_ps"
set packets = ( $packets $&up_fc $&dn_fc )
alter vctrl dc = $clamp_high_v
tran 2p 31n
meas tran q_up integ i(vctrl) from=12n to=21n
meas tran q_dn integ i(vctrl) from=22n to=31n
let up_fc = q_up*1e15/4
let dn_fc = -q_dn*1e15/4
meas tran q_pair_edge integ i(vctrl) from=0.5n to=3.5n
meas tran q_up_edge integ i(vctrl) from=3.5n to=6.5n
meas tran q_down_edge integ i(vctrl) from=6.5n to=9.5n
let pair_edge_ps = 1e12*q_pair_edge/(0.5*(q_up_edge - q_down_edge)/width)
echo "vctrl = $clamp_high_v"
echo "steer_up_high_fc = $&up_fc"
echo "steer_dn_high_fc = $&dn_fc"
echo "pair_high_ps = $&pair_edge_ps"
set packets = ( $packets $&up_fc $&dn_fc )
let packet_min_fc = 1e3
let packet_max_fc = 0
foreach packet $packets
  if $packet < packet_min_fc
    let packet_min_fc = $packet
  end
  if $packet > packet_max_fc
    let packet_max_fc = $packet
  end
end
echo "packet_min_fc = $&packet_min_fc"
echo "packet_max_fc = $&packet_max_fc"
alter vctrl dc = 0.9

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
