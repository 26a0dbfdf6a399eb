* Divide-by-eight design deck
* Run from the repository root with LINE_CORNER naming a corner header (models, standard cells, .temp, .param vdd).

.include $LINE_CORNER

.include blocks/ref_rx.spice
.include blocks/tspc_dff.spice
.include blocks/divider.spice
.param supply={vdd}
.param period=2n
.param release=20n
.csparam half={supply/2}

vdd vdd 0 {supply}
vdd_dut vdd_dut 0 {supply}
vss vss 0 0

* pad: 50 ohm source, 100 ps edges, 1 pF
vref src 0 pulse(0 {supply} 0.3n 100p 100p {period/2-100p} {period})
rsource src pad 50
cpad pad 0 1p

* receiver with the rest of its load
xrx pad clk vdd vss ref_rx
crx_load clk 0 50f

* reset from a logic buffer, released, then asserted again at a count of one or two
vreset reset_src 0 pwl(0 0 {release} 0 {release+50p} {supply} {release+41.5*period} {supply}
+ {release+41.5*period+50p} 0 {release+53.5*period} 0 {release+53.5*period+50p} {supply})
xreset_buf reset_src vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2

* divider under test
xdiv clk out rst_n vdd_dut vss divider

* bridge input and wire
cbridge out 0 5f
cw_out out 0 5f

.options method=trap trtol=1

.control
set num_threads=1

* run at 400, 500 and 700 MHz
foreach clock_period 2.5e-9 2e-9 1.4286e-9
  * Clear the results first, because a failed measure keeps its old value.
  let t_first = -1
  let t_rise1 = -1
  let t_rise3 = -1
  let t_fall1 = -1
  let supply_current = 0

  alterparam period=$clock_period
  reset
  let stop = 20e-9 + 64*$clock_period
  tran 10p $&stop

  * measure period, duty cycle, release delay, reset and supply current
  let release = 20e-9
  let t0 = release + 8*$clock_period
  let t1 = release + 40*$clock_period
  let reset_start = release + 41.5*$clock_period
  meas tran t_first trig v(rst_n) val=$&half rise=1 targ v(out) val=$&half rise=1 from=$&release
  meas tran t_rise1 when v(out)=$&half rise=1 from=$&t0
  meas tran t_rise3 when v(out)=$&half rise=3 from=$&t0
  meas tran t_fall1 when v(out)=$&half fall=1 from=t_rise1
  let t_cleared = reset_start + 9*$clock_period
  let t_released = reset_start + 11.5*$clock_period
  meas tran out_during_reset max v(out) from=$&t_cleared to=$&t_released
  meas tran q1_during_reset max v(xdiv.q1) from=$&t_cleared to=$&t_released
  meas tran q2_during_reset max v(xdiv.q2) from=$&t_cleared to=$&t_released
  meas tran supply_current avg i(vdd_dut) from=$&t0 to=$&t1

  * convert and print
  let clock_mhz = 1e-6/$clock_period
  let out_period_ns = (t_rise3 - t_rise1)/2*1e9
  let out_duty_pct = 100*(t_fall1 - t_rise1)/(t_rise3 - t_rise1)*2
  let release_to_out_ns = t_first*1e9
  let reset_clears = (out_during_reset lt 0.6*$&half) and (q1_during_reset lt 0.6*$&half) and (q2_during_reset lt 0.6*$&half)
  let power_uw = -supply_current*2*$&half*1e6
  print clock_mhz out_period_ns out_duty_pct release_to_out_ns reset_clears power_uw
end
.endc
.end
