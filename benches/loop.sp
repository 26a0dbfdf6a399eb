Llatik closed loop at 500 MHz
.include blocks/delay_line.spice
.include blocks/divider.spice
.include blocks/correction.spice
.include blocks/llatik.spice
.include benches/logic_harness.spice
.model logic d_cosim simulation="$ROOT/build/cosim/llatik_logic_cosim.so" delay=300p

* a quarter period late at tt
.param vctrl_start=0.74
.param period=2n

vdd vdd 0 {vdd}

* reference through the pad
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref ref_source ref_in 50
cpad ref_in 0 1p

* reset, then band override 1 and enable
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vaddr1 reg_addr1 0 0
vaddr0 reg_addr0 0 0
vwrite reg_write 0 pwl(0 0 34n 0 34.1n {vdd} 50n {vdd} 50.1n 0)
vdata_low reg_low 0 0
vdata_high reg_high 0 {vdd}

xdut ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div rst_n
+ band0_in band1_in preset_in start_in freeze_in sel_enable_in
+ v_low v_high early late hold ref_miss switched vdd 0 llatik

xlogic clk_div rst_n v_low v_high early late hold ref_miss switched
+ reg_addr1 reg_addr0 reg_write reg_low reg_low reg_low reg_low
+ reg_high reg_high reg_low reg_high
+ band1_in band0_in preset_in start_in freeze_in sel_enable_in locked cal_fail vdd 0 logic_harness

.ic v(xdut.vctrl)={vctrl_start}
* relaxed tolerances: half the iterations of the defaults
.options method=trap reltol=5e-3 abstol=1e-10 vntol=1e-5 bypass=1
.tran 10p 560n 0 40p

.control
set num_threads=1
run
let ref = v(xdut.pfd_ref)
let fb = v(ph0)
let vctrl = v(xdut.vctrl)
let ivdd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata loop.wr ref fb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl ivdd
meas tran start_s when v(start_in)=0.9 rise=1
meas tran locked_s when v(locked)=0.9 rise=1
meas tran vctrl_end_v find v(xdut.vctrl) at=559n
.endc
.end
