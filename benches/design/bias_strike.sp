* Strike on the shared line bias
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

* reference through the pad and the receiver
vref src 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref src pad 50
cpad pad 0 1p
xrx pad ref vdd 0 ref_rx

* line, bias and tap loads
xline ref t0 t1 t2 t3 t4 t5 t6 t7 t8 vctrl pbias nslow b0 b1 vdd 0 delay_line
xbias vctrl pbias nslow nbias vdd 0 replica_bias
xl0 t0 vdd 0 tap_load
xl1 t1 vdd 0 tap_load
xl2 t2 vdd 0 tap_load
xl3 t3 vdd 0 tap_load
xl4 t4 vdd 0 tap_load
xl5 t5 vdd 0 tap_load
xl6 t6 vdd 0 tap_load
xl7 t7 vdd 0 tap_load
xl8 t8 vdd 0 tap_load
xmirror nbias_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnbias vdd nbias_drain 0

* vctrl held at the lock point
vctrl vctrl 0 0.9
vb0 b0 0 0
vb1 b1 0 0

* 1 pC double exponential, 10 ps rise and 200 ps fall, moved onto a node by alter
istrike_up 0 pbias exp(0 0 20n 10p 20n 200p)
istrike_down pbias 0 exp(0 0 20n 10p 20n 200p)
istrike_up_nslow 0 nslow exp(0 0 20n 10p 20n 200p)
istrike_down_nslow nslow 0 exp(0 0 20n 10p 20n 200p)
* stage 4's own pbias behind its series resistor
istrike_up_local 0 xline.x4.pbias_local exp(0 0 20n 10p 20n 200p)
istrike_down_local xline.x4.pbias_local 0 exp(0 0 20n 10p 20n 200p)

.options method=trap trtol=1

.control
set num_threads=1
let half = supply/2
let per = period
let peak = 1e-12/(200e-12 - 10e-12)
let strike_at = 20e-9

* band 2 unless given with -D band=N (the line bench prints lock_band)
if $?band = 0
  set band = 2
end
let bit1 = floor($band/2)
let bit0 = $band - 2*bit1
let level0 = bit0*supply
let level1 = bit1*supply
alter vb0 dc=$&level0
alter vb1 dc=$&level1

* find the 500 MHz lock point by bisection on the line delay, following the
* edge through tap 4 because the line may hold more than one period
let v_lo = 0.5
let v_hi = supply - 0.5
let round = 0
while round < 8
  let trial = (v_lo + v_hi)/2
  alter vctrl dc=$&trial
  tran 20p 10n
  meas tran t_in when v(t0)=$&half rise=2
  meas tran t_mid when v(t4)=$&half rise=1 td=$&t_in
  meas tran t_out when v(t8)=$&half rise=1 td=$&t_mid
  let delay = t_out - t_in
  if delay gt per
    let v_lo = trial
  else
    let v_hi = trial
  end
  set v_lo = $&v_lo
  set v_hi = $&v_hi
  set round = $&round
  destroy all
  let v_lo = $v_lo
  let v_hi = $v_hi
  let round = $round + 1
end
let lock_v = (v_lo + v_hi)/2
alter vctrl dc=$&lock_v
echo "strike: lock point at vctrl = $&lock_v V"

* strike each node in each polarity, one at a time
foreach case 0 1 2 3 4 5 6
  alter @istrike_up[exp] = [ 0 0 20n 10p 20n 200p ]
  alter @istrike_down[exp] = [ 0 0 20n 10p 20n 200p ]
  alter @istrike_up_nslow[exp] = [ 0 0 20n 10p 20n 200p ]
  alter @istrike_down_nslow[exp] = [ 0 0 20n 10p 20n 200p ]
  alter @istrike_up_local[exp] = [ 0 0 20n 10p 20n 200p ]
  alter @istrike_down_local[exp] = [ 0 0 20n 10p 20n 200p ]
  if $case = 5
    alter @istrike_up_local[exp] = [ 0 $&peak 20n 10p 20n 200p ]
    set name = local_up
    set bad_name = strike_local_up_bad_pulses
    set narrow_name = strike_local_up_narrowest_pct
  end
  if $case = 6
    alter @istrike_down_local[exp] = [ 0 $&peak 20n 10p 20n 200p ]
    set name = local_down
    set bad_name = strike_local_down_bad_pulses
    set narrow_name = strike_local_down_narrowest_pct
  end
  if $case = 1
    alter @istrike_up[exp] = [ 0 $&peak 20n 10p 20n 200p ]
    set name = pbias_up
    set bad_name = strike_pbias_up_bad_pulses
    set narrow_name = strike_pbias_up_narrowest_pct
  end
  if $case = 2
    alter @istrike_down[exp] = [ 0 $&peak 20n 10p 20n 200p ]
    set name = pbias_down
    set bad_name = strike_pbias_down_bad_pulses
    set narrow_name = strike_pbias_down_narrowest_pct
  end
  if $case = 3
    alter @istrike_up_nslow[exp] = [ 0 $&peak 20n 10p 20n 200p ]
    set name = nslow_up
    set bad_name = strike_nslow_up_bad_pulses
    set narrow_name = strike_nslow_up_narrowest_pct
  end
  if $case = 4
    alter @istrike_down_nslow[exp] = [ 0 $&peak 20n 10p 20n 200p ]
    set name = nslow_down
    set bad_name = strike_nslow_down_bad_pulses
    set narrow_name = strike_nslow_down_narrowest_pct
  end
  if $case = 0
    set name = none
    set bad_name = strike_none_bad_pulses
    set narrow_name = strike_none_narrowest_pct
  end
  tran 10p 80n

  * Walk the tap-8 edges from two periods before the strike. An interval
  * under 40 % of the period is a cut pulse, and each extra period that an
  * interval spans is a lost pulse.
  let start = strike_at - 2*per
  let bad = 0
  let narrowest = 1
  let shift_max = 0
  let edge = 0
  meas tran t_prev when v(t8)=$&half cross=1 td=$&start
  while edge < 26
    let t_next = 0
    let after = t_prev + 1p
    meas tran t_next when v(t8)=$&half cross=1 td=$&after
    if t_next le t_prev
      let bad = bad + 1
      let edge = 26
    else
      let width = (t_next - t_prev)/per
      if width lt narrowest
        let narrowest = width
      end
      if width lt 0.4
        let bad = bad + 1
      end
      if width gt 0.9
        let bad = bad + floor(width + 0.1)
      end
      let t_prev = t_next
      let edge = edge + 1
    end
  end
  meas tran pbias_min min v(pbias) from=19n to=80n
  meas tran pbias_max max v(pbias) from=19n to=80n
  meas tran local_min min v(xline.x4.pbias_local) from=19n to=80n
  meas tran local_max max v(xline.x4.pbias_local) from=19n to=80n
  meas tran nslow_local_min min v(xline.x4.nslow_local) from=19n to=80n
  meas tran nslow_local_max max v(xline.x4.nslow_local) from=19n to=80n
  meas tran t_late when v(t8)=$&half rise=1 td=70n
  let narrowest_pct = 100*narrowest
  echo "$bad_name = $&bad"
  echo "$narrow_name = $&narrowest_pct"
  echo "strike: $name pbias $&pbias_min to $&pbias_max V, stage 4 pbias $&local_min to $&local_max V, nslow $&nslow_local_min to $&nslow_local_max V, tap-8 edge after 70 ns at $&t_late s"
  destroy all
end
.endc
.end
