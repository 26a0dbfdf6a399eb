#!/usr/bin/env python3
# Tap spacing under mismatch at 500 MHz

import os
import re
import time as clock

import numpy as np

import lock_search
import measure
from measure import MeasureError

PERIOD = 2e-9
TAPS = [f"tap{k}" for k in range(9)]
PHASES = [f"ph{k}" for k in range(8)]
BUFFERS = [f"buf{k}" for k in range(9)]

# Starting vctrl and gain of each band at tt, near its 500 MHz lock or the
# clamp it would lock beyond, from the loop's own search (band 1 locks at
# 0.735 V with 2.86 ns/V). Mismatch moved the line by 283 ps in one sample,
# past band 1's lower clamp, so the run steps to the band that the sequencer
# would take and repeats nearer the sample's own lock.
BANDS = {"tt": {0: (0.62, 1.5e-9), 1: (0.735, 2.86e-9), 2: (0.9, 2.0e-9)}}
FIRST_BAND = {"tt": 1}
CLAMPS = (11 / 30, 19 / 30)

# The first edge through the line came 67 ps later than the next ones in one
# sample at tt, while the bias left its operating point, so the second edge
# is read. The third agreed with it within 0.6 ps.
FIRST_EDGE = 0.2e-9
READ_FROM = FIRST_EDGE + PERIOD
STOP = READ_FROM + 3.3e-9

# Beyond this lock error the run is repeated nearer lock, up to four runs in
# all. Inside it, every stage takes an eighth of the error, which moved the
# phases at lock by 1.6 ps between errors of 283 and 150 ps (tt, one sample).
NEAR = 100e-12
ATTEMPTS = 4


def deck(netlist_includes, bands, first_band, vdd):
    half = vdd / 2
    low, high = (share * vdd for share in CLAMPS)
    vctrl, gain = bands[first_band]
    run = "\n".join([
        f"tran 5p {STOP:.6g} 0 20p",
        f"meas tran t_ref when v(xdut.pfd_ref)={half} rise=2",
        f"meas tran t_ph0 when v(ph0)={half} rise=2",
        f"let lock_error = t_ph0 - t_ref - {PERIOD:.6g}",
        'set error_now = "$&lock_error"',
        'echo "run $attempt in band $band at $vctrl_now V, lock error $error_now"',
    ])

    # move to the next band when the step leaves the clamps
    steps = []
    for step, beyond in ((+1, f"vctrl_next < {low:.4f}"), (-1, f"vctrl_next > {high:.4f}")):
        for band, (start, band_gain) in sorted(bands.items()):
            if band - step not in bands:
                continue
            steps += [f"  if {beyond} and $band eq {band - step}",
                      f"    let vctrl_next = {start}",
                      f"    let slope_next = {-band_gain:.6g}",
                      f"    let band_next = {band}",
                      "  end"]
    switches = []
    for band in sorted(bands):
        switches += [f"  if $band eq {band}",
                     f"    alter vband0 dc = {vdd * (band & 1)}",
                     f"    alter vband1 dc = {vdd * (band >> 1)}",
                     "  end"]
    return f"""Llatik tap spacing
{netlist_includes}

vdd vdd 0 {vdd}

* reference through the pad
vref ref_source 0 pulse(0 {vdd} {FIRST_EDGE - 50e-12:.6g} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})
rref ref_source ref_in 50
cpad ref_in 0 1p

* logic held: pump frozen, divider in reset, line gate open, selector on the line
vrst rst_n 0 0
vband0 band0_in 0 {vdd * (first_band & 1)}
vband1 band1_in 0 {vdd * (first_band >> 1)}
vpreset preset_in 0 0
vstart start_in 0 {vdd}
vfreeze freeze_in 0 {vdd}
vsel sel_enable_in 0 0
{lock_search.GATE_OPEN.format(vdd=vdd)}

xdut ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div rst_n
+ band0_in band1_in preset_in start_in freeze_in sel_enable_in
+ v_low v_high s_low s_high present early late hold ref_miss switched vdd 0 llatik

* control voltage held for each run
vforce xdut.vctrl 0 {vctrl:.6f}

* Find each operating point by source stepping. Gmin stepping took 24 s and
* source stepping 6 s for the same analog solution within 0.1 mV, differing
* only in the stored bits of the hit registers.
.options method=trap noopiter gminsteps=0

.control
set num_threads=1
set attempt = 1
set band = {first_band}
set vctrl_now = {vctrl:.6f}
{run}

* Step by the band's nominal gain, then along the secant of the last two runs
* in the same band. Results go into variables, because vectors die with their plot.
set slope = {-gain:.6g}
repeat {ATTEMPTS - 1}
  if abs($error_now) <= {NEAR:.6g}
    break
  end
  let vctrl_next = ($vctrl_now) - ($error_now)/($slope)
  let slope_next = $slope
  let band_next = $band
{chr(10).join(steps)}
  set vctrl_last = $vctrl_now
  set error_last = $error_now
  set band_last = $band
  set vctrl_now = "$&vctrl_next"
  set slope = "$&slope_next"
  set band = "$&band_next"
  let attempt = $attempt + 1
  set attempt = "$&attempt"
{chr(10).join(switches)}
  alter vforce dc = $vctrl_now
{run}
  if $band eq $band_last
    let slope = (($error_now) - ($error_last))/(($vctrl_now) - ($vctrl_last))
    set slope = "$&slope"
  end
end

let pfd_ref = v(xdut.pfd_ref)
{chr(10).join(f"let {tap} = v(xdut.{tap})" for tap in TAPS)}
let buf0 = v(xdut.ref_buf)
{chr(10).join(f"let buf{k} = v(xdut.tb{k})" for k in range(1, 9))}
set wr_singlescale
set wr_vecnames
wrdata spacing.wr pfd_ref {" ".join(TAPS)} {" ".join(BUFFERS)} {" ".join(PHASES)}
rusage all
echo "final_band = $band"
echo "final_vctrl = $vctrl_now"
.endc
.end
"""


def next_rise(rises, after, name):
    index = np.searchsorted(rises, after, side="right")
    if index >= len(rises):
        raise MeasureError(f"no {name} rise after {after * 1e9:.3f} ns")
    return rises[index]


def edge_positions(rises, start, period):
    # Follow each tap0 edge from start on down the line, so the edge of the
    # cycle before is never taken for this one. Return the mean delays after
    # tap0 of pfd_ref, of ph1 .. ph7 and ph0, of tap1 .. tap8, and of the
    # tap buffer outputs buf0 .. buf8.
    entries = rises["tap0"][rises["tap0"] >= start]
    rows = []
    for entry in entries:
        taps = [entry]
        try:
            for tap in TAPS[1:]:
                taps.append(next_rise(rises[tap], taps[-1], tap))
            buffers = [next_rise(rises[f"buf{k}"], taps[k], f"buf{k}") for k in range(9)]
            outputs = [next_rise(rises[f"ph{k}"], buffers[k], f"ph{k}") for k in range(1, 8)]
            outputs.append(next_rise(rises["ph0"], buffers[8], "ph0"))
            reference = next_rise(rises["pfd_ref"], buffers[0], "pfd_ref")
        except MeasureError:
            # Stop at edges still in the line at the end of the run, but not
            # at a phase that stops while ph0 goes on.
            if np.any(rises["ph0"] > entry + 1.5 * period):
                raise
            break
        rows.append(np.array([reference, *outputs, *taps[1:], *buffers]) - entry)
    if not rows:
        raise MeasureError(f"no edge passes from tap0 to ph0 after {start * 1e9:.2f} ns")
    rows = np.array(rows)
    if np.any(rows[:, 1:9] - rows[:, :1] < 0) or np.any(np.diff(rows[:, 1:9], axis=1) <= 0):
        raise MeasureError("the phases do not follow in order after the detector's reference")
    if len(rows) > 1 and np.max(np.ptp(rows, axis=0)) > 0.05 * period:
        raise MeasureError("the edge delays change from cycle to cycle by over 5% of the period")
    means = rows.mean(axis=0)
    return means[:9], means[9:17], means[17:]


def spreads(positions, taps, buffers):
    # Split the spacing error into the stages, scaled to the line at lock,
    # and the paths from each tap to its phase, the replica's included. Each
    # path is split again at its tap buffer output.
    positions = np.asarray(positions, dtype=float)
    taps = np.asarray(taps, dtype=float)
    buffers = np.asarray(buffers, dtype=float)
    stages = np.diff(np.concatenate([[0.0], taps]))
    starts = np.concatenate([[0.0], taps])
    paths = positions - starts
    line = PERIOD + paths[0] - paths[8]
    scaled = stages * line / taps[7]
    buffer_delays = buffers - starts
    selector_delays = paths - buffer_delays
    return {"stage_error_ps": float(np.max(np.abs(scaled - line / 8))) * 1e12,
            "path_spread_ps": float(np.ptp(paths)) * 1e12,
            "buffer_spread_ps": float(np.ptp(buffer_delays)) * 1e12,
            "selector_spread_ps": float(np.ptp(selector_delays)) * 1e12}


def lock_intervals(positions, period):
    # positions: pfd_ref, then ph1 .. ph7 and ph0 after tap0. The loop locks
    # ph0 on pfd_ref, one period on. Take an eighth of the lock error off
    # each stage, so the phases are those at lock.
    positions = np.asarray(positions, dtype=float)
    if positions.shape != (9,) or not np.all(np.isfinite(positions)):
        raise MeasureError("nine finite edge delays are needed")
    reference, outputs = positions[0], positions[1:]
    error = outputs[-1] - reference - period
    stages = np.arange(1, 9)
    phases = outputs - reference - stages * error / 8
    intervals = np.diff(np.concatenate([[0.0], phases]))
    return error, intervals


def worst_error(intervals, period):
    deviations = np.abs(np.asarray(intervals, dtype=float) - period / 8)
    worst = int(np.argmax(deviations))
    return float(deviations[worst]), worst + 1


def read_run(path, vdd):
    names = ["pfd_ref", *TAPS, *BUFFERS, *PHASES]
    wave = measure.read_wr(path, names)
    rises = {name: measure.edges(wave["time"], wave[name], vdd / 2) for name in names}
    positions, taps, buffers = edge_positions(rises, READ_FROM, PERIOD)
    error, intervals = lock_intervals(positions, PERIOD)
    return error, intervals, spreads(positions, taps, buffers)


def final_value(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    if len(found) != 1:
        raise MeasureError(f"the run log gives no single {name}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {found[0]!r}") from None


def main():
    folder, vdd = measure.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in BANDS:
        raise MeasureError(f"no starting band and vctrl for corner {corner!r}; the row is at tt")
    started = clock.monotonic()

    # run near the nominal lock, then nearer the sample's own
    text = deck(lock_search.includes(), BANDS[corner], FIRST_BAND[corner], vdd)
    log, seconds = lock_search.run_ngspice(text, folder, "spacing")
    for line in log.splitlines():
        if line.startswith("run "):
            measure.progress(f"spacing_bench: {line}")
    band = int(final_value(log, "final_band"))
    vctrl = final_value(log, "final_vctrl")
    error, intervals, parts = read_run(folder / "spacing.wr", vdd)
    if abs(error) > NEAR:
        raise MeasureError(f"the lock error is still {error * 1e12:.1f} ps after {ATTEMPTS} runs")

    tap_error, worst = worst_error(intervals, PERIOD)
    shown = ", ".join(f"{value * 1e12:.1f}" for value in intervals)
    measure.progress(f"spacing_bench: intervals at lock {shown} ps, worst {worst}, "
                     f"{clock.monotonic() - started:.0f} s")
    figures = [("tap_error_ps", tap_error * 1e12), ("worst_interval", worst), ("lock_error_ps", error * 1e12),
               ("lock_band", band), ("lock_vctrl_v", vctrl), ("run_wall_s", seconds)]
    figures += sorted(parts.items())
    figures += [(f"interval_{k}_ps", value * 1e12) for k, value in enumerate(intervals, start=1)]
    measure.report(figures)


if __name__ == "__main__":
    measure.run("spacing_bench", main)
