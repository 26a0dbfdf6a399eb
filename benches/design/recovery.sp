* Strike recovery on the whole loop, started in lock
* Run from the repository root with LINE_CORNER naming a corner header (models,
* cells, .temp, .param vdd). Give the strapped band and the lock vctrl of that
* corner with -D band=N -D lock=V (the strike_early bench prints both); the
* defaults are those of tt.

.include $LINE_CORNER
.include blocks/ref_rx.spice
.include blocks/pfd.spice
.include blocks/pfd_load.spice
.include blocks/pump.spice
.include blocks/filter.spice
.include blocks/window_comparator.spice
.include blocks/ref_detect.spice
.include blocks/delay_stage.spice
.include blocks/replica_bias.spice
.include blocks/tap_buffer.spice
.include blocks/tspc_dff.spice
.include blocks/selector.spice
.include blocks/step_detect.spice
.include blocks/line_gate.spice
.include blocks/delay_line.spice
.include blocks/divider.spice
.include blocks/correction.spice
.include blocks/llatik.spice

.param period=2n
.param vctrl_start=0.8683
.param band1=1 band0=0
.csparam supply={vdd}
.csparam half={vdd/2}
.csparam period={period}

vdd vdd 0 {vdd}

* reference through the pad
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref ref_source ref_in 50
cpad ref_in 0 1p

* logic outputs held as in lock: band strapped, no preset, detector started,
* sel_enable from 20 ns; each passes the top level's kit buffer
vband1 band1_in 0 {band1*vdd}
vband0 band0_in 0 {band0*vdd}
vpreset preset_in 0 0
vstart start_in 0 {vdd}
vfreeze freeze_in 0 0
vsel_enable sel_enable_in 0 pwl(0 0 20n 0 20.1n {vdd})
vrst rst_n 0 0

xdut ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div rst_n
+ band0_in band1_in preset_in start_in freeze_in sel_enable_in
+ v_low v_high s_low s_high present early late hold ref_miss switched vdd 0 llatik

* logic inputs as the bridges load them
cl_early early 0 2f
cl_late late 0 2f
cl_hold hold 0 2f
cl_ref_miss ref_miss 0 2f
cl_switched switched 0 2f

* 1 pC strikes, 10 ps / 200 ps: stage 7 pulled up at 30 ns, stage 8 up at
* 40.5 ns and down at 50.25 ns, then the filter up at 60 ns and down at 130 ns
.param amplitude={1p/190p}
istrike1 0 xdut.xline.x7.mid exp(0 {amplitude} 30n 10p 30n 200p)
istrike2 0 xdut.xline.x8.mid exp(0 {amplitude} 40.5n 10p 40.5n 200p)
istrike3 xdut.xline.x8.mid 0 exp(0 {amplitude} 50.25n 10p 50.25n 200p)
istrike4 0 xdut.vctrl exp(0 {amplitude} 60n 10p 60n 200p)
istrike5 xdut.vctrl 0 exp(0 {amplitude} 130n 10p 130n 200p)

.ic v(xdut.vctrl)={vctrl_start}
* start with the line gate open, as in lock
.ic v(xdut.xgate.xsample.a_634_159#)={vdd} v(xdut.xgate.xretime.a_634_159#)={vdd}
.options method=trap trtol=1
.tran 10p 200n 0 40p

.control
set num_threads=1
if $?band
  let b1 = floor($band/2)
  let b0 = $band - 2*b1
  alterparam band1 = $&b1
  alterparam band0 = $&b0
end
if $?lock
  alterparam vctrl_start = $lock
end
if $?band or $?lock
  reset
end
echo "recovery: strikes on stage 8 and on the filter"
run

* ph0 and reference edges, pulse widths and selector moves in each window
* One pass over the run; window k runs from the k-th start to the next.
let ph0 = v(ph0)
let ref = v(xdut.pfd_ref)
let sel = v(xdut.xcorr.use_ref)
let t = time
let n = length(t)
let starts = vector(7)
let starts[0] = 24n
let starts[1] = 30n
let starts[2] = 40.5n
let starts[3] = 50.25n
let starts[4] = 60n
let starts[5] = 130n
let starts[6] = 200n
let min_high = vector(6) * 0 + 1
let min_low = vector(6) * 0 + 1
let ph0_edges = vector(6) * 0
let ref_edges = vector(6) * 0
let moves = vector(6) * 0
let back = vector(6) * 0
let w = -1
let last = 0
let i = 1
while i < n
  if w < 5
    if t[i] >= starts[w + 1]
      let w = w + 1
      let last = 0
    end
  end
  if w >= 0
    let a = ph0[i - 1] - $&half
    let b = ph0[i] - $&half
    if a * b < 0
      let tc = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)
      if last > 0
        if b > 0
          let min_low[w] = min(min_low[w], tc - last)
        else
          let min_high[w] = min(min_high[w], tc - last)
        end
      end
      if b > 0
        let ph0_edges[w] = ph0_edges[w] + 1
      end
      let last = tc
    end
    let a = ref[i - 1] - $&half
    let b = ref[i] - $&half
    if a * b < 0
      if b > 0
        let ref_edges[w] = ref_edges[w] + 1
      end
    end
    let a = sel[i - 1] - $&half
    let b = sel[i] - $&half
    if a * b < 0
      if b > 0
        let moves[w] = moves[w] + 1
      else
        let back[w] = t[i] - starts[w]
      end
    end
  end
  let i = i + 1
end
let high_pct = 100 * min_high / $&period
let low_pct = 100 * min_low / $&period
let back_ns = back * 1e9
echo "windows from 24, 30, 40.5, 50.25, 60 and 130 ns"
print high_pct low_pct
print ph0_edges ref_edges
print moves back_ns

echo "recovery: control voltage and steering"
meas tran vctrl_before find v(xdut.vctrl) at=59n
meas tran vctrl_peak max v(xdut.vctrl) from=60n to=62n
meas tran vctrl_back find v(xdut.vctrl) at=129n
meas tran vctrl_low min v(xdut.vctrl) from=130n to=132n
meas tran vctrl_end find v(xdut.vctrl) at=199n
meas tran step_rise when v(xdut.step)=$&half rise=1 td=60n
meas tran sel_rise when v(xdut.xcorr.use_ref)=$&half rise=1 td=60n
meas tran step_rise_down when v(xdut.step)=$&half rise=1 td=130n
meas tran sel_rise_down when v(xdut.xcorr.use_ref)=$&half rise=1 td=130n
meas tran packets_down integ v(xdut.steer_dn) from=60n to=130n
meas tran packets_up integ v(xdut.steer_up) from=130n to=200n
meas tran ref_miss_max max v(ref_miss) from=20n to=200n
meas tran supply_ua avg i(vdd) from=22n to=28n
let step_delay_up_ps = (step_rise - 60n) * 1e12
let select_delay_up_ps = (sel_rise - 60n) * 1e12
let step_delay_down_ps = (step_rise_down - 130n) * 1e12
let select_delay_down_ps = (sel_rise_down - 130n) * 1e12
let up_jump_mv = (vctrl_peak - vctrl_before) * 1e3
let down_jump_mv = (vctrl_back - vctrl_low) * 1e3
let power_mw = -supply_ua * $&supply * 1e3
print step_delay_up_ps select_delay_up_ps step_delay_down_ps select_delay_down_ps
print up_jump_mv down_jump_mv vctrl_before vctrl_back vctrl_end ref_miss_max power_mw
.endc
.end
