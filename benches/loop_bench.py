#!/usr/bin/env python3
# Closed loop at 500 MHz from a searched start

import math
import os

import numpy as np

import lock_search
import loop_post
import loop_session
import measure
from measure import MeasureError

PERIOD = 2e-9
START_ERROR = PERIOD / 4

# start rises near 42 ns
START_NS = 60
PUMP_LOW = 96e-6
FILTER = 5e-12
LONGEST_NS = 1300

# Look first no later than this, because the run may end MARGIN after
# settling and a look costs only a pause. A first look at the settling
# predicted from the searched curve made the tt run 518 ns long, where the
# loop settled at 214 ns.
LATEST_LOOK_NS = 200

WAVES = ["ref", "fb", "ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7", "vctrl", "ivdd", "start", "preset"]
WRITE = [
    "let ref = v(xdut.pfd_ref)",
    "let fb = v(ph0)",
    "let vctrl = v(xdut.vctrl)",
    "let ivdd = -i(vdd)",
    "let start = v(start_in)",
    "let preset = v(preset_in)",
    "wrdata loop.wr " + " ".join(WAVES),
    "rusage all",
]


def start_point(levels, errors):
    # Prefer a line a quarter period early, the side from which the product's
    # preset approaches lock. The detector pairs an fb edge more than about
    # 0.3 ns behind its reference edge with the next reference edge instead,
    # so a line a quarter period late starts the wrong way.
    for target in (-START_ERROR, START_ERROR):
        value = lock_search.crossing(levels, errors, target)
        if value is not None:
            return value, target
    raise MeasureError("the band reaches neither a quarter period late nor early inside the window")


def largest_error(levels, errors):
    # A band whose delay flattens at both ends may reach no quarter-period
    # error at any vctrl. Start it from the largest error it does reach.
    finite = [(abs(error), value, error) for value, error in zip(levels, errors) if np.isfinite(error)]
    if not finite:
        raise MeasureError("no searched point passed an edge")
    _, value, error = max(finite)
    return value, error


def settle_periods(levels, errors, vctrl, limit=4000):
    # Step vctrl once a period by the charge Icp*error on C, through the
    # searched error curve, until the error is under 40 ps.
    order = np.argsort(levels)
    voltages = np.asarray(levels, dtype=float)[order]
    values = np.asarray(errors, dtype=float)[order]
    if not np.all(np.isfinite(values)):
        keep = np.isfinite(values)
        voltages, values = voltages[keep], values[keep]
    for period in range(limit):
        error = float(np.interp(vctrl, voltages, values))
        if abs(error) < 40e-12:
            return period
        # a late line needs less delay, which is a higher vctrl
        vctrl += PUMP_LOW * error / FILTER
    raise MeasureError(f"the searched error curve does not settle in {limit} periods")


def first_look(periods):
    # Time of the first look at the run, in ns, at the predicted settling
    # time or LATEST_LOOK_NS if that is earlier. The session then looks
    # each STEP until it settles, and stops MARGIN + SPARE after settling.
    predicted = START_NS + periods * PERIOD * 1e9
    return float(np.clip(math.ceil(predicted / 20) * 20, START_NS, LATEST_LOOK_NS))


def forced_start(text, vdd):
    # Band and starting vctrl from LOOP_START ("2 0.66"), which a run takes in
    # place of the search to start the loop away from lock.
    parts = text.split()
    if len(parts) != 2:
        raise MeasureError(f"LOOP_START must hold a band and a vctrl, not {text!r}")
    try:
        band, vctrl = int(parts[0]), float(parts[1])
    except ValueError:
        raise MeasureError(f"LOOP_START must hold a band and a vctrl, not {text!r}") from None
    if band not in range(4):
        raise MeasureError(f"LOOP_START names band {band}, not 0 to 3")
    if not 0 < vctrl < vdd:
        raise MeasureError(f"LOOP_START puts vctrl at {vctrl} V, outside 0 to {vdd} V")
    return band, vctrl


def run_loop(folder, vdd, band, vctrl, first_ns):
    # Run the whole loop until it has held lock for MARGIN, and return the
    # end of the run, its wall and CPU times and the first rise of start.
    template = (lock_search.ROOT / "benches" / "loop.sp").read_text()
    deck = lock_search.fill_deck(template, vctrl, band)
    session = loop_session.Session(deck, folder, "loop")
    end = session.run_until_settled(vdd, first_ns * 1e-9, LONGEST_NS * 1e-9)
    loop_seconds, loop_cpu = session.close(*WRITE)

    # check the strap kept the preset off
    wave = measure.read_wr(folder / "loop.wr", ["preset", "start", "vctrl"])
    if np.max(wave["preset"]) > vdd / 2:
        raise MeasureError("preset rose in a run that starts from the strapped band")
    starts = measure.edges(wave["time"], wave["start"], vdd / 2)
    if len(starts) == 0:
        raise MeasureError("start never rose")
    loop_lock = measure.window_mean(wave["time"], wave["vctrl"], end - loop_post.TAIL, end)
    return end, loop_seconds, loop_cpu, starts[0], loop_lock


def main_forced(folder, vdd, text):
    logic = loop_post.logic_figures(folder)
    band, vctrl = forced_start(text, vdd)
    measure.progress(f"loop_bench: LOOP_START gives band {band} from {vctrl:.3f} V, "
                     f"no search, first look at {LATEST_LOOK_NS} ns")
    end, loop_seconds, loop_cpu, start, loop_lock = run_loop(folder, vdd, band, vctrl, LATEST_LOOK_NS)
    measure.report([
        ("forced_band", band),
        ("start_vctrl_v", vctrl),
        ("loop_lock_vctrl_v", loop_lock),
        ("start_ns", start * 1e9),
        ("run_ns", end * 1e9),
        ("loop_wall_s", loop_seconds),
        ("loop_cpu_s_per_ns", loop_cpu / (end * 1e9)),
    ])
    loop_post.main(logic)


def main():
    folder, vdd = measure.environment()
    forced = os.environ.get("LOOP_START")
    if forced is not None:
        main_forced(folder, vdd, forced)
        return

    # take the logic's power first, so a broken synthesis stops the bench early
    logic = loop_post.logic_figures(folder)

    # Search the band on the line alone, as the strike benches do, and
    # narrow it around lock. The start takes every sample of the band, and
    # needs only a rough quarter period.
    band, samples, search_seconds, _ = lock_search.line_samples(folder, PERIOD, vdd)
    near = lock_search.settled_samples(samples, len(lock_search.THRESHOLDS))
    near_levels = [value for value, _ in near]
    near_errors = [error for _, error in near]
    lock = lock_search.crossing(near_levels, near_errors, 0.0)
    if lock is None:
        raise MeasureError(f"band {band} has no lock point between the samples")
    gain = lock_search.slope(near_levels, near_errors, lock)
    levels = [value for value, _ in samples]
    errors = [error for _, error in samples]

    # Look beyond the clamps where the window holds no quarter-period early
    # error, before settling for a late start. The slow end keeps every band
    # passing edges far below the lower clamp, and the pump's fast clamp blocks
    # only the up current, which an early start does not need.
    vctrl = lock_search.crossing(levels, errors, -START_ERROR)
    target = -START_ERROR
    if vctrl is None:
        low = lock_search.V_LOW * vdd
        high = lock_search.V_HIGH * vdd
        extra = [(band, max(low - 0.45, 0.15)), (band, low - 0.2), (band, high + 0.06),
                 (band, vdd - 0.5), (band, vdd - 0.35), (band, vdd - 0.2)]
        results, spent, _ = lock_search.evaluate_line(folder, "line_extend", extra, PERIOD, vdd)
        shown = ", ".join(f"{value:.2f} V: {error * 1e12:.0f} ps" for (_, value), error in zip(extra, results))
        measure.progress(f"loop_bench: beyond the clamps {shown}")
        levels = [*levels, *(value for _, value in extra)]
        errors = [*errors, *results]
        search_seconds += spent
        try:
            vctrl, target = start_point(levels, errors)
        except MeasureError:
            vctrl, target = largest_error(levels, errors)
            measure.progress(f"loop_bench: no quarter-period error in band {band}, "
                             f"starting from {target * 1e12:.0f} ps")
    first_ns = first_look(settle_periods(levels, errors, vctrl))
    measure.progress(
        f"loop_bench: band {band}, lock near {lock:.3f} V at {gain * 1e9:.2f} ns/V, "
        f"start at {vctrl:.3f} V for {target * 1e12:.0f} ps, first look at {first_ns:.0f} ns")

    # run the whole loop, and compare the searched lock with the loop's own
    # over the last 100 ns
    end, loop_seconds, loop_cpu, start, loop_lock = run_loop(folder, vdd, band, vctrl, first_ns)

    measure.report([
        ("search_band", band),
        ("lock_vctrl_v", lock),
        ("loop_lock_vctrl_v", loop_lock),
        ("search_lock_offset_ps", (loop_lock - lock) * gain * 1e12),
        ("start_vctrl_v", vctrl),
        ("gain_ns_per_v", gain * 1e9),
        ("start_ns", start * 1e9),
        ("run_ns", end * 1e9),
        ("search_wall_s", search_seconds),
        ("loop_wall_s", loop_seconds),
        ("loop_cpu_s_per_ns", loop_cpu / (end * 1e9)),
    ])
    loop_post.main(logic)


if __name__ == "__main__":
    measure.run("loop_bench", main)
