# Lock point search on the open loop

import os
import re
import subprocess
import time as clock
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TAPS = [f"tap{k}" for k in range(9)]

# window comparator thresholds as shares of vdd
V_LOW, S_LOW, S_HIGH, V_HIGH = 11 / 30, 13 / 30, 17 / 30, 19 / 30
THRESHOLDS = (V_LOW, S_LOW, S_HIGH, V_HIGH)

# periods a point is held, and periods left for the bias to settle
HOLD_PERIODS = 4
SETTLE_PERIODS = 1

# widest bracket that interpolation may bridge; a start 125 ps off its
# quarter period made the first comparisons of the loop pump the wrong way
BRACKET_V = 0.07


def kit_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: kit cell netlist not found")
    return path


def signoff_inputs():
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise MeasureError(f"{name} is not set or names no file")
        paths.append(Path(value))
    return paths


def includes():
    header, netlist = signoff_inputs()
    lines = [f".include {header}", f".include {netlist}", f".include {kit_cells()}"]
    for level in ("delay_line", "divider", "correction", "llatik"):
        lines.append(f".include {ROOT / 'blocks' / (level + '.spice')}")
    return "\n".join(lines)


def fill_deck(template, vctrl, band, lines=None):
    # Put the corner's includes in place of the levels, drop the note under
    # the title, and set the strapped band and the starting vctrl. Each entry
    # of lines replaces the template line that starts with its key.
    lines = lines or {}
    filled = []
    source = template.splitlines()
    for index, line in enumerate(source):
        if index > 0 and line.startswith("*") and not any(
                earlier.startswith(".") for earlier in source[1:index]):
            continue
        if line.startswith(".include blocks/delay_line.spice"):
            filled.append(includes())
            continue
        if line.startswith(".include blocks/"):
            continue
        if line.startswith(".include benches/"):
            line = f".include {ROOT / line.split()[1]}"
        line = line.replace("$ROOT", str(ROOT))
        line = re.sub(r"^\.param vctrl_start=.*", f".param vctrl_start={vctrl:.5f}", line)
        line = re.sub(r"^\.param strap1=.*", f".param strap1={band >> 1}", line)
        line = re.sub(r"^\.param strap0=.*", f".param strap0={band & 1}", line)
        for key, replacement in lines.items():
            if line.startswith(key):
                line = replacement
        filled.append(line)
    return "\n".join(filled) + "\n"


def pwl(times, values):
    # Step each value in 10 ps, so the line sees a clean change.
    points = [f"0 {values[0]:.6g}"]
    for moment, before, after in zip(times, values[:-1], values[1:]):
        points.append(f"{moment:.6g} {before:.6g}")
        points.append(f"{moment + 10e-12:.6g} {after:.6g}")
    return "pwl(" + " ".join(points) + ")"


# Open the line gate from the operating point on. The operating point can
# leave its flops either way, and a closed gate keeps the first two edges out
# of the line. The nodes are the master outputs of the kit flops, which their
# slaves follow while the reference is low.
GATE_OPEN = ".ic v(xdut.xgate.xsample.a_634_159#)={vdd} v(xdut.xgate.xretime.a_634_159#)={vdd}"


def search_deck(points, period, vdd):
    hold = HOLD_PERIODS * period
    changes = [hold * (k + 1) for k in range(len(points) - 1)]
    bit0 = [vdd * (band & 1) for band, _ in points]
    bit1 = [vdd * (band >> 1) for band, _ in points]
    vctrl = [value for _, value in points]
    stop = hold * len(points)
    return f"""Llatik open-loop lock search
{includes()}

* reference through the pad
vdd vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
rref ref_source ref_in 50
cpad ref_in 0 1p

* logic held: pump frozen, divider in reset, line gate open
vrst rst_n 0 0
vband0 band0_in 0 {pwl(changes, bit0)}
vband1 band1_in 0 {pwl(changes, bit1)}
vpreset preset_in 0 0
vstart start_in 0 {vdd}
vfreeze freeze_in 0 {vdd}
vsel sel_enable_in 0 0
{GATE_OPEN.format(vdd=vdd)}

xdut ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div rst_n
+ band0_in band1_in preset_in start_in freeze_in sel_enable_in
+ v_low v_high s_low s_high present early late hold ref_miss switched vdd 0 llatik

* control voltage stepped through the points
vforce xdut.vctrl 0 {pwl(changes, vctrl)}

.options method=trap

.control
set num_threads=1
tran 10p {stop:.6g} 0 40p
let pfd_ref = v(xdut.pfd_ref)
let fb = v(ph0)
{chr(10).join(f"let {tap} = v(xdut.{tap})" for tap in TAPS)}
set wr_singlescale
set wr_vecnames
wrdata search.wr pfd_ref fb {" ".join(TAPS)}
.endc
.end
"""


def follow(rises, start):
    index = np.searchsorted(rises, start, side="right")
    if index >= len(rises):
        return None
    return rises[index]


def down_the_line(rises, entry):
    # the same edge at each later tap, or None once it is lost
    moment = entry
    for tap in TAPS[1:]:
        moment = follow(rises[tap], moment)
        if moment is None:
            return None
    return moment


def point_errors(wave, points, period, vdd):
    # Follow one edge from tap0 down the line to ph0 in each hold, and pair
    # it with the same edge at the detector's reference input.
    level = vdd / 2
    time = wave["time"]
    rises = {name: measure.edges(time, wave[name], level) for name in [*TAPS, "pfd_ref", "fb"]}
    hold = HOLD_PERIODS * period
    results = []
    for k in range(len(points)):
        begin, end = k * hold, (k + 1) * hold
        entry = follow(rises["tap0"], begin + SETTLE_PERIODS * period)
        if entry is None or entry >= end:
            # a line that passes no edge at all is slower than any period
            measure.progress(f"lock_search: point {k + 1} passes no edge into the line")
            results.append(np.inf)
            continue
        moment = down_the_line(rises, entry)
        out = None if moment is None else follow(rises["fb"], moment)
        reference = follow(rises["pfd_ref"], entry)
        if reference is None or reference >= end:
            raise MeasureError(f"point {k + 1}: no edge at the detector's reference input")
        if out is None or out >= end:
            # the edge is still in the line at the end of the hold
            results.append(np.inf)
        else:
            results.append(out - reference - period)
    return results


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    started = clock.monotonic()
    with log.open("w") as file:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=file,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text()
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {path} (exit {result.returncode}); see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise MeasureError(f"ngspice reported '{line.strip()}' on {path}")
    return text, clock.monotonic() - started


def choose_band(errors):
    # Follow the sequencer's search. errors[band] holds the phase error at
    # v_low, s_low, s_high and v_high; positive means the line is late.
    candidate = None
    for band in range(4):
        at_low, at_s_low, at_s_high, at_high = errors[band]
        if at_low < 0:
            # too fast even at the slow clamp
            continue
        if at_high > 0:
            # too slow even at the fast clamp
            if candidate is None:
                return None, "late at v_high with no candidate"
            return candidate, f"band {band} late at v_high, back to band {candidate}"
        if at_s_low < 0:
            # lock on the fast side of the window
            candidate = band
            if band == 3:
                return band, "band 3 locks below s_low"
            continue
        if at_s_high > 0:
            return band, f"band {band} locks above s_high"
        return band, f"band {band} locks between the search thresholds"
    if candidate is not None:
        return candidate, f"no later band locks, back to band {candidate}"
    return None, "every band is early at v_low"


def crossing(voltages, errors, target):
    # Interpolate linearly between the two points that bracket the target.
    # Higher vctrl gives less delay, so the error falls with vctrl.
    voltages = np.asarray(voltages, dtype=float)
    errors = np.asarray(errors, dtype=float)
    order = np.argsort(voltages)
    voltages, errors = voltages[order], errors[order]
    for k in range(len(voltages) - 1):
        high, low = errors[k], errors[k + 1]
        if np.isfinite(high) and np.isfinite(low) and high >= target >= low and high > low:
            share = (high - target) / (high - low)
            return voltages[k] + share * (voltages[k + 1] - voltages[k])
    return None


def slope(voltages, errors, at):
    # Delay gain in s/V at a voltage, from the two points around it.
    voltages = np.asarray(voltages, dtype=float)
    errors = np.asarray(errors, dtype=float)
    order = np.argsort(voltages)
    voltages, errors = voltages[order], errors[order]
    index = int(np.clip(np.searchsorted(voltages, at), 1, len(voltages) - 1))
    rise = errors[index - 1] - errors[index]
    if not np.isfinite(rise) or rise <= 0:
        raise MeasureError(f"the delay does not fall with vctrl near {at:.3f} V")
    return rise / (voltages[index] - voltages[index - 1])


def evaluate(folder, name, points, period, vdd):
    measure.progress(f"lock_search: {name}, {len(points)} points, {HOLD_PERIODS} periods each")
    _, seconds = run_ngspice(search_deck(points, period, vdd), folder, name)
    wave = measure.read_wr(folder / "search.wr", ["pfd_ref", "fb", *TAPS])
    return point_errors(wave, points, period, vdd), seconds, wave


def bracket(samples, target):
    # The closest pair of samples either side of the target; a point that
    # passed no edge in time counts as late.
    samples = sorted(samples)
    for (low, late), (high, early) in zip(samples[:-1], samples[1:]):
        if late >= target >= early:
            return low, high
    return None


def refine(folder, band, samples, targets, period, vdd, rounds=2, count=3):
    # Add evenly spaced points inside each bracket that is wide or whose late
    # end passed no edge, until every target lies between two close finite errors.
    seconds = 0.0
    for round_number in range(rounds):
        points = []
        for target in targets:
            pair = bracket(samples, target)
            if pair is None:
                continue
            known = [error for value, error in samples if value in pair]
            if all(np.isfinite(known)) and pair[1] - pair[0] <= BRACKET_V:
                continue
            step = (pair[1] - pair[0]) / (count + 1)
            points += [(band, pair[0] + step * (k + 1)) for k in range(count)]
        if not points:
            break
        points = sorted(set(points))
        results, spent, _ = evaluate(folder, f"refine{round_number + 1}", points, period, vdd)
        seconds += spent
        samples += [(value, result) for (_, value), result in zip(points, results)]
    return samples, seconds


def threshold_points(vdd):
    # Sweep odd bands downwards, so vctrl never jumps across the window and
    # the bias settles within each hold.
    levels = [share * vdd for share in THRESHOLDS]
    order = [list(range(4)) if band % 2 == 0 else list(range(3, -1, -1)) for band in range(4)]
    points = [(band, levels[k]) for band in range(4) for k in order[band]]
    return levels, order, points


def pick_band(results, order, period, label):
    # Sort the threshold runs by band, then apply the sequencer's rule.
    errors = {band: [0.0] * 4 for band in range(4)}
    for index, (band, k) in enumerate((band, k) for band in range(4) for k in order[band]):
        errors[band][k] = results[index]
    for band in range(4):
        shown = ", ".join(f"{value * 1e12:.0f} ps" if np.isfinite(value) else "late"
                          for value in errors[band])
        measure.progress(f"lock_search: {label}band {band} error at v_low, s_low, s_high, v_high: {shown}")
    band, reason = choose_band(errors)
    measure.progress(f"lock_search: {reason}")
    if band is None:
        raise MeasureError(f"no band locks at a period of {period * 1e9:.3f} ns: {reason}")
    return band, errors


def search(folder, period, vdd, targets):
    # Measure every band at the four thresholds in one run.
    levels, order, points = threshold_points(vdd)
    results, seconds, _ = evaluate(folder, "search", points, period, vdd)
    band, errors = pick_band(results, order, period, "")

    # refine the chosen band around each target error
    samples = list(zip(levels, errors[band]))
    samples, spent = refine(folder, band, samples, targets, period, vdd)
    voltages = [value for value, _ in samples]
    values = [error for _, error in samples]
    return band, voltages, values, seconds + spent


def polish(folder, band, voltages, errors, period, vdd, span=0.01):
    # Take two points either side of the lock estimate, so a run can start
    # within a few ps of lock, and give the phase of every tap there.
    lock = crossing(voltages, errors, 0.0)
    if lock is None:
        raise MeasureError(f"band {band} has no lock point between the samples")
    points = [(band, lock - span), (band, lock + span)]
    results, seconds, wave = evaluate(folder, "polish", points, period, vdd)
    if not all(np.isfinite(results)):
        raise MeasureError("a point beside the lock estimate passed no edge")
    refined = crossing([value for _, value in points], results, 0.0)
    if refined is None:
        refined = crossing([*voltages, *(value for _, value in points)], [*errors, *results], 0.0)
    if refined is None:
        raise MeasureError("the points beside the lock estimate do not bracket it")

    # phase of each tap's rising edge at the point nearer lock
    nearer = int(np.argmin(np.abs(results)))
    hold = HOLD_PERIODS * period
    level = vdd / 2
    phases = []
    for tap in TAPS:
        rises = measure.edges(wave["time"], wave[tap], level)
        begin = nearer * hold + SETTLE_PERIODS * period
        inside = rises[(rises >= begin) & (rises < (nearer + 1) * hold)]
        if len(inside) == 0:
            raise MeasureError(f"{tap} has no edge at the point beside the lock estimate")
        phases.append(float(np.mod(inside[0], period)))
    return refined, phases, seconds


# Line alone: receiver, line, replica bias, tap buffers and the tap loads of
# the top level. It parses in 5 s where the whole loop takes about 70 s.
# Four periods let the bias settle to about 2% after a step across the
# window. Two left the ss_hot lock 70 ps off, because pbias had not settled
# after the sweep's step from s_high to s_low.
LINE_HOLD_PERIODS = 6
LINE_SETTLE_PERIODS = 4

# Every tap carries the correction circuit's two inverters and four TSPC
# flop pins. The flop pins are lumped into one inverter at 0.75 of their
# total gate width, because most of them sit in stacks. That share put the
# line within 10 ps of the whole loop's open-loop phase error at tt, ss_hot
# and ff_cold.
TAP_LOAD = """.subckt tap_load tap vdd vss
xpib ib tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnib ib tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpsense sense tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsense sense tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpflops pins tap vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.1 as=1.1 pd=8.14 ps=8.14
xnflops pins tap vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.91 as=0.91 pd=7.1 ps=7.1
cw_corr_tap tap vss 5f
cw_ib ib vss 12f
cw_sense sense vss 2f
cw_pins pins vss 2f
.ends tap_load

.subckt buffer_load out vdd vss
xhit vss out vss vss vdd vdd hit_q sky130_fd_sc_hd__dfxtp_1
xpsel outb out vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xnsel outb out vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_out out vss 20f
cw_outb outb vss 5f
.ends buffer_load
"""


def line_includes():
    header, netlist = signoff_inputs()
    return "\n".join([f".include {header}", f".include {netlist}", f".include {kit_cells()}",
                      f".include {ROOT / 'blocks' / 'delay_line.spice'}"])


def line_deck(points, period, vdd, nodes=()):
    hold = LINE_HOLD_PERIODS * period
    changes = [hold * (k + 1) for k in range(len(points) - 1)]
    bit0 = [vdd * (band & 1) for band, _ in points]
    bit1 = [vdd * (band >> 1) for band, _ in points]
    vctrl = [value for _, value in points]
    stop = hold * len(points)
    taps = " ".join(TAPS)
    loads = "\n".join(f"xload{k} {tap} vdd 0 tap_load" for k, tap in enumerate(TAPS))
    buffers = "\n".join(f"xtb{k} {tap} tb{k} vdd 0 tap_buffer\nxbl{k} tb{k} vdd 0 buffer_load"
                        for k, tap in enumerate(TAPS))
    return f"""Llatik line lock search
{line_includes()}
{TAP_LOAD}
* reference through the pad
vdd vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
rref ref_source ref_in 50
cpad ref_in 0 1p

* band bits through kit buffers, as the top level drives them
vband0 band0_in 0 {pwl(changes, bit0)}
vband1 band1_in 0 {pwl(changes, bit1)}
xbuf_band0 band0_in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_band1 band1_in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2

* receiver, line and bias as in the top level
xrx ref_in ref vdd 0 ref_rx
xline ref {taps} vctrl pbias nslow b0 b1 vdd 0 delay_line
xbias vctrl pbias nslow nbias vdd 0 replica_bias
{buffers}
{loads}
xsel_ref tb0 tb8 0 pfd_ref vdd 0 selector
cw_pfd_ref pfd_ref 0 20f
cw_ref ref 0 30f
cw_pbias pbias 0 20f
cw_nslow nslow 0 20f
cw_nbias nbias 0 10f
cw_b0 b0 0 30f
cw_b1 b1 0 30f

* control voltage stepped through the points
vforce vctrl 0 {pwl(changes, vctrl)}

.options method=trap

.control
set num_threads=1
tran 10p {stop:.6g} 0 40p
{chr(10).join(f"let {tap} = v({tap})" for tap in TAPS)}
let pfd_ref = v(pfd_ref)
{chr(10).join(f"let node{k} = v({node})" for k, node in enumerate(nodes))}
set wr_singlescale
set wr_vecnames
wrdata line.wr {taps} pfd_ref {" ".join(f"node{k}" for k in range(len(nodes)))}
.endc
.end
"""


def line_errors(wave, points, period, vdd):
    # Follow one edge from tap0 to tap8 in each hold. The tap buffers and
    # selectors after tap0 and tap8 match, so tap8 one period after tap0 is lock.
    level = vdd / 2
    time = wave["time"]
    rises = {name: measure.edges(time, wave[name], level) for name in TAPS}
    hold = LINE_HOLD_PERIODS * period
    results = []
    for k in range(len(points)):
        begin, end = k * hold, (k + 1) * hold
        entry = follow(rises["tap0"], begin + LINE_SETTLE_PERIODS * period)
        if entry is None or entry >= end:
            measure.progress(f"lock_search: line point {k + 1} passes no edge into the line")
            results.append(np.inf)
            continue
        moment = down_the_line(rises, entry)
        if moment is None or moment >= end:
            results.append(np.inf)
        else:
            results.append(moment - entry - period)
    return results


def evaluate_line(folder, name, points, period, vdd, nodes=()):
    measure.progress(f"lock_search: {name} on the line alone, {len(points)} points, "
                     f"{LINE_HOLD_PERIODS} periods each")
    _, seconds = run_ngspice(line_deck(points, period, vdd, nodes), folder, name)
    wave = measure.read_wr(folder / "line.wr", [*TAPS, "pfd_ref", *(f"node{k}" for k in range(len(nodes)))])
    return line_errors(wave, points, period, vdd), seconds, wave


def line_phases(wave, errors, period, vdd, nodes):
    # Phase of each node's rising edge in the hold nearest lock, with the
    # detector's reference input as "pfd_ref"; a node that never rises there
    # is left out.
    nearer = int(np.argmin(np.abs(errors)))
    hold = LINE_HOLD_PERIODS * period
    begin = nearer * hold + LINE_SETTLE_PERIODS * period
    phases = {}
    for name, column in [("pfd_ref", "pfd_ref"), *((node, f"node{k}") for k, node in enumerate(nodes))]:
        rises = measure.edges(wave["time"], wave[column], vdd / 2)
        inside = rises[(rises >= begin) & (rises < (nearer + 1) * hold)]
        if len(inside):
            phases[name] = float(np.mod(inside[0], period))
    return phases


def settled_samples(samples, first):
    # Keep the refined points alone where they bracket lock, because they
    # follow small steps and settle best.
    refined = samples[first:]
    return refined if bracket(refined, 0.0) is not None else samples


def line_samples(folder, period, vdd, nodes=(), width=0.01, rounds=4):
    # Choose the band as search() does, then narrow the bracket around lock
    # to width. Give every sample of the band, the thresholds first, and the
    # phase of the reference and of each node next to lock.
    levels, order, points = threshold_points(vdd)
    results, seconds, wave = evaluate_line(folder, "line_search", points, period, vdd, nodes)
    band, errors = pick_band(results, order, period, "line ")

    samples = list(zip(levels, errors[band]))
    chosen = [result if point[0] == band else np.inf for point, result in zip(points, results)]
    phases = line_phases(wave, chosen, period, vdd, nodes)
    for round_number in range(rounds):
        pair = bracket(samples, 0.0)
        if pair is None:
            raise MeasureError(f"band {band} has no lock point between the samples")
        known = [error for value, error in samples if value in pair]
        if all(np.isfinite(known)) and pair[1] - pair[0] <= width:
            break
        step = (pair[1] - pair[0]) / 4
        points = [(band, pair[0] + step * (k + 1)) for k in range(3)]
        found, spent, wave = evaluate_line(folder, f"line_refine{round_number + 1}", points, period, vdd, nodes)
        seconds += spent
        samples += [(value, result) for (_, value), result in zip(points, found)]
        phases = line_phases(wave, found, period, vdd, nodes)
    return band, samples, seconds, phases


def line_search(folder, period, vdd, nodes=(), width=0.01, rounds=4):
    # Search on the line alone, so the whole loop starts within a few ps of lock.
    band, samples, seconds, phases = line_samples(folder, period, vdd, nodes, width, rounds)
    samples = settled_samples(samples, len(THRESHOLDS))
    voltages = [value for value, _ in samples]
    values = [error for _, error in samples]
    return band, voltages, values, seconds, phases

