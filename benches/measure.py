# Waveform measures for the loop and strike benches

import os
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

SETTLED_PS = 50.0
GOOD_HIGH_FRACTION = 0.4
CYCLE_TOLERANCE = 0.25


class MeasureError(Exception):
    pass


def read_wr(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    with path.open() as file:
        header = file.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: the first line must name the columns, starting with time")
        if len(set(header)) != len(header):
            raise MeasureError(f"{path}: a column name is repeated in the header")

        # read rows, rejecting short, long and non-numeric lines
        rows = []
        for number, line in enumerate(file, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(
                    f"{path} line {number}: {len(fields)} fields where the header has {len(header)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path} line {number}: a field is not a number") from None
            if not all(np.isfinite(row)):
                raise MeasureError(f"{path} line {number}: a field is not a finite number")
            rows.append(row)

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")

    # accept v(name) where a bench wrote the node voltage directly
    columns = {"time": data[:, 0]}
    for name in names:
        for label in (name, f"v({name})"):
            if label in header:
                columns[name] = data[:, header.index(label)]
                break
        else:
            raise MeasureError(f"{path}: no column named {name}")
    return columns


def read_times(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    times = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            value = float(line)
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path} line {number}: not a finite number")
        times.append(value)

    if not times:
        raise MeasureError(f"{path}: no times listed")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{path}: times must be listed in increasing order")
    return np.array(times)


def edges(time, values, level, rising=True):
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_rises, fb_rises):
    if len(ref_rises) == 0 or len(fb_rises) == 0:
        raise MeasureError("no rising edges on ref or fb")

    # pair each fb edge with the nearest ref edge
    last = len(ref_rises) - 1
    position = np.searchsorted(ref_rises, fb_rises)
    before = ref_rises[np.clip(position - 1, 0, last)]
    after = ref_rises[np.clip(position, 0, last)]
    nearest = np.where(fb_rises - before <= after - fb_rises, before, after)
    return fb_rises - nearest


def settle_time(fb_rises, errors, limit=SETTLED_PS * 1e-12):
    bad = np.flatnonzero(np.abs(errors) >= limit)
    if len(bad) == 0:
        return fb_rises[0]
    if bad[-1] + 1 >= len(fb_rises):
        raise MeasureError(
            f"the phase error is still {errors[-1] * 1e12:.1f} ps at the last fb edge, so it never settles")
    return fb_rises[bad[-1] + 1]


def pulses(time, values, level):
    rises = edges(time, values, level, rising=True)
    falls = edges(time, values, level, rising=False)

    # drop a pulse still high at the end of the run
    index = np.searchsorted(falls, rises, side="right")
    closed = index < len(falls)
    return rises[closed], falls[index[closed]]


def lock_offset(ref_rises, rises, period, moment, count=4):
    # Take the delay from each ref edge to its ph0 edge over the last few pulses
    # before the moment. Delays near half a period wrap, so each is taken
    # relative to the first before the median.
    before = rises[rises < moment][-count:]
    if len(before) < 2:
        raise MeasureError(f"fewer than two ph0 pulses before {moment * 1e9:.3f} ns to find the lock offset")
    delays = phase_errors(ref_rises, before)
    spread = (delays - delays[0] + period / 2) % period - period / 2
    if np.ptp(spread) > CYCLE_TOLERANCE * period:
        raise MeasureError(f"ph0 is not locked to ref before {moment * 1e9:.3f} ns: "
                           f"its delay moves by {np.ptp(spread) * 1e12:.0f} ps")
    return delays[0] + np.median(spread)


def missed(ref_rises, rises, falls, period, start, stop, offset):
    ref_rises, rises, falls = (np.asarray(values, dtype=float) for values in (ref_rises, rises, falls))
    if not (np.isfinite(period) and period > 0 and np.isfinite(offset) and start < stop):
        raise MeasureError("missed needs a positive period, a finite offset and a window that ends after it starts")
    if len(ref_rises) == 0 or len(rises) == 0:
        raise MeasureError("missed needs ref edges and ph0 pulses")
    if len(rises) != len(falls) or not np.all(np.isfinite(np.concatenate([ref_rises, rises, falls]))):
        raise MeasureError("ph0 rises and falls must be finite and pair up")
    if np.any(np.diff(ref_rises) <= 0) or np.any(np.diff(rises) <= 0) or np.any(falls <= rises):
        raise MeasureError("ref and ph0 edges must be in order, with every fall after its rise")

    # give each ph0 pulse to the slot of the nearest expected edge
    expected = ref_rises + offset
    last = len(expected) - 1
    position = np.searchsorted(expected, rises)
    before = np.clip(position - 1, 0, last)
    after = np.clip(position, 0, last)
    nearest = np.where(rises - expected[before] < expected[after] - rises, before, after)
    distance = rises - expected[nearest]
    slotted = (distance >= -period / 2) & (distance < period / 2)

    # count slots without exactly one good pulse
    good = (falls - rises) >= GOOD_HIGH_FRACTION * period
    held = np.bincount(nearest[slotted], minlength=len(expected))
    held_good = np.bincount(nearest[slotted], weights=good[slotted], minlength=len(expected))
    owned = (expected >= start) & (expected < stop)
    if not np.any(owned):
        raise MeasureError(f"no ref edge expects a ph0 edge from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    bad_slots = np.count_nonzero(owned & ~((held == 1) & (held_good == 1)))

    # add pulses that lie in no slot, since no ref edge asked for them
    stray = np.count_nonzero(~slotted & (rises >= start) & (rises < stop))
    return bad_slots + stray


def duty_cycles(rises, falls, period, start, stop):
    high = falls[:-1] - rises[:-1]
    length = np.diff(rises)

    # leave out cycles that hold a runt, lost or extra pulse
    kept = ((rises[:-1] >= start) & (rises[:-1] < stop)
            & (high >= GOOD_HIGH_FRACTION * period)
            & (np.abs(length - period) <= CYCLE_TOLERANCE * period))
    return high[kept] / length[kept]


def boundary(target, rises, period):
    # Take the longest gap between rising edges within half a period of the target,
    # so a window never splits a pulse from the ref edge it answers, even after a phase step.
    middles = (rises[1:] + rises[:-1]) / 2
    gaps = np.diff(rises)
    near = np.flatnonzero(np.abs(middles - target) <= period / 2)
    if len(near) == 0:
        raise MeasureError(f"no edges near {target * 1e9:.3f} ns to place a window boundary")
    return middles[near[np.argmax(gaps[near])]]


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start)


def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not 0 < vdd < 5:
        raise MeasureError(f"SIGNOFF_VDD is out of range: {vdd}")
    return Path(folder), vdd


def report(figures):
    # print nothing unless every figure is finite
    lines = []
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        elif np.isfinite(value):
            lines.append(f"{name} = {value:.6g}")
        else:
            raise MeasureError(f"{name} is not a finite number")
    print("\n".join(lines), flush=True)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def run_times(started):
    # wall minutes since started, and CPU minutes of this process and its waited children
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return (clock.monotonic() - started) / 60, cpu / 60


def report_times(started):
    wall, cpu = run_times(started)
    report([("bench_wall_min", wall), ("bench_cpu_min", cpu)])


def run(script, main, started=None):
    # print the bench's wall and CPU time after its figures
    if started is None:
        started = clock.monotonic()
    try:
        main()
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
    report_times(started)
