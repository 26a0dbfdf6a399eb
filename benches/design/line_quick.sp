* Delay line quick sweep
* Run from the repository root with LINE_CORNER naming a corner header (models, standard cells, .temp, .param vdd).

.include $LINE_CORNER
.include blocks/ref_rx.spice
.include blocks/tap_buffer.spice
.include blocks/delay_stage.spice
.include blocks/delay_line.spice
.include blocks/replica_bias.spice
.param period=2.5n
.csparam supply={vdd}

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

vctrl vctrl 0 0.9
vb0 b0 0 {vdd}
vb1 b1 0 0

.options method=trap trtol=1

.control
set num_threads=1
let half = supply/2

* sweep vctrl in band 1
foreach vc 0.66 0.78 0.9 1.02 1.14
  alter vctrl dc=$vc
  tran 50p 12n
  meas tran t_in when v(t0)=$&half rise=2
  meas tran t_rise when v(t8)=$&half rise=2
  meas tran t_in_fall when v(t0)=$&half fall=2
  meas tran t_fall when v(t8)=$&half fall=2
  meas tran line_current avg i(vline) from=5n to=10n
  let rise_ns = (t_rise - t_in)*1e9
  let fall_ns = (t_fall - t_in_fall)*1e9
  let power_mw = line_current*supply*1e3
  echo "vctrl $vc V: rise $&rise_ns ns, fall $&fall_ns ns, $&power_mw mW"
  destroy all
end
.endc
.end
