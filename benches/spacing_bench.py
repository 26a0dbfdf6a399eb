#!/usr/bin/env python3
# Tap spacing under mismatch at 500 MHz

import os
import re
import resource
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
# 0.735 V with 2.86 ns/V). Band 1 starts at 0.71 V, because 19 samples of
# this bench gave a mean lock error of -80 ps at 0.735 V. Mismatch moved the
# line by 283 ps in one sample, past band 1's lower clamp, so the run steps
# to the band that the sequencer would take and repeats nearer the sample's
# own lock.
BANDS = {"tt": {0: (0.62, 1.5e-9), 1: (0.71, 2.86e-9), 2: (0.9, 2.0e-9)}}
FIRST_BAND = {"tt": 1}
CLAMPS = (11 / 30, 19 / 30)

# The line gate passes the reference only once start has gone through its two
# flops on the falling reference edge. The operating point leaves those flops
# either way, and when source stepping fails, ngspice's transient operating
# point ignores an .ic on them, so the first reference edge can be held out.
# The reference therefore starts high and falls first, and only the rise
# after the second fall is sure to enter the line.
FIRST_FALL = 0.1e-9
GATE_FLOPS = 2
SURE_EDGE = FIRST_FALL + (GATE_FLOPS - 1) * PERIOD + PERIOD / 2

# The first edge through the line came 67 ps later than the next ones in one
# sample at tt, while the bias left its operating point, so the second sure
# edge is read. The third agreed with it within 0.6 ps.
READ_FROM = SURE_EDGE + PERIOD
STOP = READ_FROM + 3.3e-9

# Beyond this lock error the run is repeated nearer lock, up to four runs in
# all. Inside it, every stage takes an eighth of the error, which moved the
# phases at lock by 1.6 ps between errors of 283 and 150 ps (tt, one sample).
NEAR = 100e-12
ATTEMPTS = 4

# Blocks of the top level that load no tap and no phase. The step detector's
# output is held low, as the detector leaves it while vctrl is held.
LEFT_OUT = ("xpump", "xfilter", "xwindow", "xstep", "xdetect", "xdiv")
HELD_LOW = ("step",)
OUTPUTS_LEFT_OUT = ("clk_div", "v_low", "v_high", "s_low", "s_high", "present")
LEVEL = "llatik_taps"


def tap_level(top):
    # Copy the top level without the blocks in LEFT_OUT, so every tap, tap
    # buffer and phase keeps the loads the top level gives it.
    logical = []
    for line in top.splitlines():
        if line.startswith("+") and logical:
            logical[-1].append(line)
        else:
            logical.append([line])
    kept, dropped = [], []
    for lines in logical:
        name = lines[0].split()[0].lower() if lines[0].strip() else ""
        if name in LEFT_OUT:
            dropped.append(name)
            continue
        kept.extend(lines)
    missing = sorted(set(LEFT_OUT) - set(dropped))
    if missing or len(dropped) != len(LEFT_OUT):
        raise MeasureError(f"the top level has no single instance of {', '.join(missing) or 'each left-out block'}")
    text = "\n".join(kept)
    text, opened = re.subn(r"(?m)^\.subckt llatik ", f".subckt {LEVEL} ", text)
    held = "\n".join(f"vheld_{net} {net} vss 0" for net in HELD_LOW)
    text, closed = re.subn(r"(?m)^\.ends llatik\s*$", f"* left-out outputs held\n{held}\n.ends {LEVEL}", text)
    if opened != 1 or closed != 1:
        raise MeasureError("the top level is not one .subckt llatik")
    return text + "\n"


def level_includes(folder):
    # corner, cells, kit, the levels below the top, and the tap level
    path = folder / f"{LEVEL}.spice"
    path.write_text(tap_level((lock_search.ROOT / "blocks" / "llatik.spice").read_text()))
    header, netlist = lock_search.signoff_inputs()
    lines = [f".include {header}", f".include {netlist}", f".include {lock_search.kit_cells()}"]
    lines += [f".include {lock_search.ROOT / 'blocks' / (level + '.spice')}" for level in ("delay_line", "correction")]
    lines.append(f".include {path}")
    return "\n".join(lines)


def deck(includes, level, band, vctrl, vdd, measures="", saved=()):
    nodes = ["xdut.pfd_ref", *(f"xdut.{tap}" for tap in TAPS), "xdut.ref_buf",
             *(f"xdut.tb{k}" for k in range(1, 9)), *PHASES]
    vectors = " ".join([*(f"v({node})" for node in nodes), *saved])
    return f"""Llatik tap spacing
{includes}

vdd vdd 0 {vdd}

* reference through the pad, high at the operating point
vref ref_source 0 pulse({vdd} 0 {FIRST_FALL - 50e-12:.6g} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})
rref ref_source ref_in 50
cpad ref_in 0 1p

* logic held: pump frozen, divider in reset, start high, selector on the line
vrst rst_n 0 0
vband0 band0_in 0 {vdd * (band & 1)}
vband1 band1_in 0 {vdd * (band >> 1)}
vpreset preset_in 0 0
vstart start_in 0 {vdd}
vfreeze freeze_in 0 {vdd}
vsel sel_enable_in 0 0

xdut ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div rst_n
+ band0_in band1_in preset_in start_in freeze_in sel_enable_in
+ v_low v_high s_low s_high present early late hold ref_miss switched vdd 0 {level}

* Give the outputs of the left-out blocks a DC path. 1 MOhm draws under 2 uA
* where the whole top level drives them.
{chr(10).join(f"rpark_{net} {net} 0 1meg" for net in OUTPUTS_LEFT_OUT)}

* control voltage held
vforce xdut.vctrl 0 {vctrl:.6f}

* Find each operating point by gmin stepping. Source stepping alone was 18 s
* faster, but where it failed ngspice fell back to a transient operating point
* that outran the 20-minute run limit (sample 3 in CI), while gmin stepping
* found that sample's point in about a minute.
.options method=trap noopiter trtol=1
.save {vectors}

.control
set num_threads=1
tran 5p {STOP:.6g} 0 20p
{measures}
let pfd_ref = v(xdut.pfd_ref)
{chr(10).join(f"let {tap} = v(xdut.{tap})" for tap in TAPS)}
let buf0 = v(xdut.ref_buf)
{chr(10).join(f"let buf{k} = v(xdut.tb{k})" for k in range(1, 9))}
set wr_singlescale
set wr_vecnames
wrdata spacing.wr pfd_ref {" ".join(TAPS)} {" ".join(BUFFERS)} {" ".join(PHASES)}
rusage all
.endc
.end
"""


def next_point(history, bands, vdd):
    # Step by the band's nominal gain, then along the secant of the last two
    # runs in the same band. Move to the next band when the step leaves the
    # clamps. history holds (band, vctrl, lock error) of each run.
    band, vctrl, error = history[-1]
    slope = -bands[band][1]
    if len(history) > 1 and history[-2][0] == band:
        _, vctrl_last, error_last = history[-2]
        if vctrl == vctrl_last:
            raise MeasureError(f"two runs at the same vctrl {vctrl:.4f} V")
        slope = (error - error_last) / (vctrl - vctrl_last)
    if not slope < 0:
        raise MeasureError(f"the delay does not fall with vctrl near {vctrl:.3f} V in band {band}")
    target = vctrl - error / slope
    low, high = (share * vdd for share in CLAMPS)
    if target < low and band + 1 in bands:
        return band + 1, bands[band + 1][0]
    if target > high and band - 1 in bands:
        return band - 1, bands[band - 1][0]
    return band, target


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
    bands = BANDS[corner]
    started = clock.monotonic()
    includes = level_includes(folder)

    # run near the nominal lock, then nearer the sample's own
    band = FIRST_BAND[corner]
    vctrl = bands[band][0]
    history, wall = [], 0.0
    for attempt in range(1, ATTEMPTS + 1):
        _, seconds = lock_search.run_ngspice(deck(includes, LEVEL, band, vctrl, vdd), folder, "spacing")
        wall += seconds
        error, intervals, parts = read_run(folder / "spacing.wr", vdd)
        measure.progress(f"spacing_bench: run {attempt} in band {band} at {vctrl:.4f} V, "
                         f"lock error {error * 1e12:.1f} ps, {seconds:.0f} s")
        history.append((band, vctrl, error))
        if abs(error) <= NEAR:
            break
        if attempt < ATTEMPTS:
            band, vctrl = next_point(history, bands, vdd)
    else:
        raise MeasureError(f"the lock error is still {error * 1e12:.1f} ps after {ATTEMPTS} runs")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    tap_error, worst = worst_error(intervals, PERIOD)
    shown = ", ".join(f"{value * 1e12:.1f}" for value in intervals)
    measure.progress(f"spacing_bench: intervals at lock {shown} ps, worst {worst}, "
                     f"{clock.monotonic() - started:.0f} s")
    figures = [("tap_error_ps", tap_error * 1e12), ("worst_interval", worst), ("lock_error_ps", error * 1e12),
               ("lock_band", band), ("lock_vctrl_v", vctrl), ("runs", len(history)),
               ("run_wall_s", wall), ("run_cpu_s", cpu.ru_utime + cpu.ru_stime)]
    figures += sorted(parts.items())
    figures += [(f"interval_{k}_ps", value * 1e12) for k, value in enumerate(intervals, start=1)]
    measure.report(figures)


if __name__ == "__main__":
    measure.run("spacing_bench", main)
