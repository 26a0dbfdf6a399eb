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
 ref_in ─► receiver ─┬─► tap-buffer replicas ─► dummy selector ─────────────────► PFD ref
                     │                                                             │ up/dn
                     ├─► delay line (8 stages, band[1:0]) ◄─ vctrl ◄─ pump ◄───────┘
                     │      │ tap1..tap8     ▲ pbias          ▲ hold, freeze, preset, clamps
                     │      │                └ replica bias ──┤ nbias     filter (MIM, 5 pF)
                     │      ▼                                 └ window comparator ─► v_low, v_high
                     │   tap buffers ─► hit registers, dummy selectors ─► ph1..ph7
                     │      │ tap 8 (buffered)
                     ├──────┴─► correction circuit ─► ph0 ─► PFD fb
                     │                 ▲ sel_enable      │ hold, early, late, ref_miss, switched
                     └─► divide-by-8 (TSPC) ─► clk_div ─► logic (SystemVerilog, d_cosim in benches)
```

## Results

Every figure below is from the schematic, simulated in ngspice with the SKY130 models at the corner named,
by the bench named. The sign-off runs all of them at tt, ss_hot (ss, 1.71 V, 125 °C) and ff_cold (ff,
1.89 V, −55 °C). Rows that are not met yet are listed, with their reasons, in `signoff/pending`.

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Band 0 delay at the upper threshold | ≤ 1.5625 ns | 1.10 ns | 1.555 ns | 0.727 ns | `line` |
| Band 3 delay at the lower threshold | ≥ 2.5 ns | 4.33 ns | no pulse passes | 2.68 ns | `line` |
| Least band overlap | ≥ 10 % | 53 % | 58 % | 49 % | `line` |
| Stop voltage of band 3 | | none down to 0 V | 0.627 V | none down to 0 V | `line` |
| Gain of band 3 at the thresholds | | 1.78, 1.80 ns/V | 4.56, 2.70 ns/V | 0.81, 1.16 ns/V | `line` |
| Lock time (time after which the phase error stays under 50 ps) | ≤ 1000 ns | 190 ns | locked at two periods | not locked in band 1 (`strike_early` search) | `loop` |
| Static phase error | ≤ 50 ps | 2.8 ps | | | `loop` |
| Adjacent phase intervals in lock | 250 ps | 241 to 268 ps | | | `loop` |
| Power in lock at 500 MHz | ≤ 6 mW | 5.03 mW | | | `loop` |
| Missed pulses, four 1 pC strikes in stage 3 | 0 | 0 | not in lock | not in lock | `strike_early` |
| Duty cycle of `ph0` through the switchovers | 45 to 55 % | 47.9 to 52.7 % | | | `strike_early` |
| Selector switchovers in the strike run | | 9 | | | `strike_early` |
| `vctrl` step in a strike window | | 9.3 mV | | | `strike_early` |
| Unknown logic outputs after reset | 0 | 0 of 16 | | | `reset` |

The `loop` run starts the whole transistor loop in band 1 with `start` raised at 112 ns and the line
about a quarter period late, and simulates 560 ns. The loop is not yet locked at ss_hot and ff_cold
because its benches start in band 1, which covers 500 MHz only at tt. At ss_hot the line starts 1.8
periods long and the loop locks at two periods, which the bench now rejects. The band search of the sequencer, which picks the band at each corner, is not built
yet. At ss_hot band 3 passes no pulse at the lower threshold of the window, so the line misses its
range there.

Transistor counts: 1350 in the whole loop, of which the correction circuit holds 610.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ± 5 % |
| `ref_in` | input | reference, 400 to 640 MHz, CMOS levels from the pad |
| `ph0` | output | 0° clock, corrected, for the coarse counter |
| `ph1` to `ph7` | output | taps 1 to 7, 45° apart |
| `rst_n` | input | asynchronous reset, released synchronously |
| `reg_addr[1:0]`, `reg_wdata[7:0]`, `reg_write` | input | register port, sampled on `clk_div` |
| `reg_rdata[7:0]`, `locked` | output | register read data and lock status |

## Registers

The loop leaves reset disabled. Write the control register to start it, either with the band override
set (no preset and no search, as the benches do) or without.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | control | read, write | 0 enable (reset 0), 1 restart (self-clearing), 2 band override, 4:3 override band |
| 1 | status | read, write 1 to clear a sticky bit | 0 locked, 1 loss of lock (sticky), 2 loss of reference (sticky), 3 `cal_fail`, 5:4 band |
| 2 | switchovers | read, any write clears | count of moves to the reference, saturating at 255 |
| 3 | lock counts | read, write | 3:0 samples to lock minus 1 (reset 15), 7:4 samples to unlock minus 1 (reset 3) |

## Using the project

You need the `signoff` command, which is the project's sign-off. It runs every bench at the typical, slow
and fast corners and holds each figure to the specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off. Until then it ends `SIGNOFF OPEN` and lists what is still open, which is kept
in `signoff/pending`.

The other tools are ngspice 45 with XSPICE and `d_cosim`, Verilator, Icarus Verilog, Python 3 with NumPy and
pytest, and the SKY130 PDK under `$PDK_ROOT`. Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | builds the logic and runs the closed loop at typical, printing its figures |
| `make check` | runs the unit tests and the RTL test, then `signoff run signoff/llatik.toml` |

`make design` runs the block design decks in `benches/design/` at typical, outside CI. `make scaffold`
closes the loop on behavioural stand-ins (`benches/scaffold/`) and then swaps one block group at a time
to transistors. In its last run every group locked at tt, settling in 86 to 223 ns of a 320 ns run. That
run used the correction circuit from before the change to its `ref_miss` latch described in
`doc/failures.rst`.

## Simulation time

Each run takes one core. The times below are wall-clock times of the runs in one CI run of
`signoff run` on an 8-core machine, with up to seven runs sharing it, read from the run folders.

| Bench | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| `line` | 6.0 min | 6.6 min | 13.0 min | |
| `loop` | 37.5 min | 25.8 min | 60.2 min | 15 min on one core |
| `strike_early` | 22.8 min | 17.2 min | 34.3 min | |
| `reset` | under 1 s | | | |

The loop run misses its budget of 15 minutes by a factor of 2.5 at tt. The runs add up to about
223 CPU-minutes against the plan's 180, and the whole CI run took 61 minutes. The loop holds about 1350
transistors, and ngspice takes about 100 time points a nanosecond because an edge falls every 30 ps
somewhere in the line.

## Files

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit for each block, and the top level `llatik.spice` |
| `rtl/` | the logic: sequencer, lock detector, reference monitor, registers |
| `benches/` | sign-off decks, their measurement scripts, design decks and the loop scaffold |
| `tests/` | unit tests of the measurements and of the logic |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, failure notes |
