Llatik loop started in lock, with strikes
* benches/strike_bench.py fills in the includes, the strapped band, the
* period, the lock vctrl, the strikes, the run length and the saved nodes.
.include blocks/delay_line.spice
.include blocks/divider.spice
.include blocks/correction.spice
.include blocks/llatik.spice
.include benches/logic_harness.spice
.model logic d_cosim simulation="$ROOT/build/cosim/llatik_logic_cosim.so" delay=300p

.param period=2n
.param vctrl_start=0.88
.param strap1=0
.param strap0=1
* 1 pC in a 10 ps / 200 ps double exponential
.param charge=1p
.param amplitude={charge/190p}

vdd vdd 0 {vdd}

* reference through the pad
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref ref_source ref_in 50
cpad ref_in 0 1p

* Reset with the band strapped. The strapped start raises start on the third
* clk_div edge and locks after two samples, with no register write.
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

* strikes

.ic v(xdut.vctrl)={vctrl_start}
* Keep the default tolerances, because reltol=5e-3 let the operating point
* settle with nslow near 0 V and the slow bias nodes then took microseconds to recover.
.options method=trap trtol=1
.tran 10p 250n 0 40p

* save the written vectors alone
.save v(xdut.pfd_ref) v(ph0) v(xdut.vctrl) v(xdut.xcorr.use_ref) v(xdut.sel_enable) v(hold)
.save v(preset_in) v(freeze_in) v(ref_miss) v(xdut.tb8) v(xdut.start)

.control
set num_threads=1
run
let ref = v(xdut.pfd_ref)
let fb = v(ph0)
let vctrl = v(xdut.vctrl)
let sel = v(xdut.xcorr.use_ref)
let sel_enable = v(xdut.sel_enable)
let preset = v(preset_in)
let freeze = v(freeze_in)
let miss = v(ref_miss)
let tb8 = v(xdut.tb8)
let start = v(xdut.start)
set wr_singlescale
set wr_vecnames
wrdata strike.wr ref fb ph0 vctrl sel sel_enable hold preset freeze miss tb8 start
.endc
.end
