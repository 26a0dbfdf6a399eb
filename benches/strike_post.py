#!/usr/bin/env python3
# Strike bench figures

import numpy as np

import measure
from measure import MeasureError

# edges of tb8 further than this share of a period from their place one
# period earlier mark the gap's arrival at the selector
GAP_SHARE = 0.1

# The line gate keeps the line empty until start, so the start error is read
# from the first comparisons after it. The first feedback edge crosses an
# empty line, which is slower than a running one, and is left out.
START_SKIP = 1
START_EDGES = 8


def first_disturbance(time, values, level, strike, stop, period):
    # Continue the last rising and falling tb8 edges before the strike by the
    # line's own last period, and return the time at which the first edge
    # after them is missing, moved or added, or None.
    rises = measure.edges(time, values, level)
    falls = measure.edges(time, values, level, rising=False)
    rises_before = rises[(rises < strike) & (rises >= strike - 3 * period)]
    falls_before = falls[(falls < strike) & (falls >= strike - 3 * period)]
    if len(rises_before) < 2 or len(falls_before) < 1:
        raise MeasureError(f"tb8 has no whole period before the strike at {strike * 1e9:.3f} ns")
    own_period = rises_before[-1] - rises_before[-2]
    if abs(own_period - period) > measure.CYCLE_TOLERANCE * period:
        raise MeasureError(f"tb8 runs at {own_period * 1e9:.3f} ns before the strike at {strike * 1e9:.3f} ns")

    # list the expected and actual edges after the seeds
    seeds = [(rises_before[-1], 1), (falls_before[-1], -1)]
    last_seed = max(rises_before[-1], falls_before[-1])
    expected = sorted((seed + k * own_period, kind) for seed, kind in seeds
                      for k in range(1, int((stop - seed) / own_period) + 1))
    edges = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(len(rises)), -np.ones(len(falls))])
    order = np.argsort(edges)
    actual = [(edge, kind) for edge, kind in zip(edges[order], kinds[order]) if last_seed < edge < stop]

    # compare them in order
    tolerance = GAP_SHARE * period
    for index, (moment, kind) in enumerate(expected):
        if index >= len(actual):
            return max(moment, strike)
        edge, actual_kind = actual[index]
        if actual_kind != kind or abs(edge - moment) > tolerance:
            return max(min(edge, moment), strike)
    if len(actual) > len(expected):
        return actual[len(expected)][0]
    return None


def recovery(fb_rises, errors, on_reference, strike, stop):
    # Time from the strike to the first fb edge from which every edge of the
    # window is back on the line and within the settling limit, or None.
    inside = (fb_rises > strike) & (fb_rises < stop)
    good = (np.abs(errors[inside]) < measure.SETTLED_PS * 1e-12) & ~on_reference[inside]
    if len(good) == 0 or not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    first = 0 if len(bad) == 0 else bad[-1] + 1
    return fb_rises[inside][first] - strike


def start_error(time, start_wave, ref_rises, fb_rises, level):
    # phase error of the first comparisons after start
    begins = measure.edges(time, start_wave, level)
    if len(begins) == 0:
        raise MeasureError("start never rises")
    begin = begins[0]
    after = fb_rises[fb_rises > begin][START_SKIP:START_SKIP + START_EDGES]
    if len(after) < START_EDGES:
        raise MeasureError(f"fewer than {START_SKIP + START_EDGES} fb edges after start")
    return float(np.median(measure.phase_errors(ref_rises, after))), begin


def main():
    folder, vdd = measure.environment()
    level = vdd / 2

    # read strike times and waveforms
    strikes = measure.read_times(folder / "strikes.txt")
    path = folder / "strike.wr"
    names = ["ref", "fb", "ph0", "vctrl", "sel", "sel_enable", "preset", "freeze", "miss", "tb8", "start"]
    wave = measure.read_wr(path, names)
    time = wave["time"]
    measure.progress(f"strike_post: read {len(time)} points from {path}, {len(strikes)} strikes")
    outside = (strikes < time[0]) | (strikes > time[-1])
    if np.any(outside):
        raise MeasureError(f"strike at {strikes[outside][0] * 1e9:.3f} ns lies outside the run")

    # find edges and the period
    ref_rises = measure.edges(time, wave["ref"], level)
    if len(ref_rises) < 2:
        raise MeasureError("fewer than two ref edges")
    period = np.median(np.diff(ref_rises))
    fb_rises = measure.edges(time, wave["fb"], level)
    errors = measure.phase_errors(ref_rises, fb_rises)
    rises, falls = measure.pulses(time, wave["ph0"], level)
    opening, begin = start_error(time, wave["start"], ref_rises, fb_rises, level)
    measure.progress(f"strike_post: start rises at {begin * 1e9:.2f} ns, "
                     f"phase error after it {opening * 1e12:.1f} ps")
    if begin > strikes[0]:
        raise MeasureError("start rises after the first strike")

    # place window boundaries between rising edges of ref and ph0
    merged = np.sort(np.concatenate([ref_rises, measure.edges(time, wave["ph0"], level)]))
    bounds = [measure.boundary(strike - period, merged, period) for strike in strikes]
    bounds.append(measure.boundary(time[-1] - period, merged, period))
    for k in range(len(strikes)):
        if not bounds[k] < strikes[k] < bounds[k + 1]:
            raise MeasureError(f"window {k + 1} does not hold its strike; strikes must be over a period apart")

    # measure each window
    on_reference = np.interp(fb_rises, time, wave["sel"]) > level
    missed, duty_min, duty_max, steps, pulse_min, before, margins = [], [], [], [], [], [], []
    recoveries = []
    undetected, failures = 0, []
    for k, strike in enumerate(strikes, start=1):
        start, stop = bounds[k - 1], bounds[k]
        offset = measure.lock_offset(ref_rises, rises, period, strike)
        missed.append(measure.missed(ref_rises, rises, falls, period, start, stop, offset))

        inside = (fb_rises >= start) & (fb_rises < stop)
        if not np.any(inside):
            raise MeasureError(f"window {k}: no fb edge")
        final_error = errors[inside][-1]
        final_on_reference = on_reference[inside][-1]
        recovered = recovery(fb_rises, errors, on_reference, strike, stop)
        if recovered is not None:
            recoveries.append(recovered)
        earlier = fb_rises < strike
        if not np.any(earlier):
            raise MeasureError(f"window {k}: no fb edge before the strike")
        before.append(abs(errors[earlier][-1]))

        duty = measure.duty_cycles(rises, falls, period, start, stop)
        if len(duty) == 0:
            raise MeasureError(f"window {k}: no whole ph0 cycle to take the duty cycle from")
        duty_min.append(duty.min())
        duty_max.append(duty.max())
        held = (rises >= start) & (rises < stop)
        if not np.any(held):
            raise MeasureError(f"window {k}: no ph0 pulse")
        pulse_min.append(np.min(falls[held] - rises[held]) / period)

        vctrl_before = np.interp(strike, time, wave["vctrl"])
        after = (time >= strike) & (time < stop)
        steps.append(np.max(np.abs(wave["vctrl"][after] - vctrl_before), initial=0.0))

        # time from the selector's move to the gap's arrival at its line input
        gap = first_disturbance(time, wave["tb8"], level, strike, stop, period)
        moves = measure.edges(time, wave["sel"], level)
        moves = moves[(moves >= strike) & (moves < stop)]
        if gap is not None:
            if len(moves):
                margins.append(gap - moves[0])
            else:
                undetected += 1
        shown_gap = "no gap at tb8" if gap is None else (
            f"gap at tb8 {gap * 1e9:.3f} ns, selector "
            + (f"{(gap - moves[0]) * 1e12:.0f} ps ahead" if len(moves) else "never moved"))

        measure.progress(
            f"strike_post: window {k} from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
            f"missed {missed[-1]}, duty {duty.min() * 100:.1f} to {duty.max() * 100:.1f} %, "
            f"shortest pulse {pulse_min[-1] * 100:.1f} %, vctrl step {steps[-1] * 1e3:.2f} mV, "
            f"phase error {before[-1] * 1e12:.1f} ps before, {final_error * 1e12:.1f} ps at the end, {shown_gap}, "
            + (f"recovered {recovered * 1e9:.2f} ns after the strike" if recovered is not None else "not recovered"))
        if abs(final_error) >= measure.SETTLED_PS * 1e-12:
            failures.append(
                f"window {k}: phase error {final_error * 1e12:.1f} ps at the last fb edge, "
                f"not back under {measure.SETTLED_PS:.0f} ps")
        if final_on_reference:
            failures.append(f"window {k}: the selector still passes the reference at the last fb edge")

    # count selector transitions and search signals over the windows
    span = time >= bounds[0]
    switchovers = (len(measure.edges(time[span], wave["sel"][span], level))
                   + len(measure.edges(time[span], wave["sel"][span], level, rising=False)))
    enabled = [int(np.interp(strike, time, wave["sel_enable"]) > level) for strike in strikes]

    figures = [
        ("missed", max(missed)),
        ("duty_min_pct", min(duty_min) * 100),
        ("duty_max_pct", max(duty_max) * 100),
        ("switchovers", switchovers),
        ("vctrl_step_mv", max(steps) * 1e3),
        ("pulse_min_pct", min(pulse_min) * 100),
        ("start_error_ps", opening * 1e12),
        ("strike_error_max_ps", max(before) * 1e12),
        ("preset_max_v", float(np.max(wave["preset"][span]))),
        ("freeze_max_v", float(np.max(wave["freeze"][span]))),
        ("ref_miss_max_v", float(np.max(wave["miss"][span]))),
        ("unsettled_windows", len(failures)),
        ("gap_windows", len(margins) + undetected),
        ("undetected_gaps", undetected),
    ]
    if margins:
        figures.append(("gap_margin_ps", min(margins) * 1e12))
    if len(recoveries) == len(strikes):
        figures.append(("recovery_max_ns", max(recoveries) * 1e9))
    figures += [(f"sel_enable_at_strike_{k}", value) for k, value in enumerate(enabled, start=1)]
    for k in range(1, len(strikes) + 1):
        figures += [
            (f"missed_{k}", missed[k - 1]),
            (f"duty_min_{k}", duty_min[k - 1] * 100),
            (f"duty_max_{k}", duty_max[k - 1] * 100),
        ]
    measure.report(figures)

    # a run that left lock or started a search measured nothing valid
    if abs(opening) > measure.SETTLED_PS * 1e-12:
        failures.append(f"the loop started {opening * 1e12:.1f} ps from lock")
    if min(enabled) == 0:
        failures.append("sel_enable was low at a strike")
    if np.max(wave["preset"][span]) > level or np.max(wave["freeze"][span]) > level:
        failures.append("preset or freeze rose during the strike windows")
    if failures:
        raise MeasureError("\n".join(failures))


if __name__ == "__main__":
    measure.run("strike_post", main)
