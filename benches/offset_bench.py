#!/usr/bin/env python3
# Detector and pump offset under mismatch

import time as clock

import numpy as np

import lock_search
import measure
from measure import MeasureError

PERIOD = 2e-9
FIRST_REF = 1e-9
EDGE = 60e-12

# Feedback offsets tried, fb minus ref. The net charge a cycle is linear in
# the offset where there is no dead zone, so a fit through four points finds
# the offset at which vctrl stands still, and a pair 8 ps either side of it
# gives the figure. Over their 90 ps the fit bent by 3 ps.
OFFSETS = (-45e-12, -15e-12, 15e-12, 45e-12)
FINE = 8e-12

# farthest a zero may lie outside the offsets tried
REACH = 20e-12

# cycles of the feedback train, and those whose vctrl steps are fitted
# The detector's first comparison after arming is a dn pulse of about 2 ns,
# which drives the pump's dummy node some 400 mV off vctrl. Fit only the
# cycles after the dummy has settled, because a displaced dummy alone moved
# the zero by 20 ps.
TRAIN_FIRST = 3
CYCLES = 14
FIT_FIRST = 8

# vctrl is read this long before a ref edge, with the pump idle
IDLE_BEFORE = 0.4e-9

# largest deviation of a point from the straight fit, as a share of the span
LINEARITY = 0.05

# widest up or dn pulse that still means ref and fb are paired in the same cycle
PAIRED_WIDTH = PERIOD / 4


def deck(netlist_includes, vdd, offsets, name):
    stop = FIRST_REF + (CYCLES + 1) * PERIOD
    runs = []
    for index, offset in enumerate(offsets):
        first_fb = FIRST_REF + TRAIN_FIRST * PERIOD + offset - EDGE / 2
        runs += [
            f"alter @vtrain[pulse] = [ 0 {vdd} {first_fb:.6g} {EDGE:.3g} {EDGE:.3g} "
            f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g} ]",
            f"tran 5p {stop:.6g} 0 10p",
            f"wrdata {name}{index}.wr v(vctrl) v(ref) v(fb) v(up) v(dn)",
        ]
    arm = FIRST_REF + (TRAIN_FIRST - 1) * PERIOD - 0.3e-9
    return f"""Llatik detector and pump offset
{netlist_includes}

vdd vdd 0 {vdd}

* reference and feedback edges through the selector's wire load
vref ref_source 0 pulse(0 {vdd} {FIRST_REF - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
rref ref_source ref 50
vtrain fb_train 0 pulse(0 {vdd} 7n {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
* One early arming edge, so each ref edge is paired with the fb edge of its own cycle.
vextra fb_source fb_train pwl(0 0 {arm:.6g} 0 {arm + EDGE:.6g} {vdd} {arm + 0.5e-9:.6g} {vdd} {arm + 0.5e-9 + EDGE:.6g} 0)
rfb fb_source fb 50
cw_pfd_ref ref 0 20f
cw_ph0 fb 0 20f
vstart start 0 pwl(0 0 {FIRST_REF + 0.5e-9:.6g} 0 {FIRST_REF + 0.6e-9:.6g} {vdd})

* detector, pump, filter and the pump's bias
xpfd ref fb start 0 0 up dn vdd 0 pfd
xpump up dn 0 0 0 0 0 nbias 0 0 vctrl vdd 0 pump
xfilter vctrl 0 filter
xbias vctrl pbias nslow nbias vdd 0 replica_bias
cw_up up 0 5f
cw_dn dn 0 5f
cw_vctrl vctrl 0 10f
cw_nbias nbias 0 10f
cw_pbias pbias 0 20f
cw_nslow nslow 0 20f

* start mid-window
.ic v(vctrl)={vdd / 2:.6g}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


def idle_times():
    cycles = np.arange(FIT_FIRST, CYCLES + 1)
    return FIRST_REF + cycles * PERIOD - IDLE_BEFORE


def step_per_cycle(wave, times):
    # Least-squares slope of vctrl, sampled once a cycle with the pump idle.
    if times[-1] > wave["time"][-1] or times[0] < wave["time"][0]:
        raise MeasureError("the run does not cover every vctrl sample")
    values = np.interp(times, wave["time"], wave["vctrl"])
    return float(np.polyfit(np.arange(len(values)), values, 1)[0])


def check_pairing(wave, level, start, stop):
    # Every cycle must give exactly one short up and one short dn pulse.
    for name in ("up", "dn"):
        rises, falls = measure.pulses(wave["time"], wave[name], level)
        inside = (rises >= start) & (rises < stop)
        widths = falls[inside] - rises[inside]
        cycles = int(round((stop - start) / PERIOD))
        if len(widths) != cycles:
            raise MeasureError(f"{name} gave {len(widths)} pulses in {cycles} cycles")
        if np.max(widths) > PAIRED_WIDTH:
            raise MeasureError(f"an {name} pulse lasts {np.max(widths) * 1e12:.0f} ps: "
                               "ref and fb are not paired in the same cycle")


def zero_offset(offsets, steps):
    # Offset at which the fitted vctrl step is zero, and the worst distance of
    # a point from the fit as a share of the steps' span.
    offsets = np.asarray(offsets, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if len(offsets) < 2 or len(offsets) != len(steps):
        raise MeasureError("the fit needs two or more offsets, each with one step")
    if not np.all(np.isfinite(steps)):
        raise MeasureError("a vctrl step is not a finite number")
    slope, intercept = np.polyfit(offsets, steps, 1)
    span = np.max(steps) - np.min(steps)
    if slope <= 0 or span <= 0:
        raise MeasureError("vctrl does not rise with a later feedback edge")
    residual = float(np.max(np.abs(steps - (slope * offsets + intercept))) / span)
    return float(-intercept / slope), float(slope), residual


def read_steps(folder, vdd, offsets=OFFSETS, name="offset"):
    # vctrl step a cycle at each offset
    times = idle_times()
    steps = []
    for index, offset in enumerate(offsets):
        wave = measure.read_wr(folder / f"{name}{index}.wr", ["vctrl", "up", "dn"])
        check_pairing(wave, vdd / 2, times[0], times[-1])
        steps.append(step_per_cycle(wave, times))
        measure.progress(f"offset_bench: fb {offset * 1e12:+.0f} ps, vctrl {steps[-1] * 1e6:+.1f} uV a cycle")
    return steps


def within_reach(offset, offsets):
    if not min(offsets) - REACH <= offset <= max(offsets) + REACH:
        raise MeasureError(f"the zero at {offset * 1e12:+.1f} ps lies too far outside the offsets tried")


def brackets(steps):
    if not steps[0] < 0 < steps[1]:
        raise MeasureError("the fine pair does not bracket the zero")


def main():
    folder, vdd = measure.environment()
    started = clock.monotonic()

    # fit the offsets tried
    header, netlist = lock_search.signoff_inputs()
    includes = f".include {header}\n.include {netlist}"
    _, seconds = lock_search.run_ngspice(deck(includes, vdd, OFFSETS, "offset"), folder, "offset")
    steps = read_steps(folder, vdd)
    estimate, slope, residual = zero_offset(OFFSETS, steps)
    within_reach(estimate, OFFSETS)
    if residual > LINEARITY:
        raise MeasureError(f"the vctrl steps leave a straight line by {residual:.1%} of their span, "
                           "as a dead zone would")

    # refine on a pair either side of the estimate
    pair = (estimate - FINE, estimate + FINE)
    _, more = lock_search.run_ngspice(deck(includes, vdd, pair, "fine"), folder, "fine")
    fine_steps = read_steps(folder, vdd, pair, "fine")
    brackets(fine_steps)
    offset, _, _ = zero_offset(pair, fine_steps)
    measure.progress(f"offset_bench: zero charge at fb {offset * 1e12:+.2f} ps "
                     f"(fit {estimate * 1e12:+.2f} ps), {clock.monotonic() - started:.0f} s")
    measure.report([
        ("phase_offset_ps", abs(offset) * 1e12),
        ("signed_offset_ps", offset * 1e12),
        ("fit_offset_ps", estimate * 1e12),
        ("step_uv_per_ps", slope * 1e-6),
        ("linearity_pct", residual * 100),
        ("run_wall_s", seconds + more),
    ])


if __name__ == "__main__":
    measure.run("offset_bench", main)
