* Detector copies design deck
* Run from the repository root with LINE_CORNER naming a corner header (models, standard cells, .temp, .param vdd).

.include $LINE_CORNER
.include blocks/tap_buffer.spice
.include blocks/selector.spice
.include blocks/pfd.spice
.param period=2n
.csparam half={vdd/2}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vdd_real vdd_real 0 {vdd}
vdd_pulsed vdd_pulsed 0 {vdd}
vdd_held vdd_held 0 {vdd}
vdd_stopped vdd_stopped 0 {vdd}

* two taps an eighth of a period apart, with line-like edges
vtap_a tap_a 0 pulse(0 {vdd} 1n 150p 150p {period/2-150p} {period})
vtap_b tap_b 0 pulse(0 {vdd} {1n+period/8} 150p 150p {period/2-150p} {period})

* real detector in lock, both inputs on the same tap
xtb_real_ref tap_a tb_real_ref vdd 0 tap_buffer
xsel_real_ref tb_real_ref tb_real_ref 0 real_ref vdd 0 selector
xtb_real_fb tap_a tb_real_fb vdd 0 tap_buffer
xsel_real_fb tb_real_fb tb_real_fb 0 real_fb vdd 0 selector
xreal real_ref real_fb vdd 0 vdd up_real dn_real vdd_real 0 pfd

* copy on a pair of phases, running
xtb_pulsed_ref tap_a tb_pulsed_ref vdd 0 tap_buffer
xsel_pulsed_ref tb_pulsed_ref tb_pulsed_ref 0 pulsed_ref vdd 0 selector
xtb_pulsed_fb tap_b tb_pulsed_fb vdd 0 tap_buffer
xsel_pulsed_fb tb_pulsed_fb tb_pulsed_fb 0 pulsed_fb vdd 0 selector
xpulsed pulsed_ref pulsed_fb vdd 0 vdd up_pulsed dn_pulsed vdd_pulsed 0 pfd

* copy with hold tied high
xtb_held_ref tap_a tb_held_ref vdd 0 tap_buffer
xsel_held_ref tb_held_ref tb_held_ref 0 held_ref vdd 0 selector
xtb_held_fb tap_b tb_held_fb vdd 0 tap_buffer
xsel_held_fb tb_held_fb tb_held_fb 0 held_fb vdd 0 selector
xheld held_ref held_fb vdd vdd vdd up_held dn_held vdd_held 0 pfd

* copy with start tied low
xtb_stopped_ref tap_a tb_stopped_ref vdd 0 tap_buffer
xsel_stopped_ref tb_stopped_ref tb_stopped_ref 0 stopped_ref vdd 0 selector
xtb_stopped_fb tap_b tb_stopped_fb vdd 0 tap_buffer
xsel_stopped_fb tb_stopped_fb tb_stopped_fb 0 stopped_fb vdd 0 selector
xstopped stopped_ref stopped_fb 0 0 vdd up_stopped dn_stopped vdd_stopped 0 pfd

* wire on every detector input, as on the phases
cw_real_ref real_ref 0 20f
cw_real_fb real_fb 0 20f
cw_pulsed_ref pulsed_ref 0 20f
cw_pulsed_fb pulsed_fb 0 20f
cw_held_ref held_ref 0 20f
cw_held_fb held_fb 0 20f
cw_stopped_ref stopped_ref 0 20f
cw_stopped_fb stopped_fb 0 20f

.options method=trap

.control
set num_threads=1
echo "pfd_copies: 500 MHz, copies on taps an eighth of a period apart"
tran 2p 21n

* supply power of each detector over five periods
foreach copy real pulsed held stopped
  meas tran current_$copy avg i(vdd_$copy) from=10.5n to=20.5n
  let power_uw_$copy = -current_$copy*$&supply*1e6
end

* input delay from the tap, rising edges, five periods averaged
foreach node real_ref real_fb pulsed_ref pulsed_fb held_ref held_fb stopped_ref stopped_fb
  let total_$node = 0
  foreach edge 6 7 8 9 10
    meas tran delay_$node trig v(tap_a) val=$&half rise=$edge targ v($node) val=$&half rise=$edge
    let total_$node = total_$node + delay_$node
  end
end

* skew of each copy input against the real feedback input
let eighth = 250e-12
let skew_real_ref_ps = (total_real_ref - total_real_fb)/5*1e12
let skew_pulsed_ref_ps = (total_pulsed_ref - total_real_fb)/5*1e12
let skew_pulsed_fb_ps = ((total_pulsed_fb - total_real_fb)/5 - eighth)*1e12
let skew_held_ref_ps = (total_held_ref - total_real_fb)/5*1e12
let skew_held_fb_ps = ((total_held_fb - total_real_fb)/5 - eighth)*1e12
let skew_stopped_ref_ps = (total_stopped_ref - total_real_fb)/5*1e12
let skew_stopped_fb_ps = ((total_stopped_fb - total_real_fb)/5 - eighth)*1e12
print power_uw_real power_uw_pulsed power_uw_held power_uw_stopped
print skew_real_ref_ps skew_pulsed_ref_ps skew_pulsed_fb_ps
print skew_held_ref_ps skew_held_fb_ps skew_stopped_ref_ps skew_stopped_fb_ps
.endc
.end
