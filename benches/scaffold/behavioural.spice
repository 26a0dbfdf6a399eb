* Behavioural stand-ins for closing the first loop

* shared digital bridges
.model beh_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model beh_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model beh_and d_and(rise_delay=10p fall_delay=10p)
.model beh_or d_or(rise_delay=10p fall_delay=10p)
.model beh_inv d_inverter(rise_delay=10p fall_delay=10p)
.model beh_delay d_buffer(rise_delay=120p fall_delay=120p)
.model beh_window d_buffer(rise_delay=80p fall_delay=80p)
.model beh_pullup d_pullup
.model beh_fdiv d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=20p fall_delay=20p)

.subckt ref_rx_beh in out vdd vss
bout out vss v = v(vdd)/2*(1+tanh((v(in)-v(vdd)/2)/0.03))
.ends ref_rx_beh

* one starved stage, fitted to the transistor line at tt
.subckt stage_beh in out vctrl b0 b1 vdd vss
bstarve vss slew i = 184u*max(0.2, 1+1.61*(v(vctrl)-0.66))/(1+0.37*(v(b0)/v(vdd))+0.8*(v(b1)/v(vdd)))*tanh((v(in)-v(slew))/0.05)
cslew slew vss 50f
bout out vss v = v(vdd)/2*(1+tanh((v(slew)-v(vdd)/2)/0.03))
.ends stage_beh

.subckt delay_line_beh in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl pbias b0 b1 vdd vss
x1 in tap1 vctrl b0 b1 vdd vss stage_beh
x2 tap1 tap2 vctrl b0 b1 vdd vss stage_beh
x3 tap2 tap3 vctrl b0 b1 vdd vss stage_beh
x4 tap3 tap4 vctrl b0 b1 vdd vss stage_beh
x5 tap4 tap5 vctrl b0 b1 vdd vss stage_beh
x6 tap5 tap6 vctrl b0 b1 vdd vss stage_beh
x7 tap6 tap7 vctrl b0 b1 vdd vss stage_beh
x8 tap7 tap8 vctrl b0 b1 vdd vss stage_beh
.ends delay_line_beh

.subckt replica_bias_beh vctrl pbias nbias vdd vss
bp pbias vss v = v(vdd)-v(vctrl)
bn nbias vss v = 0.75
.ends replica_bias_beh

.subckt tap_buffer_beh in out vdd vss
bout out vss v = v(vdd)/2*(1+tanh((v(in)-v(vdd)/2)/0.03))
.ends tap_buffer_beh

.subckt selector_beh line ref sel out vdd vss
bout out vss v = v(sel) > v(vdd)/2 ? v(ref) : v(line)
.ends selector_beh

* flip-flop detector with a delayed reset and a start window
.subckt pfd_beh ref fb start hold up dn vdd vss
aref [ref fb start hold] [dref dfb dstart dhold] beh_adc
aone dstart dstart_b beh_inv
aarm dstart dfb NULL dstart_b arm arm_b beh_dff
aclear [arm_b dhold both_late] clear beh_or
aboth [dup ddn] both beh_and
alate both both_late beh_delay
aup dhigh dref NULL clear dup dup_b beh_dff
adn dhigh dfb NULL clear ddn ddn_b beh_dff
ahigh dhigh beh_pullup
aout [dup ddn] [up dn] beh_dac
.ends pfd_beh

.subckt pump_beh up dn hold freeze preset v_low v_high nbias vctrl vdd vss
bup vss vctrl i = 120u*u(v(up)-0.9)*u(0.9-v(hold))*u(0.9-v(freeze))*u(0.9-v(v_high))
bdn vctrl vss i = 120u*u(v(dn)-0.9)*u(0.9-v(hold))*u(0.9-v(freeze))*u(0.9-v(v_low))
bpre vctrl vss i = -1m*u(v(preset)-0.9)*u(v(vdd)-v(vctrl)-0.01)
.ends pump_beh

.subckt filter_beh vctrl vss
c1 vctrl vss 5p
.ends filter_beh

.subckt window_comparator_beh vctrl v_low v_high vdd vss
blow v_low vss v = v(vctrl) < 0.3667*v(vdd) ? v(vdd) : 0
bhigh v_high vss v = v(vctrl) > 0.6333*v(vdd) ? v(vdd) : 0
.ends window_comparator_beh

* pass-through selector and lock-window samplers, no gap detection
.subckt correction_beh ref ref_buf tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 line sel_enable out
+ hold early late ref_miss switched vdd vss
bout out vss v = v(line)
ain [ref tap8] [dref dtap] beh_adc
aref_late dref dref_late beh_window
atap_late dtap dtap_late beh_window
alate dtap dref_late NULL NULL dlate_b dlate beh_dff
aearly dref dtap_late NULL NULL dearly_b dearly beh_dff
aout [dlate dearly] [late early] beh_dac
bhold hold vss v = 0
bmiss ref_miss vss v = 0
bswitched switched vss v = 0
.ends correction_beh

.subckt divider_beh clk out rst_n vdd vss
ain [clk] [dclk] beh_adc
adiv dclk dout beh_fdiv
aout [dout] [out] beh_dac
.ends divider_beh
