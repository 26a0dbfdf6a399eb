# Loop model

The loop model is a real-number model of Llatik in SystemVerilog, run in Icarus. It closes the loop around
the real control logic, `rtl/llatik_logic.sv`, and takes every analog number from block simulations at one
corner. It is a model, and its figures are model figures.

## Blocks

| Model | Behaviour |
|---|---|
| `delay_line_model` | Eight stages. Each passes an edge after an eighth of the measured line delay at the `vctrl` and band that the edge finds, separately for rising and falling edges. Where the table holds no delay, the edge dies. |
| `phase_detector_model` | Up and down flip-flops, cleared together after the measured minimum pulse. Held in reset while `start` is low or `hold` is high. The first feedback edge after `start` arms it and sets down. |
| `pump_filter_model` | `vctrl` integrates the measured up, down and preset currents into the measured capacitance on `vctrl`. `v_low` blocks down, `v_high` blocks up, `hold` and `freeze` block both. A leakage current and a charge strike can be added. |
| `window_comparator_model` | `v_low`, `s_low`, `s_high` and `v_high` at the measured thresholds. |
| `correction_model` | Thirty-two samplers on the taps, clocked by earlier taps as in the circuit, the lock window samplers (90 ps), the missing-reference check, `hold` and the selector. |
| `activity_model` | `present` falls 5 ns after the last reference edge. |
| `divider_model` | Divide-by-eight that parks at zero while `rst_n` is low. |

The line table comes from two 4 ns pulses sent through the pad and the receiver, timed from `tap0` to
`tap8` on the second pulse, with every tap, the reference replica buffer and the correction circuit
loaded as in `blocks/llatik.spice`. Each point starts from its own operating point, with the
simulator's default tolerances, because looser ones let the slow-end bias settle near 0 V. A pulse
that does not reach `tap8` within 5 ns marks the point as stopped.

The correction circuit's window (90 ps) and sampler delay (80 ps) and the activity detector's 5 ns are the
circuit's design values, not measurements. The pump's steering inputs for the filter-strike recovery do not
exist yet, so the model steers nothing while the selector passes the reference.

## Running

The bench `model` in `signoff/llatik.toml` runs `benches/model_bench.py`, which measures the blocks at the
corner, writes `model_parameters.sv` into the run folder and runs the model. To run the model again by hand
on the parameters of an earlier run, give that file:

```
make -C model run PARAMETERS=$PWD/build/work/model/model_tt/spec/model/tt/model_parameters.sv
```

The build goes to `build/model/` unless `BUILD` names another folder. There is no stored parameter file,
because every figure must come from the blocks as they are.

## Scenarios

Each scenario prints one `scenario` line with its results and `expectation=held` or `expectation=missed`.
The assertions run through every scenario.

| Scenario | Expectation |
|---|---|
| `cold_400`, `cold_500`, `cold_640` | Lock from reset within 10 µs, with `vctrl` between the clamps and no `cal_fail` |
| `step_400`, `step_500`, `step_640` | A 1% delay step in lock decays, and its rate gives the bandwidth |
| `sweep_*` | Cold start from 400 to 640 MHz in 2% steps, each as `cold_*` |
| `fail_low`, `fail_high` | `cal_fail` within 10 µs and no lock, at rates 20% below the lowest and 20% above the highest lockable rate |
| `strike_early` | A gap at tap 3 in lock costs no `ph0` pulse, and the selector returns to the line |
| `strike_late` | A gap at tap 8 in lock costs at most one `ph0` pulse |
| `reference_loss_locked`, `reference_loss_searching` | Twenty missing periods drop `present`, freeze and unlock, and the return gives a fresh preset and a lock within 10 µs |
| `leakage_125c` | After 30 µs without reference and with the leakage measured at 125 °C, the loop locks again within 10 µs |
| `drift_slow`, `drift_fast` | A 10% change of line delay after lock either keeps the lock or leads to a fresh search and a new lock |
| `filter_strike_640_down`, `filter_strike_640_up` | 1 pC on the filter at 640 MHz costs no `ph0` pulse and keeps the lock |

The lowest lockable rate is the inverse of the rising-edge delay of band 3 at `v_low`, and the highest is
that of band 0 at `v_high`, both read from the measured line table. The bench prints both and the two rates
that must fail.

Some scenarios show faults of the correction circuit and its steering that are not fixed yet, and they
report `expectation=missed` with their assertion failures counted. These are the late strike at tap 8,
which costs a runt, the loss of the reference in lock, which cuts the last `ph0` pulse, a stopped line that
reads as locked, and the filter strikes.

## Assertions

The model counts an assertion failure in two cases:

- the selector passes a reference edge to `ph0` while `locked` or `present` is low;
- a `ph0` pulse, high or low, is shorter than 40% of the period while the clock is in use, that is while
  `locked` is high or the selector passes the reference.

Short `ph0` pulses while the search sweeps the line are not assertion failures, because nothing uses `ph0`
before lock. The model counts them apart and prints them as `short_pulses_searching`.

## Logic bench

The logic bench, `tests/logic_bench.py`, closes the logic's loops around the model at fixed nominal
parameters and runs at no corner. It runs the model with `+logic`, which selects these cases:
`cold_400`, `cold_500`, `cold_640`, `fail_low`, `fail_high` (the calibrations that cannot succeed),
`reference_loss_searching`, `reference_loss_locked`, `drift_slow` and `drift_fast`. A case fails when it
misses its expectation or trips an assertion, and a failed case stays in the count. The bench prints
`failures` and `cases`.

The parameters are `tests/cases/logic_parameters.sv`, a copy of the `model_parameters.sv` that the model
bench wrote at tt. To refresh them, run the model bench at tt and copy its file over, keeping the first
comment lines that say where it came from.
