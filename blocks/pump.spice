* Charge pump

.subckt pump up dn hold freeze preset v_low v_high nbias steer_up steer_dn vctrl vdd vss

* source bias, 20 uA copy of the reference diode, lvt so the copy sees about the diode's Vds
* The copy stays one nbias unit, because a 2x2 stack of units gave 9% less
* current and a w=4 l=2 device 22% more than the sink's units.
xn_source_copy source_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=2 at the same W/L, 4x the area of the first cut, because the lvt PMOS
* has the kit's widest Vth spread and set most of the up and down mismatch
xp_source_diode source_bias source_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* current sources, 6x mirrors
* mult repeats m because the kit scales mismatch by mult, not by m.
xp_source source_drain source_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=6 mult=6
* six nbias units, unit geometry kept so the ratio holds over corners
xn_sink sink_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6

* steering switches
xp_up source_drain up_on_b vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_up_dummy source_drain up_on dummy vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_down sink_drain down_on vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_down_dummy sink_drain down_on_b dummy vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enables
xp_up_allow_hold up_allow_n1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_up_allow_freeze up_allow_n2 freeze up_allow_n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_up_allow_v_high up_allow v_high up_allow_n2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_up_allow_hold up_allow hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_up_allow_freeze up_allow freeze vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_up_allow_v_high up_allow v_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_down_allow_hold down_allow_n1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_down_allow_freeze down_allow_n2 freeze down_allow_n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_down_allow_v_low down_allow v_low down_allow_n2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_down_allow_hold down_allow hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_down_allow_freeze down_allow freeze vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_down_allow_v_low down_allow v_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* up gating
xp_up_gate_b_up up_gate_b up vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_up_gate_b_up_allow up_gate_b up_allow vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_up_gate_b_up up_gate_b up up_gate_b_n1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_up_gate_b_up_allow up_gate_b_n1 up_allow vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_up_gate up_gate up_gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_up_gate up_gate up_gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84

* Steer up through a NOR latch so that the vctrl switch moves three gates after either
* edge and the dummy switch overlaps it, keeping source_drain from floating.
xp_up_on_b_up_gate up_on_b_n1 up_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xp_up_on_b_up_on up_on_b up_on up_on_b_n1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* Narrow pull-down turns the up switch on later, because the down switch has
* one gate more. At w=0.84 a 350 ps pair gave 1.4 fC more up than down at tt.
xn_up_on_b_up_gate up_on_b up_gate vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.191 as=0.191 pd=1.9 ps=1.9
xn_up_on_b_up_on up_on_b up_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_up_on_up_gate_b up_on_n1 up_gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xp_up_on_up_on_b up_on up_on_b up_on_n1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xn_up_on_up_gate_b up_on up_gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_up_on_up_on_b up_on up_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* down gating
xp_down_gate_b_dn down_gate_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_down_gate_b_down_allow down_gate_b down_allow vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_down_gate_b_dn down_gate_b dn down_gate_b_n1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_down_gate_b_down_allow down_gate_b_n1 down_allow vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_down_gate down_gate down_gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_down_gate down_gate down_gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xp_down_gate_late_b down_gate_late_b down_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_down_gate_late_b down_gate_late_b down_gate vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84

* Steer down through a NAND latch with the same overlap, vctrl switch four gates after either edge.
xp_down_on_down_gate_late_b down_on down_gate_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_down_on_down_on_b down_on down_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_down_on_down_gate_late_b down_on down_gate_late_b down_on_n1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_down_on_down_on_b down_on_n1 down_on_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* weak pull-up trims the down charge to the up charge
xp_down_on_b_down_gate down_on_b down_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_down_on_b_down_on down_on_b down_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_down_on_b_down_gate down_on_b down_gate down_on_b_n1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_down_on_b_down_on down_on_b_n1 down_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* dummy buffer, lvt pair for input range down to 0.6 V
xn_buffer_tail buffer_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=1, twice the first cut, for less drain-voltage pull on the offset
xn_buffer_in buffer_mirror vctrl buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_buffer_fb dummy dummy buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Use an lvt mirror so that its diode drop stays near vdd minus vctrl. A
* standard-Vt mirror left the dummy 0.07 V (tt) to 0.2 V (ss_cold) low at
* vctrl 1.14 V, where its output device ran out of headroom.
xp_buffer_mirror buffer_mirror buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_buffer_out dummy buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Hold the dummy with 0.1 pF only. A first comparison after arming leaves one
* current on the dummy for about 2 ns, and 0.5 pF took 25 ns to come back to
* vctrl, which shifted the charge of every pulse meanwhile. With 0.1 pF the
* 20 uA tail brings it back within 7 ns.
xcap_dummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* preset switch, L=0.5 to keep hot leakage off vctrl
xp_preset_b preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_preset_b preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_preset vctrl preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* steering packets, blocked by the clamps and by freeze
xp_steer_up_n steer_up_n steer_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_steer_up_n steer_up_n steer_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_packet_up_a packet_up_p1 steer_up_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_packet_up_b packet_up_p2 v_high packet_up_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_packet_up_c packet_up freeze packet_up_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_packet_up_a packet_up steer_up_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_packet_up_b packet_up v_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_packet_up_c packet_up freeze vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_steer_dn_n steer_dn_n steer_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_steer_dn_n steer_dn_n steer_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_packet_dn_a packet_dn_p1 steer_dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_packet_dn_b packet_dn_p2 v_low packet_dn_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp_packet_dn_c packet_dn freeze packet_dn_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn_packet_dn_a packet_dn steer_dn_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_packet_dn_b packet_dn v_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_packet_dn_c packet_dn freeze vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay each packet by two inverters for break-before-make
xp_packet_up_d1 packet_up_d1 packet_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_packet_up_d1 packet_up_d1 packet_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_packet_up_d2 packet_up_d packet_up_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_packet_up_d2 packet_up_d packet_up_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_packet_dn_d1 packet_dn_d1 packet_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_packet_dn_d1 packet_dn_d1 packet_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_packet_dn_d2 packet_dn_d packet_dn_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_packet_dn_d2 packet_dn_d packet_dn_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* charge while neither copy is high, dump while both are
xp_charge_up_a charge_up_p packet_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_charge_up_b charge_up_ok packet_up_d charge_up_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_charge_up_a charge_up_ok packet_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_charge_up_b charge_up_ok packet_up_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_charge_up_n charge_up_n charge_up_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_charge_up_n charge_up_n charge_up_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_charge_dn_a charge_dn_p packet_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_charge_dn_b charge_dn packet_dn_d charge_dn_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_charge_dn_a charge_dn packet_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_charge_dn_b charge_dn packet_dn_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_dump_up_na dump_up_n packet_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_dump_up_nb dump_up_n packet_up_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_dump_up_na dump_up_n packet_up dump_up_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_dump_up_nb dump_up_m packet_up_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_dump_up dump_up dump_up_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_dump_up dump_up dump_up_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_dump_dn_na dump_dn_n packet_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_dump_dn_nb dump_dn_n packet_dn_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_dump_dn_na dump_dn_n packet_dn dump_dn_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_dump_dn_nb dump_dn_m packet_dn_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_dump_dn dump_dn dump_dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_dump_dn dump_dn dump_dn_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Each packet is one MIM charged to a rail and shared with vctrl, so its charge
* is C times the rail's distance from vctrl, about 0.1 pC at the 500 MHz lock
* point. These two plates set the steering rate.
xcap_up packet_up_top vss sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
xcap_dn packet_dn_top vss sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3

* packet switches, T-gates because vctrl spans 0.4 to 1.4 V
* W settles a packet within 5 RC in the 640 MHz half period at ss_hot
xp_fill_up packet_up_top charge_up_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_empty_dn packet_dn_top charge_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_share_up packet_up_top dump_up vctrl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_share_up packet_up_top dump_up_n vctrl vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_share_dn packet_dn_top dump_dn vctrl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_share_dn packet_dn_top dump_dn_n vctrl vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_packet_up packet_up_top vss 2f
cw_packet_dn packet_dn_top vss 2f

* wire to the line
cw_vctrl vctrl vss 5f
.ends pump
