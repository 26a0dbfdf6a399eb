#!/usr/bin/env python3
# Strike bench figures

import numpy as np

import measure
from measure import MeasureError


def main():
    folder, vdd = measure.environment()
    level = vdd / 2

    # read waveforms and strike times
    path = folder / "strike.wr"
    wave = measure.read_wr(path, ["ref", "fb", "ph0", "vctrl", "sel", "sel_enable"])
    strikes = measure.read_times(folder / "strikes.txt")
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

    # place window boundaries between rising edges of ref and ph0
    merged = np.sort(np.concatenate([ref_rises, measure.edges(time, wave["ph0"], level)]))
    bounds = [measure.boundary(strike - period, merged, period) for strike in strikes]
    bounds.append(measure.boundary(time[-1] - period, merged, period))
    for k in range(len(strikes)):
        if not bounds[k] < strikes[k] < bounds[k + 1]:
            raise MeasureError(f"window {k + 1} does not hold its strike; strikes must be over a period apart")

    # measure each window
    missed, duty_min, duty_max, steps, failures = [], [], [], [], []
    for k, strike in enumerate(strikes, start=1):
        start, stop = bounds[k - 1], bounds[k]
        missed.append(measure.missed(ref_rises, rises, falls, period, start, stop))

        inside = (fb_rises >= start) & (fb_rises < stop)
        if not np.any(inside):
            raise MeasureError(f"window {k}: no fb edge")
        final_error = errors[inside][-1]

        duty = measure.duty_cycles(rises, falls, period, start, stop)
        if len(duty) == 0:
            raise MeasureError(f"window {k}: no whole ph0 cycle to take the duty cycle from")
        duty_min.append(duty.min())
        duty_max.append(duty.max())

        before = np.interp(strike, time, wave["vctrl"])
        after = (time >= strike) & (time < stop)
        steps.append(np.max(np.abs(wave["vctrl"][after] - before), initial=0.0))

        measure.progress(
            f"strike_post: window {k} from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
            f"missed {missed[-1]}, duty {duty.min() * 100:.1f} to {duty.max() * 100:.1f} %, "
            f"vctrl step {steps[-1] * 1e3:.2f} mV, final phase error {final_error * 1e12:.1f} ps")
        if abs(final_error) >= measure.SETTLED_PS * 1e-12:
            failures.append(
                f"window {k}: phase error {final_error * 1e12:.1f} ps at the last fb edge, "
                f"not back under {measure.SETTLED_PS:.0f} ps")
    if failures:
        raise MeasureError("\n".join(failures))

    # count selector transitions over the whole run
    switchovers = (len(measure.edges(time, wave["sel"], level))
                   + len(measure.edges(time, wave["sel"], level, rising=False)))
    enabled = [int(np.interp(strike, time, wave["sel_enable"]) > level) for strike in strikes]

    figures = [
        ("missed", max(missed)),
        ("duty_min_pct", min(duty_min) * 100),
        ("duty_max_pct", max(duty_max) * 100),
        ("switchovers", switchovers),
        ("vctrl_step_mv", max(steps) * 1e3),
    ]
    figures += [(f"sel_enable_at_strike_{k}", value) for k, value in enumerate(enabled, start=1)]
    for k in range(1, len(strikes) + 1):
        figures += [
            (f"missed_{k}", missed[k - 1]),
            (f"duty_min_{k}", duty_min[k - 1] * 100),
            (f"duty_max_{k}", duty_max[k - 1] * 100),
        ]
    measure.report(figures)


if __name__ == "__main__":
    measure.run("strike_post", main)
