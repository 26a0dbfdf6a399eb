Llatik strikes in stage 3 at 500 MHz
.include blocks/delay_line.spice
.include blocks/divider.spice
.include blocks/correction.spice
.include blocks/llatik.spice
.include benches/logic_harness.spice
.model logic d_cosim simulation="$ROOT/build/cosim/llatik_logic_cosim.so" delay=300p

* lock point of the search, and 1 pC in a 10 ps / 200 ps double exponential
.param vctrl_start=0.88
.param period=2n
.param charge=0
.param amplitude={charge/190p}
.param strike1=1u strike2=1u strike3=1u strike4=1u

vdd vdd 0 {vdd}

* reference through the pad
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref ref_source ref_in 50
cpad ref_in 0 1p

* reset, lock after two samples, then band override 1 and enable
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vwrite reg_write 0 pwl(0 0 34n 0 34.1n {vdd} 66n {vdd} 66.1n 0)
vaddr reg_addr 0 pwl(0 0 34n 0 34.1n {vdd} 50n {vdd} 50.1n 0)
vdata4 reg_wdata4 0 pwl(0 0 34n 0 34.1n {vdd} 50n {vdd} 50.1n 0)
vdata3 reg_wdata3 0 pwl(0 0 50n 0 50.1n {vdd} 66n {vdd} 66.1n 0)
vdata2 reg_wdata2 0 pwl(0 0 50n 0 50.1n {vdd} 66n {vdd} 66.1n 0)
vdata0 reg_wdata0 0 {vdd}
vdata_low reg_low 0 0

xdut ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div rst_n
+ band0_in band1_in preset_in start_in freeze_in sel_enable_in
+ v_low v_high early late hold ref_miss switched vdd 0 llatik

xlogic clk_div rst_n v_low v_high early late hold ref_miss switched
+ reg_addr reg_addr reg_write reg_low reg_low reg_low reg_wdata4
+ reg_wdata3 reg_wdata2 reg_low reg_wdata0
+ band1_in band0_in preset_in start_in freeze_in sel_enable_in locked cal_fail vdd 0 logic_harness

* strikes on the node between the two inverters of stage 3
istrike1 xdut.xline.x3.mid 0 exp(0 {amplitude} {strike1} 10p {strike1} 200p)
istrike2 0 xdut.xline.x3.mid exp(0 {amplitude} {strike2} 10p {strike2} 200p)
istrike3 xdut.xline.x3.mid 0 exp(0 {amplitude} {strike3} 10p {strike3} 200p)
istrike4 0 xdut.xline.x3.mid exp(0 {amplitude} {strike4} 10p {strike4} 200p)

.ic v(xdut.vctrl)={vctrl_start}
* relaxed tolerances: half the iterations of the defaults
.options method=trap reltol=5e-3 abstol=1e-10 vntol=1e-5 bypass=1

.control
set num_threads=1

* search the lock point and the node's phase, with no strike
tran 10p 160n 0 40p
let vhalf = v(vdd)[0]/2
meas tran vctrl_found avg v(xdut.vctrl) from=150n to=160n
meas tran node_rise when v(xdut.xline.x3.mid)=$&vhalf rise=last
let phase = node_rise - 2n*floor(node_rise/2n)
let first = 170n + phase

* strike a quarter and three quarters into each half period
let s1 = first + 0.25n
let s2 = first + 30n + 1n + 0.25n
let s3 = first + 60n + 0.75n
let s4 = first + 90n + 1n + 0.75n
set vhalf = $&vhalf
set s1 = $&s1
set s2 = $&s2
set s3 = $&s3
set s4 = $&s4
alterparam vctrl_start = $&vctrl_found
alterparam charge = 1p
alterparam strike1 = $&s1
alterparam strike2 = $&s2
alterparam strike3 = $&s3
alterparam strike4 = $&s4
reset
tran 10p 295n 0 40p

* record, with the strike times kept as variables across the new plot
let ref = v(xdut.pfd_ref)
let fb = v(ph0)
let vctrl = v(xdut.vctrl)
let sel = v(xdut.xcorr.use_ref)
let sel_enable = v(xdut.sel_enable)
set wr_singlescale
set wr_vecnames
wrdata strike.wr ref fb ph0 vctrl sel sel_enable hold
echo "$s1" > strikes.txt
echo "$s2" >> strikes.txt
echo "$s3" >> strikes.txt
echo "$s4" >> strikes.txt
meas tran locked_s when v(locked)=$vhalf rise=1
.endc
.end
