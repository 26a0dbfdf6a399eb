#!/usr/bin/env python3
# Line gate over the phase of start

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# Step start's phase by a 32nd of a period from one toggle to the next, so
# its rises and its falls each take every 16th of the period.
STEPS = 16
TOGGLE_PERIODS = 7 + 1 / (2 * STEPS)
FIRST_TOGGLE_PERIODS = 6

# A passed pulse may differ from the reference's own by the gate's rise and
# fall skew. Anything shorter or longer by more than this counts as cut.
WIDTH_TOLERANCE = 40e-12

GATE = ROOT / "blocks" / "line_gate.spice"


def one_flop_variant(text):
    # The gate with start retimed by the first flop alone, for comparison.
    text = text.replace(".subckt line_gate ", ".subckt line_gate_one_flop ")
    text = text.replace(".ends line_gate", ".ends line_gate_one_flop")
    text, count = re.subn(r"^xsample ref_b start (.*) start_sampled ", r"xsample ref_b start \1 start_retimed ",
                          text, flags=re.M)
    text, removed = re.subn(r"^(xretime|cw_start_sampled) .*\n", "", text, flags=re.M)
    if count != 1 or removed != 2:
        raise MeasureError(f"{GATE}: the two flops xsample and xretime were not found")
    return text


def start_source(period, vdd, toggles):
    points = ["0 0"]
    level = 0.0
    for k in range(toggles):
        moment = (FIRST_TOGGLE_PERIODS + k * TOGGLE_PERIODS) * period
        after = vdd - level
        points += [f"{moment:.6g} {level:.6g}", f"{moment + 100e-12:.6g} {after:.6g}"]
        level = after
    return "pwl(" + " ".join(points) + ")"


def deck(header, gate_file, subckt, period, vdd):
    toggles = 4 * STEPS
    stop = (FIRST_TOGGLE_PERIODS + toggles * TOGGLE_PERIODS + 3) * period
    return f"""Line gate over the phase of start
.include {header}
.include {ROOT / 'blocks' / 'ref_rx.spice'}
.include {gate_file}

vdd vdd 0 {vdd}

* reference through the pad and the receiver
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
rref ref_source ref_in 50
cpad ref_in 0 1p
xrx ref_in ref vdd 0 ref_rx
* divider clock pins, activity detector input and wire of the top level
cw_ref ref 0 45f

* start from the logic's bridge through the top level's kit buffer
vstart start_logic 0 {start_source(period, vdd, toggles)}
xbuf_start start_logic 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
cw_start start 0 5f

* the gate on its own supply, for its power
vdd_gate vdd_gate 0 {vdd}
xgate ref start line_in start_retimed vdd_gate 0 {subckt}

* lead stage input and wire
xp_lead lead_mid line_in vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_lead lead_mid line_in 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_line_in line_in 0 7f

* start input of the detector, the only one since the copies on the phases hold its clock gates alone
xp_start start_b start_retimed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_start start_b start_retimed 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_start_retimed start_retimed 0 5f

.options method=trap trtol=1

.control
set num_threads=1
tran 5p {stop:.6g} 0 20p
let ref = v(ref)
let start = v(start)
let start_retimed = v(start_retimed)
let line_in = v(line_in)
let igate = -i(vdd_gate)
set wr_singlescale
set wr_vecnames
wrdata gate.wr ref start start_retimed line_in igate
.endc
.end
"""


def judge(wave, period, vdd):
    # Widths of the passed pulses against the reference's, and the timing of
    # each gate change against the reference fall before it.
    level = vdd / 2
    time = wave["time"]
    ref_rises, ref_falls = measure.pulses(time, wave["ref"], level)
    if len(ref_rises) < 4:
        raise MeasureError("fewer than four reference pulses")
    ref_width = float(np.median(ref_falls - ref_rises))
    rises, falls = measure.pulses(time, wave["line_in"], level)
    if len(rises) == 0:
        raise MeasureError("the gate passed no pulse")
    widths = falls - rises
    cut = int(np.count_nonzero(np.abs(widths - ref_width) > WIDTH_TOLERANCE))

    # time each retimed change from the reference fall before it
    changes = np.sort(np.concatenate([measure.edges(time, wave["start_retimed"], level, rising=True),
                                      measure.edges(time, wave["start_retimed"], level, rising=False)]))
    starts = np.sort(np.concatenate([measure.edges(time, wave["start"], level, rising=True),
                                     measure.edges(time, wave["start"], level, rising=False)]))
    # The operating point leaves the flops either way, so a change before
    # the first one of start is the power-up state settling.
    if len(starts) == 0:
        raise MeasureError("start never changed")
    changes = changes[changes > starts[0]]
    if len(changes) != len(starts):
        raise MeasureError(f"start changed {len(starts)} times and its retimed copy {len(changes)} times")
    index = np.searchsorted(ref_falls, changes) - 1
    if np.any(index < 0):
        raise MeasureError("the retimed start changed before the first reference fall")
    after_fall = changes - ref_falls[index]
    latency = changes - starts

    # power while open and while closed, a period clear of each change
    bounds = np.concatenate([[time[0]], changes, [time[-1]]])
    spans = {"open": [], "closed": []}
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if end - begin > 3 * period:
            is_open = np.interp((begin + end) / 2, time, wave["start_retimed"]) > level
            spans["open" if is_open else "closed"].append((begin + period, end - period))
    power = {}
    for state, chosen in spans.items():
        if not chosen:
            raise MeasureError(f"no span with the gate {state}")
        power[state] = np.mean([measure.window_mean(time, wave["igate"], begin, end) for begin, end in chosen]) * vdd
    return {
        "ref_width_ps": ref_width * 1e12,
        "passed": len(rises),
        "width_min_ps": float(np.min(widths)) * 1e12,
        "width_max_ps": float(np.max(widths)) * 1e12,
        "cut": cut,
        "change_after_fall_max_ps": float(np.max(after_fall)) * 1e12,
        "low_half_margin_ps": (period / 2 - float(np.max(after_fall))) * 1e12,
        "latency_max_periods": float(np.max(latency)) / period,
        "power_open_uw": power["open"] * 1e6,
        "power_closed_uw": power["closed"] * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description="Run the line gate over every phase of start.")
    parser.add_argument("header", help="corner header (tools/corner_header.py)")
    parser.add_argument("vdd", type=float)
    parser.add_argument("--mhz", type=float, default=640)
    parser.add_argument("--one-flop", action="store_true", help="retime start by the first flop alone")
    parser.add_argument("--out", default=str(ROOT / "build" / "design" / "line_gate"))
    arguments = parser.parse_args()

    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    period = 1e-6 / arguments.mhz
    gate_file, subckt = GATE, "line_gate"
    if arguments.one_flop:
        gate_file = folder / "line_gate_one_flop.spice"
        gate_file.write_text(one_flop_variant(GATE.read_text()))
        subckt = "line_gate_one_flop"
    path = folder / "gate.sp"
    path.write_text(deck(Path(arguments.header).resolve(), gate_file, subckt, period, arguments.vdd))

    measure.progress(f"line_gate: {subckt} at {arguments.mhz:.0f} MHz, {4 * STEPS} start changes")
    log = folder / "gate.log"
    with log.open("w") as file:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=file,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {path}; see {log}")
    wave = measure.read_wr(folder / "gate.wr", ["ref", "start", "start_retimed", "line_in", "igate"])
    figures = judge(wave, period, arguments.vdd)
    measure.report(list(figures.items()))


if __name__ == "__main__":
    measure.run("line_gate", main)
