* Detector copies design deck
* Run from the repository root with LINE_CORNER naming a corner header (models, standard cells, .temp, .param vdd).

.include $LINE_CORNER
.include blocks/tap_buffer.spice
.include blocks/selector.spice
.include blocks/pfd.spice
.include blocks/pfd_load.spice
.param period=2n
.csparam half={vdd/2}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vdd_real vdd_real 0 {vdd}
vdd_copy vdd_copy 0 {vdd}

* two taps an eighth of a period apart, with line-like edges
vtap_a tap_a 0 pulse(0 {vdd} 1n 150p 150p {period/2-150p} {period})
vtap_b tap_b 0 pulse(0 {vdd} {1n+period/8} 150p 150p {period/2-150p} {period})

* real detector in lock, both inputs on the same tap
xtb_real_ref tap_a tb_real_ref vdd 0 tap_buffer
xsel_real_ref tb_real_ref tb_real_ref 0 real_ref vdd 0 selector
xtb_real_fb tap_a tb_real_fb vdd 0 tap_buffer
xsel_real_fb tb_real_fb tb_real_fb 0 real_fb vdd 0 selector
xreal real_ref real_fb vdd 0 vdd up_real dn_real vdd_real 0 pfd

* input copy on the next phase, as on ph1 to ph7
xtb_copy tap_b tb_copy vdd 0 tap_buffer
xsel_copy tb_copy tb_copy 0 copy vdd 0 selector
xcopy copy vdd_copy 0 pfd_load

* the same phase with no detector load, for scale
xtb_bare tap_b tb_bare vdd 0 tap_buffer
xsel_bare tb_bare tb_bare 0 bare vdd 0 selector

* wire on every detector input, as on the phases
cw_real_ref real_ref 0 20f
cw_real_fb real_fb 0 20f
cw_copy copy 0 20f
cw_bare bare 0 20f

.options method=trap trtol=1

.control
set num_threads=1
echo "pfd_copies: 500 MHz, input copy a phase after the running detector"
tran 2p 21n

* supply power of the detector and of the copy over five periods
foreach part real copy
  meas tran current_$part avg i(vdd_$part) from=10.5n to=20.5n
  let power_uw_$part = -current_$part*$&supply*1e6
end

* input delay from the tap, five periods averaged
foreach node real_ref real_fb copy bare
  let rise_$node = 0
  let fall_$node = 0
  foreach edge 6 7 8 9 10
    meas tran up_$node trig v(tap_a) val=$&half rise=$edge targ v($node) val=$&half rise=$edge
    meas tran down_$node trig v(tap_a) val=$&half fall=$edge targ v($node) val=$&half fall=$edge
    let rise_$node = rise_$node + up_$node
    let fall_$node = fall_$node + down_$node
  end
end

* skew of each input against the real feedback input
let eighth = 250e-12
let skew_ref_rise_ps = (rise_real_ref - rise_real_fb)/5*1e12
let skew_copy_rise_ps = ((rise_copy - rise_real_fb)/5 - eighth)*1e12
let skew_copy_fall_ps = ((fall_copy - fall_real_fb)/5 - eighth)*1e12
let skew_bare_rise_ps = ((rise_bare - rise_real_fb)/5 - eighth)*1e12
print power_uw_real power_uw_copy
print skew_ref_rise_ps skew_copy_rise_ps skew_copy_fall_ps skew_bare_rise_ps
.endc
.end
