# Loop model

The loop model is a real-number model of Llatik in SystemVerilog, run in Icarus. It closes the loop around
the real control logic, `rtl/llatik_logic.sv`, and takes every analog number from block simulations at one
corner. It is a model, and its figures are model figures.

## Blocks

The reference enters the line only while `start`, retimed by a flop on the falling reference edge, is
high, as in the top level. The detector and the correction circuit take their reference from `tap0`,
after that gate, while the activity detector and the divider take it before the gate. The line empties
while `start` is low, so the first edge that the detector compares is the line's copy of the edge that
armed it.

A strapped start at 500 MHz with `vctrl` at 0.6 V, where the line is 1.8 periods long in band 3 and 1.45
in band 2, locks at one period (`tests/cases/long_line_start_tb.sv`, run as a unit test on the logic
bench parameters). The earlier detector model, which armed on the first feedback edge, with the line
fed without a gate and the pulse restored, slowed the line toward two periods from the same start and
stayed unlocked at `v_low` for 10 µs (tt parameters of `build/sim/model_tt`, run by hand).

| Model | Behaviour |
|---|---|
| `delay_line_model` | Eight stages fed by the reference gated with `start`. Each passes an edge after an eighth of the measured line delay at the `vctrl` and band that the edge finds, separately for rising and falling edges. Where the table holds no delay, the edge dies. While `halt` is high no stage passes an edge, and an edge already inside a stage stays there. |
| `phase_detector_model` | Up and down flip-flops on the gated reference and `ph0`, cleared together after the measured minimum pulse. Held in reset while the retimed `start` is low or `hold` is high. The first reference edge after `start` arms it and sets neither output, and both flip-flops leave reset 0.3 ns later. A `hold` while `sel_enable` is low clears the arming as a low `start` does, so the detector arms again on the first reference edge after that hold. |
| `pump_filter_model` | `vctrl` integrates the measured up, down and preset currents into the measured capacitance on `vctrl`. `v_low` blocks down, `v_high` blocks up, `hold` and `freeze` block both. Each steering pulse shares a packet capacitor, filled to `vdd` or emptied to 0 V, with `vctrl`. Steering passes while `hold` is high and stops at the clamps and on `freeze`. A leakage current and a charge strike can be added. |
| `window_comparator_model` | `v_low`, `s_low`, `s_high` and `v_high` at the measured thresholds. |
| `step_detector_model` | `vctrl` against a copy lagged by the measured time constant, with the measured threshold for each sign, masked while `preset` is high. |
| `correction_model` | Thirty-two samplers on the taps, clocked by earlier taps as in the circuit, the lock window samplers at the measured early and late edges, the stopped-line check, the missing-reference check, `hold`, the selector and the steering. |
| `activity_model` | `present` falls 5 ns after the last reference edge. Two copies feed `present_a` and `present_b`, and a scenario can hold either low for a while (`hold_low`). |
| `divider_model` | Divide-by-eight that parks at zero while `rst_n` is low. |

The line table comes from one transient through the pad and the receiver, timed from `tap0` to `tap8`,
with every tap, the reference replica buffer and the correction circuit loaded as in
`blocks/llatik.spice`. The tap buffer outputs carry only their wire, because the loads behind them
barely reach the taps. The table holds a point at each comparator threshold, one more halfway between the
search thresholds, and one at each end, 0.55 V and 0.1 V below `vdd`. The
transient starts from one operating point at the top level, with the simulator's default tolerances,
because looser ones let the slow-end bias settle near 0 V. It then steps `vctrl` down level by level
and waits 8 ns for the bias before it sends three edges 2 ns apart in each band in turn. Only the
second and third edges are timed, because an edge that follows another inside the line is delayed up
to 0.1 ns more than one alone, and the loop never carries a lone edge. The band bits change only while
the line is empty. A slot whose `tap8` edges do not repeat the input's within 5 ns marks its band and
level as stopped, and a band that passes again below a stopped level fails the bench.

Against the earlier table of one operating point and two 4 ns pulses per point, this method moved the
delays by -14 to +30 ps at tt (the larger shifts in band 2 below 0.7 V) and took 279 s where the earlier
one took 1029 s for the same 32 points. With single edges the rising delay of bands 2 and 3 came out up
to 98 ps longer.

The steering packet is measured as the charge that each of four steering pulses at 640 MHz moves into
`vctrl` held at 0.7 V and 1.1 V, with `hold` high. The bench turns it into one packet capacitance and fails
if the four values differ from it by more than 20%. The step detector is measured with steps of `vctrl`
from 40 to 200 mV in 10 mV steps of each sign, each held for 300 ns, and then in 1 mV steps across the
10 mV step that holds each threshold. The threshold of each sign lies between the largest step that
stays quiet and the smallest that trips, and the lag is the slope of the time spent tripped against
the logarithm of the step in the coarse run. A step with `preset` high must not trip. A pump
without steering inputs, or a netlist without `step_detect`, gives the model no steering or no step
detector, and the bench says so.

The lock window is measured on the line and `blocks/correction.spice` at 640 MHz, with the line held at
the table's `vctrl` for the period in the band nearest mid-window and `sel_enable` low. The reference
period changes every period, so tap 8 meets the next reference edge from 2 to 242 ps late in 16 ps steps,
and then as early. The lateness itself is timed from `tap0` and `tap8`, because the line ran some 60 ps
faster in this deck than the table says (tt). The late edge lies midway between the largest lateness that leaves `late_w` low and
the smallest that sets it, and the early edge likewise from `early_w`. Each flag's delay is timed from
the reference edge (late) or the tap-8 edge (early) plus its window edge, on two periods 40 ps or more
past the edge, each after a clean period. The bench fails if an edge lies outside the sweep, if a flag is
not one crossing, if the samples either side of an edge lie more than 24 ps apart, or if the two delays
differ by more than 20 ps. The thirty-two gap samplers take the
late flag's delay, because they are the same flop.

These values are the circuit's design values, not measurements: the second look at tap 8 (0.2 ns after
the late window), the steering pulse (0.5 ns), the steering count (64 periods), the activity detector's
5 ns and the detector's release 0.3 ns after its arming edge.

## Parameter check

Every block takes its measured values as module parameters or as variables, never through a `real` input
port driven by a package parameter, because Icarus 13 leaves such a port at 0. `tests/cases/real_port.sv`
shows this and runs as a unit test. Until this revision the detector's minimum pulse reached the model
through such a port, so every earlier model run had no minimum pulse.

With the pulse restored (349 ps at tt), runs by hand of the model on `tests/cases/logic_parameters.sv`
moved these figures:

| Figure (model, logic bench parameters) | Pulse at 0 | Pulse restored |
|---|---|---|
| `fail_high` at 1260 MHz | `cal_fail` in band 2 after 1.16 µs | `cal_fail` in band 3 after 1.90 µs |
| Static error at 500 MHz, band 2 (`benches/agreement_tb.sv`) | 0.00 ps | -1.18 ps |
| Share of a period step removed each period | 0.085 | 0.087 |

The detector now pumps down while `v_high` blocks up, and pump mismatch over the reset pulse gives the
static error. Arming on the reference and the gated line moved none of these figures.

Shortly after time zero each block prints the values it uses, one `parameter NAME = VALUE` line each
(arrays element by element, as in `delay_rise[2][4]`), and its design values as `design NAME = VALUE`.
`loop_model` prints the values that the scenarios read from the package (`CORNER`, `LEAKAGE_HOT`,
`FAIL_LOW_MHZ`, `FAIL_HIGH_MHZ`). The model bench and the agreement bench compare every printed value with
`model_parameters.sv` to one part in a million. They fail, naming the value, when one differs, is missing
on either side, is printed twice or cannot be read.

## Correction circuit

The selector moves to the reference on any of four requests, each only while `sel_enable` is high and
`ref_miss` is low:

| Request | Condition | Waits for |
|---|---|---|
| Gap | A sampler flags a tap | Tap 8 and the reference at the same level, and `early` low |
| Step | The step detector trips | Tap 8 and the reference at the same level |
| Window | `early` or `late` | Tap 8 and the reference at the same level |
| Late | Tap 8 still low a window after the reference rose, and `early` low | Nothing |

Waiting for equal levels means that a move never cuts a pulse. A dead reference first shows as a gap at
tap 1, before the missing-reference check can decide, and `early` tells it apart because the reference
has not come a window after tap 8. The late request lets a tap-8 edge held back by a strike be replaced
by the reference's own edge, so `ph0` rises the late window edge and the late flag's delay after the
reference, 318 ps at tt (111 and 207 ps). At 640 MHz that leaves a high pulse of 30% of the period and
at 500 MHz one of 34%, which the model counts as assertion failures (see below).

The selector returns to the line after two clean periods, while tap 8 and the reference are both low.
Once `sel_enable` has fallen it returns whenever the two agree, because a stopped line may never be low.

`ref_miss` rises while `sel_enable` is high when no reference edge comes within half a period of a rising
tap-8 edge. It raises `hold` and blocks the selector. It is kept until two clean periods, or until two
reference periods after `sel_enable` fell, and dropped only while both inputs are low. The logic drops
`sel_enable` at once on `ref_miss`, and a `hold` released inside the gap left the detector a period out
of step and sent the loop into a new search.

A stopped line is found by looking at tap 8 again 0.2 ns more than the window after the falling reference
edge. If tap 8 reads the same level as a window after the rising edge, the line reads late and `early`
is masked.

While the selector passes the reference, one steering pulse a period moves `vctrl` toward the window, for
at most 64 periods after each move. After a step, the step detector's sign sets the direction until the
selector returns, and steering runs while tap 8 is outside the window. Without a step, steering needs the
same window flag in two periods running, because a gap makes tap 8 late for one period and a displaced
line flags gaps at taps 1 to 3 for as long as it lasts. The step detector in `blocks/` has no sign output
yet (`STEP_SIGN` is 0), and then only the second rule applies.

The steering packets also leak. At 125 °C the pump now leaks about 21 nA into `vctrl` at 0.9 V, against
59 pA before the packets, which moves `vctrl` by about 110 mV through the 30 µs outage of `leakage_125c`
(model bench at tt). The return after an outage presets and searches again, so the scenario still holds.

## Differences from the circuit

The model's correction circuit differs from `blocks/correction.spice` in four points, each a change that
the model needed to meet its scenarios and that a few gates can build. It also steers by the sign of a
step where `blocks/step_detect.spice` gives one, which it does not yet. Until the circuit follows, the
model's strike and loss figures are those of the changed circuit.

| Point | Circuit | Model | Model run without the change |
|---|---|---|---|
| Late request | Waits for equal levels like every request | Moves the selector at once | tt: `strike_late` leaves a 25% runt at 500 MHz and 18% at 640 MHz |
| Steering condition | `gap` and `gap_seen` low | Same flag two periods running, or the step's sign | tt, 1 pC at 640 MHz: one packet, then the selector stays on the reference until the lock detector's mask limit, and lock is lost |
| Step sign | One `step` output | The sign from `step_up` and `step_down` once the block has them | ff_cold, -1 pC at 640 MHz: the line is 0.57 of a period late, reads early, and steering runs to `v_low` |
| `ref_miss` release | When `sel_enable` falls | Two clean periods, or two periods after `sel_enable` fell, with both inputs low | `missing_edge`: the detector slips a period, `vctrl` runs to `v_high` and the loop searches again |
| Steering count | None | 64 periods after each move | none seen; the count keeps a stuck steering off the clamps |

## Running

The bench `model` in `signoff/llatik.toml` runs `benches/model_bench.py`, which measures the blocks at the
corner, writes `model_parameters.sv` into the run folder and runs the model. To run the model again by hand
on the parameters of an earlier run, give that file:

```
make -C model run PARAMETERS=$PWD/build/work/model/model_tt/spec/model/tt/model_parameters.sv
```

The build goes to `build/model/` unless `BUILD` names another folder. There is no stored parameter file,
because every figure must come from the blocks as they are.

The bench prints the wall time of each block measurement as it goes and a summary at the end. The line
table takes most of it. The rate decks run at 640 and 800 MHz only, because the row asks for 640 MHz,
and the correction deck ramps the line over 14 periods from 12% slow to 12% fast of each rate.

The bench `agreement` runs the same script with the argument `agreement`. It measures the blocks, writes
the parameters and goes on to `benches/agreement.py`, leaving out the rate decks and the scenarios. Its
transistor run holds the logic's outputs with sources, as the logic holds them in lock, and lasts 87 ns.
It starts at the lock point of the line alone, timed with the top level's tap loads as in
`benches/lock_search.py`, at three points 80 mV apart around the model's estimate and then 10 mV either
side of the first crossing. The step comes at the 18th reference rise, and the bench fails if the
transistors are then more than 10 ps (an eighth of the step) from lock. The model settles for 1500
periods and is then set to the transistors' error at the step.

| Corner (signoff sim, schematic) | Model bench | Agreement | `step_error_pct` |
|---|---|---|---|
| tt | 24.3 min | stopped at its 35 min limit in the transistor run | none |
| ss_hot | 18.0 min | failed its lock bound after 28 min | none, the transistors were 14.4 ps from lock at the step (bound 10 ps) |

At ss_hot the line alone locked at 0.7581 V against 0.7819 V from the model's table. The first feedback
edge after `start` came 89 ps late, and the loop then sat 17 to 22 ps late and closed on lock by about
1 ps a period, so 18 periods left it 14.4 ps from lock. With the earlier start, 60 ps early from the
table, the step came 62 ps from lock. The line-alone search puts the start some 20 ps from the whole
loop's lock at ss_hot, where the loop's share is about 0.05 a period.

The lock window, measured by the model bench at 640 MHz:

| Corner | Early edge | Late edge | `early_w` delay | `late_w` delay | Late path |
|---|---|---|---|---|---|
| tt | 97.4 ps | 111.0 ps | 225.2 ps | 207.0 ps | 318 ps |
| ss_hot | 127.4 ps | 145.3 ps | 292.1 ps | 271.9 ps | 417 ps |
| ff_cold | 78.4 ps | 76.0 ps | 164.4 ps | 161.1 ps | 237 ps |

The model rows of this revision, from `signoff sim signoff/llatik.toml model --corner C`:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `cold_lock_us` | 2.41 | 2.17 | 3.27 |
| `bandwidth_min_mhz` | 5.748 | 2.535 | none, `step_400` missed |
| `bandwidth_max_mhz` | 6.861 | 3.575 | none, `step_400` missed |
| `bandwidth_mhz` | 5.769 | 2.979 | 12.14 |
| `bandwidth_step_mhz` | 6.653 | 2.984 | 12.53 |
| `fmax_mhz` | 800 | 640 | 800 |
| `steer_charge_fc` | 95.37 | 82.06 | 98.27 |
| `step_threshold_up_mv` | 120.5 | 143.5 | 106.5 |
| `step_threshold_down_mv` | 70.5 | 82.5 | 53.5 |
| `step_lag_ns` | 35.44 | 45.58 | 29.93 |
| `assertion_failures` | 4 | 4 | 7 |
| `scenarios` | 55 | 55 | 55 |

At both corners `strike_stage6_640`, `strike_late`, `strike_late_640` and `stopped_line_low` missed their
expectation, each with one `ph0` high pulse cut short by the late request (0.463 and 0.682 ns at tt,
0.364 and 0.583 ns at ss_hot, at 640 and 500 MHz). `fail_high` raised `cal_fail` in band 3 after 1.91 µs
at tt (1252 MHz) and 2.56 µs at ss_hot (935 MHz).
At ff_cold (27.3 min) `step_400`, `sweep_606`, `strike_late`, `strike_late_640`, `stopped_line_low` and
the four `filter_strike_640_down_*` strikes missed, and `fail_high` raised `cal_fail` in band 3 after
1.40 µs (1707 MHz).

| Run (signoff sim, schematic, tt) | Line table | Whole bench |
|---|---|---|
| One operating point per point, 8 levels | 1029 s | 25.8 min |
| One transient, 7 levels | 273 s | 7.9 min |
| The same with the lock window deck (426 s), on a machine with a load of about 6 | 645 s | 24.3 min |

These plusargs (`PLUSARGS=...`) override the measured values for sizing runs. Their results are not bench
figures.

| Plusarg | Effect |
|---|---|
| `+steer_fc=Q` | Fixed steering charge of Q fC a pulse in place of the packet |
| `+packet_ff=C` | Packet capacitance of C fF |
| `+steer_periods=N` | Steering count of N periods |
| `+step_mv=V`, `+step_up_mv=V`, `+step_down_mv=V` | Step thresholds in mV |
| `+step_lag_ns=T` | Step detector lag in ns |
| `+step_sign` | Step detector with a sign output |
| `+steering` | Run only the steering sweep below |

## Scenarios

Each scenario prints one `scenario` line with its results and `expectation=held` or `expectation=missed`.
The assertions run through every scenario.

| Scenario | Expectation |
|---|---|
| `cold_400`, `cold_500`, `cold_640` | Lock from reset within 10 µs, with `vctrl` between the clamps and no `cal_fail` |
| `step_400`, `step_500`, `step_640` | A 1% delay step in lock decays, and its rate gives the bandwidth |
| `sweep_*` | Cold start from 400 to 640 MHz in 2% steps, each as `cold_*` |
| `fail_low`, `fail_high` | `cal_fail` within 10 µs and no lock, at rates 20% below the lowest and 20% above the highest lockable rate |
| `edge_350`, `edge_700` | Lock or `cal_fail` within 10 µs, never neither |
| `strike_early` | A gap at tap 3 in lock costs no `ph0` pulse, and the selector returns to the line |
| `strike_stage6_640` | The same at tap 6 and 640 MHz |
| `strike_late`, `strike_late_640` | A gap at tap 8 at 500 and 640 MHz costs at most one `ph0` pulse |
| `reference_loss_locked`, `reference_loss_locked_high`, `reference_loss_searching` | Twenty missing periods, the reference stopping low or high, drop `present`, freeze and unlock, and the return gives a fresh preset and a lock within 10 µs |
| `stopped_line_high`, `stopped_line_low` | A line stopped for 2 µs in lock with tap 8 high or low drops `locked` within 32 `clk_div` periods, and ends in lock or `cal_fail` once it runs again |
| `leakage_125c` | After 30 µs without reference and with the leakage measured at 125 °C, the loop locks again within 10 µs |
| `drift_slow`, `drift_fast` | A 10% change of line delay after lock either keeps the lock or leads to a fresh search and a new lock |
| `filter_strike_640_down_*`, `filter_strike_640_up_*` | 1 pC on the filter at 640 MHz, at 0, 1/4, 1/2 and 3/4 of the period after a reference edge, costs no `ph0` pulse, keeps the lock and returns the selector |
| `activity_fall_a`, `activity_fall_b_640` | `present_a` at 500 MHz or `present_b` at 640 MHz held low for 2 ns in lock gives no `freeze`, no preset and no loss of lock, and leaves the band, `vctrl` (within 1 mV) and every `ph0` pulse as they were |
| `clamp_fast`, `clamp_slow` | At the rate that puts the lock of band 0 45 ps past `v_high`, or of band 3 45 ps past `v_low`, inside the lock window, the search ends in `cal_fail` or in a lock at one period in another band away from the clamps, never in a lock at the clamp |
| `long_line_band2`, `long_line_band3` | A strapped start with `vctrl` 10 mV above `v_low`, at the rate that the band locks mid-window, has the line about 1.5 periods long when `start` rises, and must lock at one period or raise `cal_fail` |

The lowest lockable rate is the inverse of the rising-edge delay of band 3 at `v_low`, and the highest is
that of band 0 at `v_high`, both read from the measured line table. The bench prints both and the two rates
that must fail. With the line as it is, 350 and 700 MHz lie inside that range at every corner, so
`edge_350` and `edge_700` lock.

With the measured lock window, `strike_late`, `strike_late_640`, `strike_stage6_640` and
`stopped_line_low` miss at tt, each with one `ph0` high pulse that the late request cuts short (0.463 ns
at 640 MHz, 0.682 ns at 500 MHz). In earlier runs with the design values (90 ps window, 80 ps
flag) only `strike_late_640` missed, with a 39% pulse. The late request must act within a tenth of the period
(156 ps at 640 MHz) to pass. With the late sample taken 50 ps after a 90 ps window (140 ps after the
reference), a sizing run on earlier tt parameters passed it and left no assertion failure at tt. The
circuit's late request waits for equal levels, which the model without its change showed as an 18%
runt, so the correction circuit needs a late path of at most about 140 ps, against the 318 ps it has.

The 60% bound and the slot count add misses. On the logic bench's parameters (`make -C model run
PARAMETERS=$PWD/tests/cases/logic_parameters.sv`), the late request leaves a `ph0` low pulse of 1.208 ns
(60.4%) at 500 MHz in `strike_late` and `stopped_line_low`, because the 170 ps of the late path add to a
tap-8 fall some 40 ps early. At 640 MHz the low pulse is 0.971 ns (62%). Sizing runs on the same
parameters with the late sample taken earlier found the bound. At 50 ps after the window (140 ps after the
reference) the low pulse at 640 MHz was still 0.941 ns (60.2%), and at 35 ps (125 ps) all three scenarios
held with no assertion failure, so the late path must be at most about 125 ps. In `stopped_line_high` the
selector waits for equal levels and moves only once the reference has risen, so `ph0` stays high for 3 ns
and the reference edge it passes gives no rise. `reference_loss_locked_high` holds its expectation but
trips two assertions, `ph0` high past 60% of the period and `present` falling while the selector passes
the reference. A reference that stops high reads as a gap at tap 1 with `early` low, and the
missing-reference check in the correction circuit looks only for a reference that stays low, so
`ref_miss` stays low, the selector moves to the dead reference at the next tap-8 rise, and `locked`
stays high until `present` falls 5 ns after the last edge. `ph0` then stays high for 42 ns, until the
reference returns. A reference that stops low raises `ref_miss`, which drops `locked` as `ph0` falls, so
no bound applies to the long low level that follows. Both assertions judge the stopped-high case rightly,
because the loop still claims the clock there, and the bound is left as it is. A scratch copy of the
model with one more look at the reference, raising `ref_miss` when the reference is still high at the
rise of tap 6, cleared both assertions and changed no other logic case. A circuit for that look was
drawn and run but not taken in, because it also fires on a line a third of a period early (see the
failure notes), so the model does not have it.

`stopped_line_high` is not the same case, because the reference runs and every one of its periods is
defined, so the bound applies. The selector needs equal levels to move, and a tap 8 stopped high and a
reference that is low meet only at the next reference rise, which then gives `ph0` no rise. A move as
soon as the stopped line is read, 0.52 ns after the reference fell on the logic bench's parameters
(window, second look and flag delay), would leave a high pulse of 76% and a low pulse of 24% at 500 MHz.
The move must come within a tenth of a period of the reference's fall to meet the bound, and the second
look, placed to pass a tap 8 of up to 60% duty, cannot give that. This case needs a correction circuit
that reads a tap 8 still high sooner after the reference falls and moves at once.

The step detector's thresholds follow temperature. In 1 mV steps the model bench measured +120.5 and
-70.5 mV at tt, +143.5 and -82.5 mV at ss_hot and +106.5 and -53.5 mV at ff_cold. The 10 mV steps
alone gave +125, +145 and +105 mV, because they put each threshold mid-step. At ss_hot 1 pC on the
filter moves `vctrl` by 156 mV, so the rising strikes trip the detector and all four pass. The +155 mV
recorded here before came from an earlier revision of the step detector.
At ff_cold 1 pC on the filter moves `vctrl` by 198 mV, and a falling strike leaves the line more than
half a period late, so without the step's sign all four `filter_strike_640_down_*` strikes steer the
wrong way and lose lock. With `+step_sign` on the same parameters all four pass.

## Steering sweep

`+steering` locks at 400, 500 and 640 MHz and moves the line by 0.38 of a period each way with a charge
on the filter (at most 1.5 pC, so less where the line cannot move that far), then counts the periods on
the reference, the steering pulses and the reversals of direction, for a fixed steering charge from 4 to
500 fC a pulse. Run it with the steering count raised past the lock detector's mask limit
(`+steer_periods=1000`) to find the charges that recover before that limit.

With step thresholds of 100 mV, a 20 ns lag and the step's sign, on parameters from model bench block
runs of the schematic before the steering pump was added, every rate and direction recovered from 15 fC
to 180 fC a pulse at tt, ss_hot and ff_cold. Below 15 fC the lock detector's mask limit came first. At
250 fC and above, ff_cold hunted across the window (26 to 48 reversals) and lost lock, as did tt at 350 fC
(400 MHz) and 500 fC (500 MHz). With the 64-period steering count the lower end rises to 30 fC, because
20 fC needs up to 74 periods.

## Assertions

The model counts an assertion failure in these cases, each printed apart in the summary:

| Summary count | Failure |
|---|---|
| `selector_failures` | The selector passes a reference edge to `ph0` while `locked` is low, moves to the reference while `present` is low, or is on the reference when `present` falls |
| `pulse_failures` | A `ph0` pulse, high or low, is shorter than 40% or longer than 60% of the period while the clock is in use, that is while `locked` is high or the selector passes the reference |
| `slot_failures` | A reference edge that the selector passes does not give exactly one `ph0` rise within half a period of it |

`present` is the union of the two activity inputs, as the logic sees it. It is read as it falls and as
the selector moves, because the reference edge that reaches `ph0` also sets it. A long pulse counts once,
at the moment it passes 60% of the period in use, or when it ends in use. The selector passes an edge when
it is on the reference a quarter of a period after it, which takes in the late request. While the selector
stays on the reference, a reference edge that fails to come leaves its slot empty and counts, until
`present` falls.

Short `ph0` pulses while the search sweeps the line are not assertion failures, because nothing uses `ph0`
before lock. The model counts them apart and prints them as `short_pulses_searching`.

Every scenario line ends in `expectation=held` or `expectation=missed`. The model prints the number of
scenarios that missed, followed by their names, as `summary scenario_misses`, and the model bench prints
it as the figure `scenario_misses`, which has a row at 0. A scenario that misses stays in the list.

## Logic bench

The logic bench, `tests/logic_bench.py`, closes the logic's loops around the model at fixed nominal
parameters and runs at no corner. It runs the model with `+logic`, which selects these cases.

| Case | Checks |
|---|---|
| `cold_400`, `cold_500`, `cold_640` | Cold start from reset with no register write |
| `fail_low`, `fail_high` | Calibrations that cannot succeed set `cal_fail` |
| `reference_loss_searching`, `reference_loss_locked`, `reference_loss_locked_high` | Freeze, unlock, fresh preset and lock after a lost reference |
| `drift_slow`, `drift_fast` | Drift after lock |
| `activity_fall_a` | `present_a` held low for 2 ns in lock changes nothing, as the scenario of that name |
| `hold_mask` | `hold` and `late` rising and falling together for three `clk_div` periods, then two pulses in one period, keep the lock |
| `hold_stuck` | A stuck `hold` drops `locked` after 16 to 20 masked samples, and the loop locks again |
| `switch_count` | `switched` high at reset release counts nothing, and five switchovers four periods apart count five |
| `strap_start` | With the straps set, `preset` never rises and the loop locks in the strapped band |
| `missing_edge` | One missing reference edge in lock raises `ref_miss`, and the loop locks again in its band with no preset |
| `extra_edge` | An extra tap-8 pulse in lock starts no new search |
| `adjacent_bands` | At 690 MHz band 0 locks below `s_low` and band 1, slowed 17.4 %, above `s_high`, and the search returns to band 0 |
| `clamp_low_band0`, `clamp_low_band3` | A band whose lock lies at `v_low` is left for the next band, or band 3 ends in `cal_fail` |
| `clamp_high_band0`, `clamp_high_candidate` | A band whose lock lies at `v_high` ends in `cal_fail`, or the search returns to the candidate |
| `fast_end_700` | Band 0 slowed until it is 50 ps slow at `v_high` at 700 MHz ends in `cal_fail` or a lock off the clamps |
| `clamp_touch_run`, `clamp_touch_strike` | A clamp touched in lock and left within the steered recovery starts no new search |
| `clamp_persist_run` | A clamp that persists in lock starts a new search and a lock off the clamps |

A case fails when it misses its expectation or trips an assertion, and a failed case stays in the count. A lock that the search sees at a clamp may sit a few mV inside the threshold, where the pump's own clamp
stops `vctrl`, so the clamp cases take a lock within 10 mV of a threshold as a lock at the clamp. On this
revision's parameters `reference_loss_locked_high` fails with two assertions (see the scenarios above),
and `clamp_persist_run` starts its new search 816 ns after `v_high` first reaches the logic and locks in
band 1 (`python3 tests/logic_bench.py`, logic model).
The pulses that the extra tap-8 pulse itself puts on `ph0`, and the one reference slot that holds them,
are counted apart in `extra_edge`, because no correction after tap 8 can remove them. The bench prints
`failures` and `cases`.

The parameters are `tests/cases/logic_parameters.sv`, a copy of the `model_parameters.sv` that the model
bench wrote at tt. To refresh them, run the model bench at tt and copy its file over, keeping the first
comment lines that say where it came from.
