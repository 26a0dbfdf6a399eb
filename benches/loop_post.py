#!/usr/bin/env python3
# Loop bench figures

import os

import numpy as np

import logic_power
import measure
from measure import MeasureError

TAIL = 100e-9

# run on this long after settling
MARGIN = 200e-9
PHASES = [f"ph{k}" for k in range(8)]


def settling(wave, vdd):
    # Return the settling time, the mean error over the tail and the first error.
    level = vdd / 2
    time = wave["time"]
    end = time[-1]
    ref_rises = measure.edges(time, wave["ref"], level)
    fb_rises = measure.edges(time, wave["fb"], level)
    errors = measure.phase_errors(ref_rises, fb_rises)
    settle = measure.settle_time(fb_rises, errors)
    measure.progress(f"loop_post: {len(fb_rises)} fb edges, settled at {settle * 1e9:.2f} ns")
    if end - settle < MARGIN * (1 - 1e-9):
        raise MeasureError(
            f"the run ends {(end - settle) * 1e9:.1f} ns after settling, "
            f"{MARGIN * 1e9:.0f} ns are needed")

    # average over the tail
    tail = fb_rises >= end - TAIL
    if not np.any(tail):
        raise MeasureError("no fb edge in the last 100 ns")
    return settle, abs(np.mean(errors[tail])), first_error(ref_rises, fb_rises, errors)


def first_error(ref_rises, fb_rises, errors):
    # Skip fb edges that no fb edge follows within two periods. The gate can
    # pass one reference edge at the operating point, long before start, and
    # its lone copy on fb read 1496 ps at tt.
    if len(ref_rises) < 2:
        raise MeasureError("fewer than two ref edges")
    period = float(np.median(np.diff(ref_rises)))
    train = np.flatnonzero(np.diff(fb_rises) < 2 * period)
    if len(train) == 0:
        raise MeasureError("no two fb edges within two periods")
    return errors[train[0]]


def in_lock(wave, vdd):
    # Return the analog supply power, the eight phase intervals and their
    # worst error against an eighth of the period, over the last 100 ns.
    level = vdd / 2
    time = wave["time"]
    end = time[-1]
    start = end - TAIL
    power = vdd * measure.window_mean(time, wave["ivdd"], start, end)
    if power <= 0:
        raise MeasureError("ivdd averages to zero or less; it must be the current drawn from the supply")

    # measure the reference period
    ref_rises = measure.edges(time, wave["ref"], level)
    tail_ref = ref_rises[ref_rises >= start]
    if len(tail_ref) < 2:
        raise MeasureError("fewer than two ref edges in the last 100 ns")
    period = (tail_ref[-1] - tail_ref[0]) / (len(tail_ref) - 1)

    # measure intervals between adjacent phases
    rises = [measure.edges(time, wave[name], level) for name in PHASES]
    intervals = []
    for k in range(1, 9):
        first = rises[k - 1][rises[k - 1] >= start]
        second = rises[k % 8]
        index = np.searchsorted(second, first)
        found = index < len(second)
        if not np.any(found):
            raise MeasureError(f"no {PHASES[k - 1]} to {PHASES[k % 8]} interval in the last 100 ns")
        intervals.append(np.mean(second[index[found]] - first[found]))
    interval_error = max(abs(interval - period / 8) for interval in intervals)

    # reject a line locked at a multiple of the period
    # Nearest-edge pairing reads such a lock as settled, but the eight phase
    # intervals then add up to two or more periods.
    span = sum(intervals) / period
    if abs(span - 1) > 0.25:
        raise MeasureError(f"the eight phase intervals span {span:.2f} periods: the line is locked at a harmonic")
    return power, intervals, interval_error


def lock_report(analog_power, logic_power_mw, intervals, interval_error):
    # The logic runs as d_cosim, which draws nothing from the supply, so its
    # power from the synthesised cells is added to the transistors'.
    figures = [
        ("power_mw", analog_power * 1e3 + logic_power_mw),
        ("analog_power_mw", analog_power * 1e3),
    ]
    figures += [(f"interval_{k}_ps", interval * 1e12) for k, interval in enumerate(intervals, start=1)]
    figures.append(("interval_error_ps", interval_error * 1e12))
    return figures


def logic_figures(folder):
    # Logic power at the run's corner, from its synthesised kit cells.
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    return logic_power.logic_power(folder / "logic_power", corner)


def main(logic=None):
    folder, vdd = measure.environment()

    # read waveforms
    path = folder / "loop.wr"
    wave = measure.read_wr(path, ["ref", "fb", *PHASES, "ivdd"])
    measure.progress(f"loop_post: read {len(wave['time'])} points from {path}, "
                     f"run ends at {wave['time'][-1] * 1e9:.1f} ns")

    settle, phase_error, initial = settling(wave, vdd)
    power, intervals, interval_error = in_lock(wave, vdd)
    if logic is None:
        logic = logic_figures(folder)
    logic_mw = dict(logic)["logic_power_mw"]
    measure.report([
        ("settle_ns", settle * 1e9),
        ("phase_error_ps", phase_error * 1e12),
        ("initial_phase_error_ps", initial * 1e12),
        *lock_report(power, logic_mw, intervals, interval_error),
        *logic,
    ])


if __name__ == "__main__":
    measure.run("loop_post", main)
