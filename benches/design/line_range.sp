* Delay line range and pulse width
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
xmirror nbias_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnbias vdd nbias_drain 0

vctrl vctrl 0 0.9
vb0 b0 0 0
vb1 b1 0 0

.options method=trap trtol=1

.control
set num_threads=1
let half = supply/2
let v_low = supply*11/30
let v_high = supply*19/30

* sweep the bands at four control voltages
foreach band 0 1 2 3
  let bit1 = floor($band/2)
  let bit0 = $band - 2*bit1
  let level0 = bit0*supply
  let level1 = bit1*supply
  alter vb0 dc=$&level0
  alter vb1 dc=$&level1
  foreach point 3 2 1 0
    let vc = v_low - 0.23 + $point*0.115
    if $point = 3
      let vc = v_high
    end
    alter vctrl dc=$&vc
    let per = 2.5e-9
    let hi = per/2 - 100p
    alter @vref[pulse] = [ 0 $&supply 1n 100p 100p $&hi $&per ]
    tran 20p 22n
    meas tran t_in when v(t0)=$&half rise=2
    meas tran e1 when v(t1)=$&half rise=1 td=$&t_in
    meas tran e2 when v(t2)=$&half rise=1 td=$&e1
    meas tran e3 when v(t3)=$&half rise=1 td=$&e2
    meas tran e4 when v(t4)=$&half rise=1 td=$&e3
    meas tran e5 when v(t5)=$&half rise=1 td=$&e4
    meas tran e6 when v(t6)=$&half rise=1 td=$&e5
    meas tran e7 when v(t7)=$&half rise=1 td=$&e6
    meas tran e8 when v(t8)=$&half rise=1 td=$&e7
    let delay = (e8 - t_in)*1e9
    let from = 22n - 3.2*per
    meas tran r1 when v(t8)=$&half rise=1 td=$&from
    meas tran f1 when v(t8)=$&half fall=1 td=$&r1
    meas tran r2 when v(t8)=$&half rise=1 td=$&f1
    meas tran f2 when v(t8)=$&half fall=1 td=$&r2
    meas tran r3 when v(t8)=$&half rise=1 td=$&f2
    let w = vector(4)
    let w[0] = f1 - r1
    let w[1] = r2 - f1
    let w[2] = f2 - r2
    let w[3] = r3 - f2
    let pulse = 100*vecmin(w)/per
    meas tran i_line avg i(vline) from=12n to=22n
    meas tran pb avg v(pbias) from=12n to=22n
    meas tran ns avg v(nslow) from=12n to=22n
    let p_mw = i_line*supply*1e3
    echo "band $band vctrl $&vc delay_ns $&delay pulse_pct $&pulse power_mw $&p_mw pbias $&pb nslow $&ns"
    destroy all
  end
end
.endc
.end
