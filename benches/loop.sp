Llatik closed loop at 500 MHz
* benches/loop_bench.py fills in the includes, the strapped band and the
* starting vctrl from its search.
.include blocks/delay_line.spice
.include blocks/divider.spice
.include blocks/correction.spice
.include blocks/llatik.spice
.include benches/logic_harness.spice
.model logic d_cosim simulation="$ROOT/build/cosim/llatik_logic_cosim.so" delay=300p

.param period=2n
.param vctrl_start=0.74
.param strap1=0
.param strap0=1

vdd vdd 0 {vdd}

* reference through the pad
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref ref_source ref_in 50
cpad ref_in 0 1p

* Reset with the band strapped, so the loop starts with no preset on the third
* clk_div edge.
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vstrap1 strap_band1 0 {strap1*vdd}
vstrap0 strap_band0 0 {strap0*vdd}
vstrap strap_override 0 {vdd}
vlow reg_low 0 0

xdut ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div rst_n
+ band0_in band1_in preset_in start_in freeze_in sel_enable_in
+ v_low v_high s_low s_high present early late hold ref_miss switched vdd 0 llatik

xlogic clk_div rst_n v_low v_high s_low s_high present early late hold ref_miss switched
+ strap_band1 strap_band0 strap_override reg_low reg_low reg_low
+ reg_low reg_low reg_low reg_low reg_low reg_low reg_low reg_low
+ band1_in band0_in preset_in start_in freeze_in sel_enable_in locked cal_fail vdd 0 logic_harness

.ic v(xdut.vctrl)={vctrl_start}
* Keep the default tolerances, because reltol=5e-3 let the operating point
* settle with nslow near 0 V and the slow bias nodes then took microseconds to recover.
.options method=trap trtol=1
* save the written vectors alone
.save v(xdut.pfd_ref) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.save v(xdut.vctrl) i(vdd) v(start_in) v(preset_in)
* The bench runs this deck in an interactive session and stops it once the loop
* has held lock for 300 ns, so the .tran end is only the longest run.
.tran 10p 1300n 0 40p
.end
