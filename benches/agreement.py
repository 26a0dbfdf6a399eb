# Model against transistors on a reference period step

import math
import re
import subprocess
import time as clock

import numpy as np

import lock_search
import loop_session
import measure
import model_bench
from measure import MeasureError

ROOT = lock_search.ROOT
PERIOD = 2e-9
EDGE = 100e-12

# The period step changes every period after one reference rise. In a DLL
# a step of the reference phase moves the line input too, so the detector
# sees it for one comparison only and the loop's answer is a times the step.
# A period step leaves an error of the whole step for the loop to remove.
# Shorten the period, so the line reads late. A line outside the correction
# circuit's lock window raises early or late, and the model then switches
# over, so the step plus the lock bound must fit in the window measured at
# the corner. The late window is 76 ps at ff_cold, where an 80 ps step put
# the first error at 78 ps and both the transistors' late flag and the
# model's switchover tripped, so the step is 60 ps at every corner.
STEP = -60e-12
FIRST_RISE = 1e-9

# transistor timing
# The loop starts at the lock point of the line alone, found around the
# model's estimate. That point lies about 20 ps from the whole loop's lock at
# ss_hot, where the loop closes slowly, so the step waits until the error has
# stayed inside HELD_BAND for HELD_PERIODS periods, from STEP_RISE on
# and at the latest at LAST_STEP_RISE. At ff_cold the lone first edge left
# the line some 120 ps late for five periods, and sel_enable six periods
# after the start let the correction circuit switch over, so sel_enable
# waits 14 periods.
# Raise start half a period after a reference rise. At 2 ns it reached the
# line gate's first flop on the reference fall that samples it.
START_AT = 1.5e-9
ENABLE_RISE = 14
STEP_RISE = 18
LAST_STEP_RISE = 70
HELD_BAND = 6e-12
HELD_PERIODS = 4
AFTER_RISES = 25

# The step must come within this error of lock.
LOCK_BOUND = 10e-12

# line-alone points around the model's lock estimate, in V
SEARCH_SPANS = [(-0.08, 0.0, 0.08), (-0.01, 0.01)]

# secant of the model's gain
GAIN_SPAN_V = 0.05

# model timing, in periods
MODEL_EARLY = 20e-12
MODEL_SETTLE = 1500
MODEL_LEAD = 10
MODEL_AFTER = 400
MODEL_TIMEOUT_S = 300

# shares of the first error that the decay fit uses, and the settled band
FIT_HIGH = 0.8
FIT_LOW = 0.2
SETTLED_SHARE = 0.1
LEAST_SAMPLES = 24

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# Model parameters

def read_parameters(path):
    # Take scalars and arrays from the package that the model bench writes.
    if not path.is_file():
        raise MeasureError(f"{path}: model parameters not found")
    text = path.read_text()
    values = {}
    for name, value in re.findall(rf"localparam\s+real\s+(\w+)\s*=\s*({NUMBER})\s*;", text):
        values[name] = float(value)
    for name, body in re.findall(r"^\s*real\s+(\w+)\s*\[[^=]*=\s*'\{(.*)\}\s*;\s*$", text, re.MULTILINE):
        rows = re.findall(r"'\{([^{}]*)\}", body) or [body]
        try:
            array = [[float(field) for field in row.split(",")] for row in rows]
        except ValueError:
            raise MeasureError(f"{path}: array {name} holds a field that is not a number") from None
        values[name] = np.array(array if len(array) > 1 else array[0])
    needed = ["CAPACITANCE", "V_LOW", "S_LOW", "S_HIGH", "V_HIGH", "vctrl_point",
              "delay_rise", "pump_up", "pump_down"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    points = len(values["vctrl_point"])
    if values["delay_rise"].shape != (4, points):
        raise MeasureError(f"{path}: delay_rise is not four bands of {points} points")
    for name in ["pump_up", "pump_down"]:
        if values[name].shape != (points,):
            raise MeasureError(f"{path}: {name} does not have {points} points")
    if np.any(np.diff(values["vctrl_point"]) <= 0):
        raise MeasureError(f"{path}: vctrl_point does not rise")
    for name in needed:
        if not np.all(np.isfinite(values[name])):
            raise MeasureError(f"{path}: {name} is not finite")
    return values


def rise_delay(parameters, band, vctrl):
    # Line delay of a rising edge in seconds, as the model interpolates its
    # table; a point where no pulse passed gives infinity.
    grid = parameters["vctrl_point"]
    delay = parameters["delay_rise"][band]
    if vctrl <= grid[0]:
        value = delay[0]
    elif vctrl >= grid[-1]:
        value = delay[-1]
    else:
        index = int(np.searchsorted(grid, vctrl)) - 1
        low, high = delay[index], delay[index + 1]
        if low <= 0 or high <= 0:
            return math.inf
        value = low + (vctrl - grid[index]) / (grid[index + 1] - grid[index]) * (high - low)
    return value * 1e-9 if value > 0 else math.inf


def vctrl_for_rise(parameters, band, target, low=None, high=None):
    # Bisect the model's delay for a target inside the clamps by default.
    low = parameters["V_LOW"] if low is None else low
    high = parameters["V_HIGH"] if high is None else high
    if not rise_delay(parameters, band, low) >= target >= rise_delay(parameters, band, high):
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if rise_delay(parameters, band, middle) >= target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def model_band(parameters, period):
    # Follow the sequencer's choice on the model's own table.
    levels = [parameters[name] for name in ["V_LOW", "S_LOW", "S_HIGH", "V_HIGH"]]
    errors = {band: [rise_delay(parameters, band, level) - period for level in levels] for band in range(4)}
    band, reason = lock_search.choose_band(errors)
    if band is None:
        raise MeasureError(f"the model locks in no band at {period * 1e9:.3f} ns: {reason}")
    return band, reason


def formula_share(parameters, band, vctrl):
    # first-order loop: each period removes Icp K / C of the error
    grid = parameters["vctrl_point"]
    current = (np.interp(vctrl, grid, parameters["pump_up"]) + np.interp(vctrl, grid, parameters["pump_down"])) / 2
    gain = (rise_delay(parameters, band, vctrl - GAIN_SPAN_V)
            - rise_delay(parameters, band, vctrl + GAIN_SPAN_V)) / (2 * GAIN_SPAN_V)
    if not math.isfinite(gain) or gain <= 0:
        raise MeasureError(f"band {band}: the model's delay does not fall with vctrl near {vctrl:.3f} V")
    return current * gain / parameters["CAPACITANCE"], gain


# Lock point of the line alone

def line_lock(folder, band, estimate, vdd, spans=SEARCH_SPANS):
    # Time the line alone at points around the estimate, then around the
    # crossing found, and interpolate the zero error.
    centre = estimate
    voltages, errors = [], []
    for round_number, offsets in enumerate(spans):
        points = [(band, centre + offset) for offset in offsets]
        found, _, _ = lock_search.evaluate_line(folder, f"agreement_lock{round_number + 1}", points, PERIOD, vdd)
        voltages += [value for _, value in points]
        errors += list(found)
        for (_, value), error in zip(points, found):
            shown = f"{error * 1e12:.1f} ps" if np.isfinite(error) else "no edge"
            measure.progress(f"agreement: line alone at {value:.4f} V in band {band}: {shown}")
        crossing = lock_search.crossing(voltages, errors, 0.0)
        if crossing is None:
            raise MeasureError(f"the line alone has no lock point in band {band} near {estimate:.4f} V")
        centre = crossing
    return centre


def check_lock(aligned, bound=LOCK_BOUND):
    if not abs(aligned) <= bound:
        raise MeasureError(f"the transistors are {aligned * 1e12:.1f} ps from lock before the step, "
                           f"more than {bound * 1e12:.0f} ps")


def check_window(parameters, step=STEP, bound=LOCK_BOUND):
    # A shorter period reads late and a longer one early; the first error
    # can reach the step plus the lock bound.
    name = "WINDOW_LATE" if step < 0 else "WINDOW_EARLY"
    if name not in parameters:
        raise MeasureError(f"the model parameters hold no {name}")
    window = parameters[name] * 1e-9
    if not (math.isfinite(window) and window > 0):
        raise MeasureError(f"{name} is {parameters[name]}, not a window")
    if abs(step) + bound > window:
        raise MeasureError(f"a {abs(step) * 1e12:.0f} ps step {bound * 1e12:.0f} ps from lock leaves the "
                           f"{window * 1e12:.1f} ps lock window ({name})")
    return window


def held_lock(errors, band=HELD_BAND, periods=HELD_PERIODS):
    # True once the last periods errors all lie inside the band.
    errors = np.asarray(errors, dtype=float)
    if len(errors) < periods:
        return False
    return bool(np.all(np.abs(errors[-periods:]) <= band))


def check_printed(parameters_path, output):
    try:
        return model_bench.check_parameters(parameters_path, output)
    except model_bench.BenchError as error:
        raise MeasureError(str(error)) from None


# Stimulus

def stepped_pulse(vdd, period, step, rise, edge=EDGE):
    # Pulse parameters for the reference source from its rise at the given
    # time on, every period shortened by the step.
    length = period + step
    return f"[ 0 {vdd:.4g} {rise:.6e} {edge:.6e} {edge:.6e} {length / 2 - edge:.6e} {length:.6e} ]"


# Response

def first_rise(time, values, level):
    rises = measure.edges(time, values, level)
    if len(rises) == 0:
        raise MeasureError("start never rose")
    return rises[0]


def after(rises, moment):
    return rises[rises > moment]


def pair_edges(ref_rises, fb_rises):
    # Pair each fb rise with the nearest ref rise; every ref rise may answer
    # to one fb rise at most, so an extra or runt pulse fails.
    if len(ref_rises) < 2 or len(fb_rises) == 0:
        raise MeasureError("too few rising edges on ref or fb")
    last = len(ref_rises) - 1
    position = np.searchsorted(ref_rises, fb_rises)
    before = np.clip(position - 1, 0, last)
    after = np.clip(position, 0, last)
    nearest = np.where(fb_rises - ref_rises[before] <= ref_rises[after] - fb_rises, before, after)
    if len(np.unique(nearest)) != len(nearest):
        repeated = ref_rises[nearest[np.flatnonzero(np.diff(nearest) == 0)[0]]]
        raise MeasureError(f"two fb rises answer the ref rise at {repeated * 1e9:.3f} ns")
    return nearest, fb_rises - ref_rises[nearest]


def step_response(ref_rises, fb_rises, period, step):
    # The step is the first interval between ref rises that differs from the
    # period by half the step or more. The aligned sample answers the rise before it.
    ref_rises = np.asarray(ref_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    intervals = np.diff(ref_rises)
    if len(intervals) == 0 or np.any(np.abs(intervals - period) > abs(step) / 2 + period / 4):
        raise MeasureError("a ref interval is far from both the period and the stepped period")
    stepped = np.abs(intervals - period) > abs(step) / 2
    if not np.any(stepped):
        raise MeasureError("no ref interval differs from the period by the step")
    rise = int(np.argmax(stepped))
    if not np.all(stepped[rise:]):
        raise MeasureError("the ref period falls back after the step")
    if abs(np.median(intervals[rise:]) - (period + step)) > abs(step) / 10:
        raise MeasureError(f"the stepped period is {np.median(intervals[rise:]) * 1e12:.1f} ps, "
                           f"not {(period + step) * 1e12:.1f} ps")
    fb_rises = fb_rises[fb_rises > ref_rises[rise] - period / 2]
    index, errors = pair_edges(ref_rises, fb_rises)
    aligned = np.flatnonzero(index == rise)
    if len(aligned) != 1:
        raise MeasureError(f"no fb rise answers the ref rise at {ref_rises[rise] * 1e9:.3f} ns before the step")
    following = index > rise
    if not np.array_equal(index[following], np.arange(rise + 1, rise + 1 + np.count_nonzero(following))):
        raise MeasureError("a ref rise after the step has no fb rise")
    return {"step_time": ref_rises[rise], "aligned": float(errors[aligned[0]]),
            "errors": errors[following], "times": fb_rises[following]}


def settled_error(ref_rises, fb_rises, step_time, period, least=3):
    # Mean error of the rises that end a period before the step, where the model
    # has settled and its vctrl is not yet set to the aligned error
    ref_rises = np.asarray(ref_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    fb_rises = fb_rises[(fb_rises > ref_rises[0] - period / 2) & (fb_rises < step_time - period * 1.5)]
    if len(fb_rises) < least:
        raise MeasureError(f"{len(fb_rises)} fb rises before the step, {least} needed for the settled error")
    _, errors = pair_edges(ref_rises, fb_rises)
    return float(np.mean(errors))


def step_error_pct(transistor, model, step):
    # Largest difference over the samples both runs hold, as a share of the step.
    count = min(len(transistor), len(model))
    if count == 0:
        raise MeasureError("no sample after the step to compare")
    difference = np.abs(np.asarray(model[:count]) - np.asarray(transistor[:count]))
    worst = int(np.argmax(difference))
    return 100 * difference[worst] / abs(step), worst


def correction_share(errors, high=FIT_HIGH, low=FIT_LOW):
    # Fit ln(error) against the period count where the error lies between
    # the two shares of the first sample; the slope gives 1 - a.
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0 or errors[0] == 0:
        return None
    share = errors / errors[0]
    used = np.flatnonzero((share <= high) & (share >= low))
    if len(used) < 3:
        return None
    slope = np.polyfit(used, np.log(share[used]), 1)[0]
    return 1 - math.exp(slope)


def settle_periods(errors, step, share=SETTLED_SHARE):
    # periods after the step until the error stays within the share of the step
    outside = np.flatnonzero(np.abs(np.asarray(errors, dtype=float)) >= share * abs(step))
    if len(outside) == 0:
        return 0
    if outside[-1] + 1 >= len(errors):
        return None
    return int(outside[-1] + 1)


# Model run

def parse_model(text):
    # Lines the model testbench prints; anything else must be a known model line.
    result = {"reference": [], "ph0": [], "hold": [], "switched": [], "locked": [], "summary": {}}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if key in ("reference", "ph0", "hold", "switched", "locked"):
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise MeasureError(f"model: '{line}' holds a field that is not a number") from None
            if len(values) != (2 if key == "locked" else 1) or not all(map(math.isfinite, values)):
                raise MeasureError(f"model: '{line}' has the wrong number of fields")
            result[key].append(values if key == "locked" else values[0] * 1e-9)
        elif key in ("agreement_lock", "agreement_align", "agreement_end"):
            record = {}
            for field in fields[1:]:
                name, _, value = field.partition("=")
                try:
                    record[name] = float(value)
                except ValueError:
                    raise MeasureError(f"model: '{line}' holds a field that is not a number") from None
            result["summary"][key] = record
        elif not (line.startswith("assertion failed") or line.startswith("VCD")
                  or key in ("parameter", "design")
                  or "$finish" in line or line.startswith("model:")):
            raise MeasureError(f"model: unexpected line '{line}'")
    for key in ("agreement_lock", "agreement_align", "agreement_end"):
        if key not in result["summary"]:
            raise MeasureError(f"model: no {key} line; the model run did not finish")
    for key in ("reference", "ph0"):
        result[key] = np.array(result[key])
        if len(result[key]) < 2 or np.any(np.diff(result[key]) <= 0):
            raise MeasureError(f"model: the {key} rises are too few or out of order")
    return result


def write_settings(path, band, period, step, start_vctrl, align_vctrl):
    path.write_text("\n".join([
        "// Agreement settings, written by benches/agreement.py",
        "",
        "package agreement_settings;",
        f"    localparam logic [1:0] BAND = 2'd{band};",
        f"    localparam real PERIOD = {period * 1e9:.6f};",
        f"    localparam real STEP = {step * 1e9:.6f};",
        f"    localparam real START_VCTRL = {start_vctrl:.6f};",
        f"    localparam real ALIGN_VCTRL = {align_vctrl:.6f};",
        f"    localparam int SETTLE_PERIODS = {MODEL_SETTLE};",
        f"    localparam int LEAD_PERIODS = {MODEL_LEAD};",
        f"    localparam int AFTER_PERIODS = {MODEL_AFTER};",
        "endpackage", ""]))


def run_model(folder, parameters_path, settings_path):
    build = folder / "agreement_model.vvp"
    rtl = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.name.endswith("_cosim.sv"))
    sources = [parameters_path, settings_path, ROOT / "model" / "loop_blocks.sv",
               ROOT / "model" / "loop_model.sv", ROOT / "benches" / "agreement_tb.sv", *rtl]
    started = clock.monotonic()
    steps = [["iverilog", "-g2012", "-o", str(build), "-s", "agreement_tb", *map(str, sources)],
             ["vvp", "-n", str(build)]]
    output = ""
    for command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                    timeout=MODEL_TIMEOUT_S, check=False)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{command[0]} ran past {MODEL_TIMEOUT_S} s") from None
        output = result.stdout + result.stderr
        (folder / f"agreement_{command[0]}.log").write_text(output)
        if result.returncode != 0:
            tail = "\n".join(output.splitlines()[-10:])
            raise MeasureError(f"{command[0]} failed with {result.returncode}:\n{tail}")
    return output, clock.monotonic() - started


# Transistor run

WRITE = [
    "let ref = v(xdut.pfd_ref)",
    "let fb = v(ph0)",
    "let vctrl = v(xdut.vctrl)",
    "let sel = v(xdut.xcorr.use_ref)",
    "let sel_enable = v(xdut.sel_enable)",
    "let start = v(start_in)",
    "let miss = v(ref_miss)",
    "wrdata agreement.wr ref fb vctrl sel sel_enable hold switched start miss early late",
    "rusage all",
]


def flag_edges(time, values, level, begin, rising=True):
    found = measure.edges(time, values, level, rising)
    return int(np.count_nonzero(found >= begin))


def rise_time(index, period=PERIOD, first=FIRST_RISE):
    # pad time of reference rise number index, counted from 0, before the step
    return first + index * period


def errors_since(ref_rises, fb_rises, moment):
    # Phase errors of the fb rises after the moment, oldest first.
    ref_rises = after(np.asarray(ref_rises, dtype=float), moment - PERIOD / 2)
    fb_rises = after(np.asarray(fb_rises, dtype=float), moment)
    if len(fb_rises) == 0 or len(ref_rises) < 2:
        return np.array([])
    return pair_edges(ref_rises, fb_rises)[1]


def run_transistors(folder, band, vctrl, vdd):
    # Pause a quarter period before each candidate rise, and step the period
    # from that rise once the loop has held lock. The run then goes on for
    # AFTER_RISES periods.
    template = (ROOT / "benches" / "agreement.sp").read_text()
    longest = rise_time(LAST_STEP_RISE) + (AFTER_RISES + 2) * (PERIOD + STEP)
    enabled = rise_time(ENABLE_RISE) + PERIOD / 2
    timing = {".param start_at": f".param start_at={START_AT:.6g}",
              ".param enable_at": f".param enable_at={enabled:.6g}",
              ".param stop_at": f".param stop_at={longest:.6g}"}
    deck = lock_search.fill_deck(template, vctrl, band, timing)
    measure.progress(f"agreement: transistors from {vctrl:.4f} V in band {band}, stepping once the error "
                     f"has held {HELD_BAND * 1e12:.0f} ps for {HELD_PERIODS} periods, "
                     f"from rise {STEP_RISE} to rise {LAST_STEP_RISE}")
    session = loop_session.Session(deck, folder, "agreement")
    session.vdd = vdd
    session.send("set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames")

    # wait for lock
    step_rise, errors = None, np.array([])
    for rise in range(STEP_RISE, LAST_STEP_RISE + 1):
        pause = rise_time(rise) - PERIOD / 4
        session.send("delete all", f"stop when time > {pause:.6g}", "run" if rise == STEP_RISE else "resume")
        now, ref_rises, fb_rises = session.probe()
        if not pause <= now < rise_time(rise):
            session.close()
            raise MeasureError(f"the run paused at {now * 1e9:.3f} ns, not between {pause * 1e9:.3f} ns "
                               f"and the rise at {rise_time(rise) * 1e9:.3f} ns")
        errors = errors_since(ref_rises, fb_rises, enabled)
        if held_lock(errors):
            step_rise = rise
            break
    if step_rise is None:
        session.close()
        shown = ", ".join(f"{error * 1e12:.1f}" for error in errors[-HELD_PERIODS:])
        raise MeasureError(f"the transistors did not hold {HELD_BAND * 1e12:.0f} ps for {HELD_PERIODS} periods "
                           f"by rise {LAST_STEP_RISE}; the last errors were {shown} ps")
    measure.progress(f"agreement: held lock at rise {step_rise} ({now * 1e9:.1f} ns), last errors "
                     + ", ".join(f"{error * 1e12:.1f}" for error in errors[-HELD_PERIODS:]) + " ps")

    # step the period and record the response
    session.send(f"alter @vref[pulse] = {stepped_pulse(vdd, PERIOD, STEP, rise_time(step_rise))}")
    stop = rise_time(step_rise) + (AFTER_RISES + 1) * (PERIOD + STEP)
    session.send("delete all", f"stop when time > {stop:.6g}", "resume")
    seconds, _ = session.close(*WRITE)
    names = ["ref", "fb", "vctrl", "sel_enable", "hold", "switched", "start", "early", "late"]
    return measure.read_wr(folder / "agreement.wr", names), seconds, step_rise


def transistor_checks(wave, response, vdd):
    # The loop must be started and enabled at the step, and stay in its window.
    time = wave["time"]
    level = vdd / 2
    starts = measure.edges(time, wave["start"], level)
    if len(starts) == 0:
        raise MeasureError("start never rose")
    step_time = response["step_time"]
    if np.interp(step_time, time, wave["sel_enable"]) < level:
        raise MeasureError(f"sel_enable is low at the step ({step_time * 1e9:.1f} ns)")
    # switched toggles at every move to the reference
    toggles = (flag_edges(time, wave["switched"], level, step_time)
               + flag_edges(time, wave["switched"], level, step_time, rising=False))
    return {
        "start_ns": starts[0] * 1e9,
        "hold_rises": flag_edges(time, wave["hold"], level, step_time),
        "switchovers": toggles,
        "window_flags": flag_edges(time, wave["early"], level, step_time)
                        + flag_edges(time, wave["late"], level, step_time),
    }


def step_faults(checks, model_hold, model_switched, model_lock_held):
    faults = []
    for name, count in [("hold rose", checks["hold_rises"]), ("switched toggled", checks["switchovers"]),
                        ("early or late rose", checks["window_flags"]),
                        ("the model's hold rose", model_hold), ("the model's switched toggled", model_switched)]:
        if count:
            faults.append(f"{name} {count} times")
    if not model_lock_held:
        faults.append("the model's locked fell")
    return faults


def start_error(wave, start_ns, vdd):
    # error of the first feedback edge after start, the start's distance from lock
    level = vdd / 2
    ref_rises = measure.edges(wave["time"], wave["ref"], level)
    fb_rises = measure.edges(wave["time"], wave["fb"], level)
    fb_rises = fb_rises[fb_rises > start_ns * 1e-9]
    if len(fb_rises) == 0:
        raise MeasureError("no fb rise after start")
    _, errors = pair_edges(ref_rises, fb_rises[:1])
    return float(errors[0])


def main():
    folder, vdd = measure.environment()
    parameters_path = folder / "model_parameters.sv"
    parameters = read_parameters(parameters_path)
    started = clock.monotonic()
    lock_window = check_window(parameters)
    measure.progress(f"agreement: a {abs(STEP) * 1e12:.0f} ps step within {LOCK_BOUND * 1e12:.0f} ps of lock "
                     f"fits the {lock_window * 1e12:.1f} ps lock window")

    # start at the line's own lock point in the band the model picks
    band, reason = model_band(parameters, PERIOD)
    measure.progress(f"agreement: model picks band {band} ({reason})")
    estimate = vctrl_for_rise(parameters, band, PERIOD)
    if estimate is None:
        raise MeasureError(f"the model's band {band} does not reach the period inside the clamps")
    begin = line_lock(folder, band, estimate, vdd)
    measure.progress(f"agreement: the line alone locks at {begin:.4f} V, the model's table at {estimate:.4f} V")

    # transistor step
    wave, run_seconds, step_rise = run_transistors(folder, band, begin, vdd)
    level = vdd / 2
    # The line gate opens two periods after start, so an edge before that is
    # one that the operating point let through, and so is its copy on fb.
    opened_at = first_rise(wave["time"], wave["start"], level) + 1.5 * PERIOD
    ref_rises = after(measure.edges(wave["time"], wave["ref"], level), opened_at)
    if len(ref_rises) == 0:
        raise MeasureError("no ref rise after the line gate opened")
    fb_rises = after(measure.edges(wave["time"], wave["fb"], level), ref_rises[0])
    transistor = step_response(ref_rises, fb_rises, PERIOD, STEP)
    checks = transistor_checks(wave, transistor, vdd)
    begin_error = start_error(wave, checks["start_ns"], vdd)
    measure.progress(f"agreement: transistors {begin_error * 1e12:.1f} ps at start, "
                     f"{transistor['aligned'] * 1e12:.1f} ps before the step at "
                     f"{transistor['step_time'] * 1e9:.2f} ns, {len(transistor['errors'])} samples after it")
    if len(transistor["errors"]) < LEAST_SAMPLES:
        raise MeasureError(f"only {len(transistor['errors'])} samples after the step, {LEAST_SAMPLES} needed")
    check_lock(transistor["aligned"])

    # model step from the same error
    model_lock = estimate
    early = vctrl_for_rise(parameters, band, PERIOD - MODEL_EARLY)
    align = vctrl_for_rise(parameters, band, PERIOD + transistor["aligned"],
                           parameters["vctrl_point"][0], parameters["vctrl_point"][-1])
    if early is None or align is None:
        raise MeasureError("the model's table does not reach the start or the aligned error")
    settings_path = folder / "agreement_settings.sv"
    write_settings(settings_path, band, PERIOD, STEP, early, align)
    output, model_seconds = run_model(folder, parameters_path, settings_path)
    check_printed(parameters_path, output)
    model_run = parse_model(output)
    if model_run["summary"]["agreement_lock"].get("locked") != 1:
        raise MeasureError("the model is not locked before the step")
    model = step_response(model_run["reference"], model_run["ph0"], PERIOD, STEP)
    model_static = settled_error(model_run["reference"], model_run["ph0"], model["step_time"], PERIOD)
    measure.progress(f"agreement: model {model['aligned'] * 1e12:.1f} ps before the step, "
                     f"{len(model['errors'])} samples after it")

    # compare
    error_pct, worst = step_error_pct(transistor["errors"], model["errors"], STEP)
    share_formula, gain = formula_share(parameters, band, model_lock)
    share_transistor = correction_share(transistor["errors"])
    share_model = correction_share(model["errors"])
    settle_transistor = settle_periods(transistor["errors"], STEP)
    settle_model = settle_periods(model["errors"], STEP)
    for k, (ours, theirs) in enumerate(zip(transistor["errors"], model["errors"])):
        measure.progress(f"agreement: period {k:3d} transistors {ours * 1e12:8.1f} ps, model {theirs * 1e12:8.1f} ps")
    window = transistor["times"][-1] - transistor["step_time"]
    for name, value in [("transistors", settle_transistor), ("model", settle_model)]:
        if value is None:
            measure.progress(f"agreement: the {name} do not settle within {SETTLED_SHARE:.0%} of the step "
                             f"in the {window * 1e9:.0f} ns after it")
    for name, value in [("transistors", share_transistor), ("model", share_model)]:
        if value is None:
            measure.progress(f"agreement: too few samples of the {name} between "
                             f"{FIT_LOW:.0%} and {FIT_HIGH:.0%} of the first error to fit a share")

    model_hold = len([t for t in model_run["hold"] if t >= model["step_time"]])
    model_switched = len([t for t in model_run["switched"] if t >= model["step_time"]])
    model_lock_held = int(all(state for moment, state in model_run["locked"] if moment * 1e-9 >= model["step_time"])
                          and model_run["summary"]["agreement_end"].get("locked") == 1)

    # The step must stay inside what the loop handles as tracking.
    tripped = step_faults(checks, model_hold, model_switched, model_lock_held)
    if tripped:
        raise MeasureError("the step left the loop's tracking range: " + ", ".join(tripped))

    figures = [
        ("step_error_pct", error_pct),
        ("worst_period", worst),
        ("period_step_ps", STEP * 1e12),
        ("band", band),
        ("start_vctrl_v", begin),
        ("lock_bound_ps", LOCK_BOUND * 1e12),
        ("held_band_ps", HELD_BAND * 1e12),
        ("held_periods", HELD_PERIODS),
        ("step_rise", step_rise),
        ("window_ps", lock_window * 1e12),
        ("model_lock_vctrl_v", model_lock),
        ("model_static_error_ps", model_static * 1e12),
        ("start_error_ps", begin_error * 1e12),
        ("start_ns", checks["start_ns"]),
        ("step_ns", transistor["step_time"] * 1e9),
        ("aligned_error_ps", transistor["aligned"] * 1e12),
        ("first_error_ps", transistor["errors"][0] * 1e12),
        ("model_first_error_ps", model["errors"][0] * 1e12),
        ("final_error_ps", transistor["errors"][-1] * 1e12),
        ("model_gain_ns_per_v", gain * 1e9),
        ("share_formula", share_formula),
        ("switchovers", checks["switchovers"]),
        ("hold_rises", checks["hold_rises"]),
        ("window_flags", checks["window_flags"]),
        ("model_switchovers", model_switched),
        ("model_hold_rises", model_hold),
        ("model_lock_held", model_lock_held),
        ("model_assertions", int(model_run["summary"]["agreement_end"].get("assertions", -1))),
        ("run_wall_s", run_seconds),
        ("model_wall_s", model_seconds),
        ("agreement_wall_s", clock.monotonic() - started),
    ]
    if share_transistor is not None:
        figures.append(("share_transistor", share_transistor))
    if share_model is not None:
        figures.append(("share_model", share_model))
    if settle_transistor is not None:
        figures.append(("settle_ns", (transistor["times"][settle_transistor] - transistor["step_time"]) * 1e9))
    if settle_model is not None:
        figures.append(("model_settle_ns", (model["times"][settle_model] - model["step_time"]) * 1e9))
    measure.report(figures)


def run(started=None):
    measure.run("agreement", main, started)
