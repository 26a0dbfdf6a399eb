# Llatik

Llatik is a radiation-hardened delay-locked loop in SKY130. It gives eight evenly spaced phases of a 400 to
640 MHz reference (500 MHz nominal) to the time-to-digital converter of a particle-detector readout chip on
a space payload. Each of the eight stages delays by one eighth of the reference period, so the phases set
250 ps bins at 500 MHz, and the 0° clock drives the converter's coarse counter. The supply is 1.8 V ± 5 %
and the temperature range is −55 to 125 °C.

The output clock is hardened against single-event transients. An overlapping sequence detector of
true-single-phase flip-flops samples every tap an eighth of a period after each edge and an eighth before
the next. When it finds a missing, extra or shortened pulse while the loop is locked, a glitch-free selector
passes the reference in place of the last tap and holds the pump, until the line gives two good periods
inside the lock window. The selector's output is both the 0° clock and the detector's feedback, so a
switchover leaves the control voltage alone. The other seven taps recover through the loop.

While the selector passes the reference, the window samplers steer the pump back toward the lock window
by one charge packet of about 0.1 pC a period, so a strike on the filter or the pump that moves the line
by a third of a period is undone in about 13 periods without a new search. A control step detector on
`vctrl` sends the selector to the reference as soon as a filter strike steps the control voltage, before
the shortened pulse reaches the last tap. `ref_miss` blocks the selector only when no reference edge comes
within half a period of tap 8, and a stopped line is read as late by timers on tap 8.

```
 ref_in ─► receiver ─┬─► gate ─ lead ─ tap0 ─► replica tap buffer ─► dummy selector ─► PFD ref
                     │                 │                                              │ up/dn
                     │                 └─► delay line (8 stages, band[1:0]) ◄─ vctrl ◄─ pump ◄┘
                     │                        │ tap1..tap8   ▲ pbias, nslow   ▲ hold, freeze, preset, clamps
                     │                        │              └ replica bias ──┤ nbias   filter (MIM, 5 pF)
                     │                        ▼                               └ window comparator
                     │                     tap buffers ─► dummy selectors ─► ph1..ph7     ─► v_low, s_low,
                     │                        │ tap 8 (buffered)                             s_high, v_high
                     │                        └─► correction circuit ─► ph0 ─► PFD fb
                     │                                  ▲ sel_enable   │ hold, early, late, ref_miss, switched
                     ├─► reference activity detector ─► present
                     └─► divide-by-8 (TSPC) ─► clk_div ─► logic (SystemVerilog, d_cosim in benches)
```

The received reference enters the line through a gate that passes it only while `start`, retimed by two
flops on the falling reference edge, is high. While `start` is low the line empties, and because the
detector's reference and the selector's reference are both taken from `tap0`, after the gate, the
detector arms on the line's first edge and its first feedback edge is that edge's own copy. A line
longer than a period at the start therefore cannot pair edges two periods apart. A `hold` while
`sel_enable` is low clears the arming as a low `start` does, and the detector arms again on the first
reference edge after the hold. Its first feedback edge is then that edge's copy as long as the line is
shorter than a period, because a hold does not empty the line. In the run state a hold is a switchover
and leaves the detector armed. The detector takes the retimed `start` too, and the
divider and the activity detector stay on the ungated reference, so the logic keeps its clock.

After reset the logic presets `vctrl` to the fast end and searches the four bands from band 0. During the
search a lock counts only while both clamp flags are low. A band is left when the line is still early at
the lower clamp, when its lock lies below the lower search threshold (the band is then kept as a
candidate), or after 64 `clk_div` samples without lock. A band whose lock still sits at the upper clamp
after a further 64 samples is too slow, and the search goes back to the candidate or sets `cal_fail`.
Between a candidate below `s_low` and a next band that locks above `s_high`, the candidate is kept,
because the line's gain, and with it the loop bandwidth, falls toward the fast end of a band. `locked`
and `sel_enable` rise only once the search has taken a lock.

Once the loop runs, a clamp flag alone changes nothing, so a filter strike or a drift that touches a
clamp is recovered in place. Only a clamp that lasts 32 unmasked `clk_div` samples, longer than any
steered recovery, leads to a new search. A clamp that the line holds chatters, rising between samples.
The run therefore counts the synchronised flags and their rises between samples, takes a gap of fewer
than 8 quiet samples between two touches as time at the clamp, and clears the count after 8 quiet
samples in a row. The logic takes two activity inputs, `present_a` and `present_b`, and only both low is
a loss of the reference. A loss freezes the pump at once and starts a
new search when the reference returns. The top level has one activity detector yet, which feeds both
inputs.

## Results

The figures below come from the sources named in the last column. "CI" is the run of `.ci/run` on a
clean clone of revision 8577443, which differs from this one only in documents. "CI 4193861" is an
earlier whole run, and "sim" is a `signoff sim` run of one bench at one corner at the named revision.
The `line`, `loop`, `strike_early`, `spacing` and
`offset` figures are from the schematic, simulated in ngspice with the SKY130 models, and the `model`
figures are from the real-number model fed by block simulations of the schematic at the same corner.
`agreement` compares the model with the whole transistor loop. The corners are tt, ss_hot (ss, 1.71 V,
125 °C) and ff_cold (ff, 1.89 V, −55 °C). Rows that are not met yet are listed, with their reasons, in
`signoff/pending`.

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Band 0 delay at the upper threshold | ≤ 1.5625 ns (budget 1.25) | 0.937 ns | 1.248 ns | 0.692 ns | `line`, CI |
| Band 3 delay at the lower threshold | ≥ 2.5 ns (budget 2.8) | 3.50 ns | 3.95 ns | 3.03 ns | `line`, CI |
| Least band overlap | ≥ 10 % | 60 % | 40 % | 74 % | `line`, CI |
| Narrowest tap-8 pulse, every band, from 0.23 V below the lower clamp | ≥ 40 % | 48.0 % | 47.0 % | 46.2 % | `line`, CI |
| Lower threshold above the stop voltage | ≥ 0.3 V | 0.66 V | 0.63 V | 0.69 V | `line`, CI |
| Slope of the line-alone search at the 500 MHz lock point | 0.25 T to 2.2 T per V (budget) | 3.91 ns/V (2.0 T) | 2.93 ns/V (1.5 T) | 6.29 ns/V (3.1 T) | `loop` search, CI |
| Band the search picks at 500 MHz | | 2 | 1 | 3 | `loop`, CI |
| Settling time, from t = 0 | ≤ 1000 ns | 192 ns | 280 ns | 88 ns | `loop`, CI |
| Static phase error, `ph0` against `pfd_ref` | ≤ 50 ps | 2.4 ps | 4.5 ps | 0.9 ps | `loop`, CI |
| Worst phase interval error in lock | ≤ 5 ps at tt | 1.2 ps | 4.8 ps | 2.1 ps | `loop`, CI |
| Power of the whole IP in lock at 500 MHz, the logic included | ≤ 6 mW at tt | 5.80 mW | 4.80 mW | 6.94 mW | `loop`, CI |
| of which the logic, from its synthesised cells | | 0.093 mW | 0.080 mW | 0.109 mW | `loop` (`benches/logic_power.py`), CI |
| Band 2 at tt started with the line 0.79 ns longer than a period | locks at one period | 108 ns, 3.3 ps | | | `loop` with `LOOP_START="2 0.66"`, sim |
| Band 3 at ff_cold started from the lower clamp (line about 3 ns, over a period) | locks at one period | | | 82 ns, 1.5 ps, intervals within 2.1 ps | `loop` with `LOOP_START="3 0.69"`, sim at 96dec6f |
| Missed pulses, 1 pC in stages 6 and 1 at eight times | 0 | 0 for these eight strikes; fails for another (below) | no figure (window 6 unrecovered) | no figure (window 7 87 ps from lock at its end) | `strike_early`, CI |
| Duty cycle of `ph0` through the switchovers | 45 to 55 % | 46.6 to 48.2 % for these eight strikes; fails for another (below) | fails, down to 43.4 % in the windows that closed | down to 45.6 % | `strike_early`, CI |
| Selector switchovers in the strike run | | 16 | 16 | | `strike_early`, CI |
| Worst tap spacing error, 30 mismatch samples | ≤ 20 ps | 15.4 ps, all 30 samples under 20 ps | | | `spacing`, CI |
| Detector and pump offset, 10 mismatch samples | ≤ 50 ps | 22.1 ps | | | `offset`, CI |
| Cold start to lock, worst of 400, 500 and 640 MHz | ≤ 10 µs | 2.43 µs | 2.19 µs | 3.29 µs | `model`, CI |
| Loop bandwidth over 400 to 640 MHz | 1 to 35 MHz | 5.7 to 6.9 MHz | 2.5 to 3.6 MHz | 9.5 to 12.7 MHz | `model`, CI |
| Loop bandwidth at 500 MHz | 4.5 to 7.5 MHz at tt | 5.8 MHz | 3.0 MHz | 12.1 MHz | `model`, CI |
| Highest rate at which divider, detector and correction work | ≥ 640 MHz | 800 MHz | 640 MHz | 800 MHz | `model` (block runs), sim |
| Correction circuit's late path (lock window and flag delay) | | 318 ps | 417 ps | 237 ps | `model` (block runs), sim |
| Model assertion failures | 0 | 12 | 12 | 14 | `model`, CI |
| Model scenarios run | ≥ 6 | 61 | 61 | 61 | `model`, CI |
| Model scenarios that missed their expectation | 0 | 5 | 5 | 8 | `model`, CI |
| Model against transistors, 60 ps period step | ≤ 20 % | 16.4 % | 10.0 % | 7.1 % | `agreement`, CI |
| Logic bench failures | 0 | 1 of 26 | | | `logic`, CI |
| Unknown logic outputs after reset | 0 | 0 of 16 | | | `reset`, CI |

The static phase error is taken between the detector's own inputs, `ph0` and the replica reference
`pfd_ref`. `ph0` lags `ref_in` by the delays of the receiver, the line gate, a tap buffer and the
selector, and no row limits that lag.

The early-stage rows hold at tt only for the eight strikes of `strike_early`, and fail at tt for a 1 pC
pull-up on stage 1's inner node timed with that node's own rising edge, a strike that `strike_early`
does not make because it never drives a switching node toward the level it is heading for. The strike
speeds the edge, so tap 1 falls early, and where the tap samplers see the move only briefly the selector
goes to the reference and comes back within the same period, before the moved edge has passed tap 8.
That cuts the next `ph0` pulse short or holds `ph0` high too long, and the duty of that cycle leaves 45
to 55 %. The return comes that early because the selector's `use_ref` latch clears once no flag is up,
`clean` is high and both selector inputs are low, and `clean` stays high through a gap, so the wait for
two good periods never starts after a gap switchover. The three rows stay in `signoff/pending`.

The `agreement` step is 60 ps, so the first error stays inside the correction circuit's late window at
ff_cold (76.0 ps), which an 80 ps step left. The largest difference at tt comes late in the response,
where the transistors return to their own lock about 5 ps late and the model to its own 4.8 ps early,
and at ss_hot the model settles 13.5 ps early against about 5 ps late on the transistors.

The `loop` bench first searches the band and the lock point on the line alone at the corner, as
`strike_early` does, applying the sequencer's own rule. It then starts the whole transistor loop with the
band strapped and `vctrl` set a quarter period early. A strapped start raises `start` on the first
`clk_div` edge out of reset, near 40 ns, and the detector arms on the first reference edge after it.
ngspice pauses first at 200 ns, or earlier where the searched curve predicts an earlier settling, then
every 40 ns until the phase error is under 50 ps, and the run ends 204 ns after it settled, up to 1.3 µs.

`strike_early` finds the lock point on the line alone (receiver, line, replica bias, tap buffers and their
loads) and starts the whole loop 6 to 28 ps from lock. It strikes the node between the inverters of
stage 6 and of stage 1 with 1 pC at four times across the period each, in both polarities, one strike a
window of six periods, from the first strike at 112 ns, once `sel_enable` has risen behind the empty
line that the gate leaves before `start`. The same script holds the plans of
`strike_late`, `strike_bias`, `strike_pump` and `strike_filter`, which were run at tt by `signoff sim`. Each
misses a row there, and running all four at three corners would take CI well past 60 minutes, so they are
not in `signoff/llatik.toml`. Their results are in `signoff/pending`.

`spacing` runs the line open loop at 500 MHz with `vctrl` found for a 2 ns line, once for each of 30
mismatch seeds. Its deck holds a copy of the top level without the pump, filter, window comparator, step
detector, activity detector and divider, so the line with its gate and replica bias, the tap buffers,
the selectors, the correction circuit and every other tap and phase load are those of the top level.
`start` and `freeze` are held high, and the bench reads the second reference edge after the gate's two
flops have opened it, whatever state the operating point left them in. With mismatch seed 16 at tt, band 1
and `vctrl` at 0.71 V, that deck and the same deck on the whole top level gave phase intervals within
0.3 ps of each other and lock errors of -148.5 and -145.8 ps, in 100 and 157 s (schematic, trtol 1,
this revision's deck run outside `signoff` on sample 16's header and cells, with the `.spiceinit` that
`signoff sim` writes). `offset` runs the detector, pump and filter for 10 seeds and fits the feedback
offset at which `vctrl` stops drifting. Both use the kit's mismatch models at tt.

The `agreement` bench (`python3 benches/model_bench.py agreement`) measures the blocks as `model` does,
then shortens the reference period by 60 ps in lock on the whole transistor loop and on the model, and
compares the phase error period by period. Its transistor run holds the logic's outputs with sources, as
the logic holds them in lock, so the model's lock detector stands in for the logic's there. The run
starts at the lock point of the line alone and pauses before each reference rise from rise 18 on. The
period is stepped at the first rise after the error has stayed within 6 ps for four periods, and a run
that has not done so by rise 70 fails. The step plus the 10 ps lock bound must fit in the lock window
that the corner measures.

The logic runs in the transistor benches as `d_cosim`, which draws nothing from the supply, so the `loop`
bench takes the logic's power from its synthesised cells (`benches/logic_power.py`) and adds it to the
transistors' supply power. The script maps the logic onto `sky130_fd_sc_hd` with Yosys and the tt
Liberty, runs the netlist in lock on the kit's cell models in Icarus (band 2 strapped, every flag quiet,
512 `clk_div` cycles), and reads the power with OpenSTA from the recorded activity and the Liberty nearest
the corner (tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, since none reaches −55 or 125 °C). The logic is
not placed yet, so one root buffer drives the clock pins and every net carries 2 fF of wire a load pin.
The logic has one clock gate, open only when some flop's next value differs from its present one, so in
lock only the 25 first stages of its synchronisers and pulse counters take every `clk_div` edge.

### Crossings

Each block's shortest bench was run once at the crossings ss_cold (ss, 1.71 V, −55 °C, low resistance and
capacitance) and ff_hot (ff, 1.71 V, 125 °C, high resistance and capacitance), the line through
`signoff sim` and the others through their design decks (`make design CORNER=...`, one deck at a time).
All figures are from the schematic, at an earlier revision, and the design decks then ran at ngspice's
default trtol of 7. They now set trtol 1 and have not been rerun.

| Block | Deck | Figure | ss_cold | ff_hot | Result |
|---|---|---|---|---|---|
| Receiver | `ref_rx.sp` | duty error at 500 MHz | +7.5 ps | −5.5 ps | within 1 % |
| Tap buffer | `tap_buffer.sp` | delay, rise minus fall | 174 ps, 2.8 ps | 131 ps, 3.6 ps | works |
| Divider and TSPC flop | `divider.sp` | divide by 8 at 400, 500 and 700 MHz, reset, power at 500 MHz | works, 33 µW | works, 37 µW | within 0.2 mW |
| Activity detector | `ref_detect.sp` | time to `present` low after the last edge | 4.38 ns | 5.96 ns | works, within 25 % of the plan's 5 ns |
| Window comparator | `window_comparator.sp` | answer of `v_low` to a 50 mV step | 18.5 ns | 5.3 ns | works after the fix in `doc/failures.rst` |
| Delay line | `line` | every line row | all met (1.143 and 3.366 ns, overlap 42.5 %, pulse 45.5 %, margin 0.627 V) | band 3 stops at 0.529 V, margin 0.098 V | fails at ff_hot |
| Detector | `pfd.sp` | minimum pulse, widest first pulse from lock less the minimum | 559 ps, 3.6 ps | 318 ps, 1.6 ps | works after the keeper fix in `doc/failures.rst` |
| Pump | `pump.sp` | up and down current at 0.9 V, worst mismatch over the window | 112.5 and 116.4 µA, 4.9 % | 122.1 and 117.9 µA, 6.0 % | ff_hot mismatch over the plan's 5 % (`signoff/pending`) |
| Correction circuit | `correction.sp` | lead of the selector over the gap, shortest output pulse | 38.7 ps, 38.3 % | 109 ps, 43.5 % | ss_cold under 50 ps and 40 % (`signoff/pending`) |

The ff_hot correction figures come from the circuit before its timer sinks were widened, and the
ss_cold ones from the circuit after.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ± 5 % |
| `ref_in` | input | reference, 400 to 640 MHz, CMOS levels from the pad |
| `ph0` | output | 0° clock, corrected, for the coarse counter |
| `ph1` to `ph7` | output | taps 1 to 7, 45° apart |
| `rst_n` | input | asynchronous reset, released synchronously |
| `strap_band[1:0]`, `strap_override` | input | test mode, sampled while `rst_n` is low; tie both low in use. The override starts the loop in the strapped band on the first `clk_div` edge out of reset, with no preset, no search and lock after two samples, and is meant for a start with `vctrl` already near the strapped band's lock point, as the benches make. A strapped start from power-up fails: at ss_hot with band 1 strapped, `vctrl` from 0 V and 500 MHz, the selector went to the reference again and again with no strike and stayed there with `hold` and `late` high, and lock dropped once before the loop settled |
| `reg_addr[1:0]`, `reg_wdata[7:0]`, `reg_write` | input | register port, sampled on `clk_div` |
| `reg_rdata[7:0]`, `locked`, `cal_fail` | output | register read data, lock status and failed calibration |

The register port works only while the reference is present, because `clk_div` stops with it.

## Registers

The loop leaves reset enabled, so a cold start needs no register write.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | control | read, write | 0 enable, 1 restart (reads 0), 2 band override, 4:3 override band | 0x01 |
| 1 | status | read, write 1 to clear a sticky bit | 0 locked, 1 loss of lock (sticky), 2 loss of reference (sticky), 3 `cal_fail`, 5:4 band, 6 `ref_miss` seen (sticky) | 0x00 |
| 2 | switchovers | read, any write clears | count of moves to the reference, saturating at 255 | 0x00 |
| 3 | lock counts | read, write | 3:0 samples to lock minus 1, 7:4 samples to unlock minus 1 | 0x3F, or 0x31 after a strapped reset |

## Using the project

You need the `signoff` command, which is the project's sign-off. It runs every bench at the typical, slow
and fast corners and holds each figure to the specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off. Until then it ends `SIGNOFF OPEN` and lists what is still open, which is kept
in `signoff/pending`.

The other tools are ngspice 45 or later with XSPICE, `d_cosim` and its Verilator generator `vlnggen`,
Verilator, Icarus Verilog, Yosys with `read_slang`, OpenSTA (`sta`), Python 3 with NumPy, pytest and
matplotlib, and the SKY130 PDK under `$PDK_ROOT`. `tools/install.sh` makes the three Python packages
importable by the `python3` that the scripts run, from Debian's packages for Debian's own interpreter and
with `pip` for any other, and checks each import again. It stops with a message if a tool is missing or too old, or if `signoff` or the PDK
is absent. It installs no simulator, because Debian's ngspice is older than 45. Both commands below
call it first.

| Command | What it does | Results | Time on 8 cores |
|---|---|---|---|
| `make loop` | builds the logic and runs the closed loop at tt, or at the corner that `CORNER=` names | printed, and kept in `build/loop/CORNER/` | 21 min at tt in the CI run above |
| `make check` | runs the unit tests, the logic test, then `signoff run signoff/llatik.toml` | printed, and kept in `build/signoff/llatik/` (`report.json`, `spec/table.md`) | 33 min in the CI run above |

`make design` runs the block design decks in `benches/design/` outside CI, at tt or at the corner that
`CORNER=` names (any corner of the limits file), and keeps their logs in `build/design/CORNER/`. Each deck
takes its corner from the header that `tools/corner_header.py` writes from `$PDK_ROOT`. The decks were run
one at a time at ss_cold and ff_hot for this revision, and the target has not been run as a whole.

## Simulation time

Each run takes one core. The times below are wall-clock times of the CI run at revision 8577443, read
from the run folders, with the eight cores shared by the runs. The architecture's budget is in
core-minutes over the three corners.

| Bench | tt | ss_hot | ff_cold | Budget | Simulated |
|---|---|---|---|---|---|
| `loop` | 21 min (search 1.8 min) | 18 min (search 1.3 min) | 20 min (search 2.3 min) | 105 | 204 ns past settling: 396, 484 and 292 ns |
| `strike_early` | 10 min (search 1.5 min) | 8 min (search 1.1 min) | 16 min | 120 with the other strike plans | 196 ns |
| `line` | 7 min | 6 min | 12 min | 45 | |
| `model` | 6 min | 5 min | 9 min | 55 with `agreement` | block runs, then the model |
| `agreement` | 10 min | 9 min | 12 min | | block runs, then about 100 ns of the whole loop |
| `spacing` | 18 min over 30 samples, 0.3 to 1.4 min a sample | | | 35 with `offset` | one to four runs of 8.4 ns a sample, line and tap loads only |
| `offset` | 6 min over 10 samples | | | | |
| `logic`, `reset` | under 1 min | | | 15 | |

The whole `.ci/run` took 33 minutes (1969 s), against the 60 that the plan allows on 8 cores and the 30
it aims at. The same benches took 78 minutes in the CI run at revision 40bed86, with 46 to 48 minutes a
loop corner, so the times depend on the machine. On this run each loop corner stays under the 30
minutes beyond which the specification asks for its two-run scheme, and the loop bench uses 59
core-minutes against 105. The other strike benches are not in the configuration yet
(`signoff/pending`).

## Files

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit for each block, and the top level `llatik.spice` |
| `rtl/` | the logic: sequencer, lock detector, reference monitor, registers, clock gate; `rtl/synth/` maps the gate onto the kit's cell |
| `model/` | the real-number model of the loop, run in Icarus around the real logic |
| `benches/` | sign-off decks, their measurement scripts, and design decks |
| `tests/` | unit tests of the measurements and of the logic, and the logic bench around the model |
| `tools/` | the install script |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, failure notes |
