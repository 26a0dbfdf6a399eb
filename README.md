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

```
 ref_in ─► receiver ─┬─► lead stage ─ tap0 ─► replica tap buffer ─► dummy selector ──► PFD ref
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

After reset the logic presets `vctrl` to the fast end and searches the four bands from band 0. A band is
left when the line is still early at the lower clamp, when the lock lies below the lower search threshold
(the band is then kept as a candidate), or after 64 `clk_div` samples without lock. The search ends in the
first band that locks at or above the lower search threshold, or returns to the candidate, and sets
`cal_fail` when no band can lock. A loss of the reference (`present` low for about 5 ns) freezes the pump
and starts a new search when the reference returns.

## Results

The figures below come from one CI run of `.ci/run` on a clean clone, with separate `signoff sim` runs
of the `loop` bench at ss_hot and ff_cold as described under Simulation time. The `line`, `loop` and
`strike_early` figures are from the schematic, simulated in ngspice with the SKY130 models, and the
`model` figures are from the real-number model fed by block simulations of the schematic at the same
corner. The corners are tt, ss_hot (ss, 1.71 V, 125 °C) and ff_cold (ff, 1.89 V, −55 °C). Rows that are
not met yet are listed, with their reasons, in `signoff/pending`.

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Band 0 delay at the upper threshold | ≤ 1.5625 ns (budget 1.25) | 0.929 ns | 1.237 ns | 0.687 ns | `line` |
| Band 3 delay at the lower threshold | ≥ 2.5 ns (budget 2.8) | 3.49 ns | 3.93 ns | 3.02 ns | `line` |
| Least band overlap | ≥ 10 % | 60 % | 40 % | 74 % | `line` |
| Narrowest tap-8 pulse, every band, from 0.23 V below the lower clamp | ≥ 40 % | 46.8 % | 46.1 % | 45.4 % | `line` |
| Lower threshold above the stop voltage | ≥ 0.3 V | 0.66 V (passes to 0 V) | 0.63 V (passes to 0 V) | 0.69 V (passes to 0 V) | `line` |
| Line gain at the 500 MHz lock point | 0.25 T to 2.2 T per V (budget) | 3.96 ns/V (1.98 T) | 2.97 ns/V (1.48 T) | 5.49 ns/V (2.74 T) | `line` |
| Band the search picks at 500 MHz | | 2 | 1 | 3 | `loop` |
| Settling time, from t = 0 (start rises near 104 ns) | ≤ 1000 ns | 164 ns | 168 ns | 268 ns | `loop` |
| Static phase error | ≤ 50 ps | 2.8 ps | 11.0 ps | 2.4 ps | `loop` |
| Worst phase interval error in lock | ≤ 5 ps at tt | 4.0 ps | 10.5 ps | 3.2 ps | `loop` |
| Power in lock at 500 MHz | ≤ 6 mW at tt | 5.94 mW | 4.93 mW | 7.33 mW | `loop` |
| Missed pulses, four 1 pC strikes in stage 3 | 0 | 0 | 0 | 0 | `strike_early` |
| Duty cycle of `ph0` through the switchovers | 45 to 55 % | 48.3 to 52.5 % | 46.4 to 52.4 % | 47.6 to 50.3 % | `strike_early` |
| Selector switchovers in the strike run | | 8 | 8 | 8 | `strike_early` |
| `vctrl` step in a strike window | | 1.2 mV | 4.8 mV | 1.5 mV | `strike_early` |
| Cold start to lock, worst of 400, 500 and 640 MHz | ≤ 10 µs | 2.51 µs | 2.13 µs | 2.23 µs | `model` |
| Loop bandwidth over 400 to 640 MHz | 1 to 35 MHz | 5.7 to 6.6 MHz | 2.6 to 3.3 MHz | 10.0 to 14.1 MHz | `model` |
| Loop bandwidth at 500 MHz | 4.5 to 7.5 MHz at tt | 5.7 MHz | 3.0 MHz | 11.6 MHz | `model` |
| Highest rate at which divider, detector and correction work | ≥ 640 MHz | 800 MHz | 800 MHz | 800 MHz | `model` (block runs) |
| Model assertion failures | 0 | 5 | 4 | 6 | `model` |
| Model scenarios run | ≥ 6 | 42 | 42 | 42 | `model` |
| Logic bench failures, of 9 cases | 0 | 1 | | | `logic` |
| Unknown logic outputs after reset | 0 | 0 of 16 | | | `reset` |

The `loop` bench first searches the band and the lock point on the open loop at the corner, applying the
sequencer's own rule, then starts the whole transistor loop with the band strapped and `vctrl` set a
quarter period away from lock, and runs for the settling time estimated from the searched error curve plus
at least 330 ns. `strike_early` starts in lock the same way and strikes stage 3 with 1 pC in both halves of
the period and in both polarities.

Transistor counts, from the netlists: 1749 in the top level with the kit cells, of which the correction
circuit holds 656.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ± 5 % |
| `ref_in` | input | reference, 400 to 640 MHz, CMOS levels from the pad |
| `ph0` | output | 0° clock, corrected, for the coarse counter |
| `ph1` to `ph7` | output | taps 1 to 7, 45° apart |
| `rst_n` | input | asynchronous reset, released synchronously |
| `strap_band[1:0]`, `strap_override` | input | sampled while `rst_n` is low; the override starts the loop in the strapped band with no preset and no search |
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
| 3 | lock counts | read, write | 3:0 samples to lock minus 1, 7:4 samples to unlock minus 1 | 0x3F |

## Using the project

You need the `signoff` command, which is the project's sign-off. It runs every bench at the typical, slow
and fast corners and holds each figure to the specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off. Until then it ends `SIGNOFF OPEN` and lists what is still open, which is kept
in `signoff/pending`.

The other tools are ngspice 45 with XSPICE and `d_cosim`, Verilator, Icarus Verilog, Python 3 with NumPy and
pytest, and the SKY130 PDK under `$PDK_ROOT`. `tools/install.sh` installs the Debian and Python packages
that are missing, and stops if `signoff` or the PDK is absent. Both commands below call it first.

| Command | What it does | Results | Time on 8 cores |
|---|---|---|---|
| `make loop` | builds the logic and runs the closed loop at typical | printed, and kept in `build/loop/` | about 39 min at tt with the machine loaded, less alone |
| `make check` | runs the unit tests, the logic test, then `signoff run signoff/llatik.toml` | printed, and kept in `build/signoff/llatik/` (`report.json`, `spec/table.md`) | about 50 min |

`make design` runs the block design decks in `benches/design/` at typical, outside CI. Decks of the line
take their corner header from `LINE_CORNER`, which the target writes for tt. The target was changed in
this revision and has not been run as a whole since. `make scaffold` closes the loop on behavioural
stand-ins (`benches/scaffold/`) for an older port list and was not run for this revision.

## Simulation time

Each run takes one core. The times below are wall-clock times from the CI run named above, with up to
eight runs sharing the 8-core machine, read from the run folders.

| Bench | tt | ss_hot | ff_cold | Simulated |
|---|---|---|---|---|
| `loop` | 35 min (search 3.8 min) | not in this run | 48 min (search 7.0 min) | 540 to 600 ns of the whole loop, after the search |
| `strike_early` | 22 min (search 4.7 min) | 18 min (search 4.3 min) | 31 min (search 8.3 min) | 295 ns, after the search |
| `line` | 10 min | 9 min | 16 min | |
| `model` | 15 min | 18 min | 19 min | block runs, then the model |
| `logic`, `reset` | under 10 s | | | |

The whole `.ci/run` took about 50 minutes, with the ff_cold loop run as its longest path. Every loop and
strike run above took its wall time with eight runs sharing the machine. The loop runs at tt and ff_cold
are over the 30 minutes a corner beyond which the specification asks for its two-run scheme, which is not
built yet and is listed in `signoff/pending`. The ss_hot loop run of this CI run stopped after its search,
because band 1 reaches no quarter-period error there. The bench now starts such a band from the largest
error it reaches, and the ss_hot figures in the results table come from a separate `signoff sim` run of
the same bench (`signoff sim signoff/llatik.toml loop --corner ss_hot`), which started band 1 459 ps
late. After this CI run the loop bench was also changed to refine wide search
brackets and to run at least 600 ns, because the ff_cold run settled only at 268 ns after a start 125 ps
beyond its quarter period. The ff_cold settling time is that CI run's, which missed the 300 ns that must
follow it by 28 ns. The other ff_cold loop figures come from an earlier `signoff sim` run of the bench with
a start 502 ps late, before the follower was cut from eight to five units of current, and a run of the
changed bench at ff_cold had not finished when this revision was written.

## Files

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit for each block, and the top level `llatik.spice` |
| `rtl/` | the logic: sequencer, lock detector, reference monitor, registers |
| `model/` | the real-number model of the loop, run in Icarus around the real logic |
| `benches/` | sign-off decks, their measurement scripts, design decks and the loop scaffold |
| `tests/` | unit tests of the measurements and of the logic, and the logic bench around the model |
| `tools/` | the install script |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, failure notes |
