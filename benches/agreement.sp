Llatik reference period step at 500 MHz
* benches/agreement.py fills in the includes, the strapped band, the
* starting vctrl and the times, and steps the reference period in lock.
.include blocks/delay_line.spice
.include blocks/divider.spice
.include blocks/correction.spice
.include blocks/llatik.spice

.param period=2n
.param vctrl_start=0.86
.param strap1=1
.param strap0=0
.param start_at=2n
.param enable_at=20n
.param stop_at=80n

vdd vdd 0 {vdd}

* reference through the pad, 100 ps edges, period stepped once by alter
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref ref_source ref_in 50
cpad ref_in 0 1p

* logic outputs as the logic holds them in lock, through the top level's kit buffers
* The logic is left out, because its reset and lock count take some 100 ns
* before sel_enable rises. start rises before the first feedback edge and
* sel_enable a few periods before the step.
vrst rst_n 0 {vdd}
vband1 band1_in 0 {strap1*vdd}
vband0 band0_in 0 {strap0*vdd}
vpreset preset_in 0 0
vfreeze freeze_in 0 0
vstart start_in 0 pwl(0 0 {start_at} 0 {start_at+100p} {vdd})
vsel sel_enable_in 0 pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd})

xdut ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div rst_n
+ band0_in band1_in preset_in start_in freeze_in sel_enable_in
+ v_low v_high s_low s_high present early late hold ref_miss switched vdd 0 llatik

.ic v(xdut.vctrl)={vctrl_start}
* Keep the default tolerances, because reltol=5e-3 let the operating point
* settle with nslow near 0 V. Set trtol=1, the value ngspice takes in every
* deck that holds the logic, so the edges match the loop bench.
.options method=trap trtol=1
* The bench runs this deck in an interactive session, steps the period once
* the loop has held lock, and stops the run after the response, so the .tran
* end is only the longest run.
.tran 10p {stop_at} 0 40p

* save the written vectors alone
.save v(xdut.pfd_ref) v(ph0) v(xdut.vctrl) v(xdut.xcorr.use_ref) v(xdut.sel_enable) v(hold)
.save v(switched) v(start_in) v(ref_miss) v(early) v(late)

.end
