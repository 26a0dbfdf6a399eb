#!/usr/bin/env python3
# Strike runs started in lock

import sys
import time as clock

import numpy as np

import lock_search
import measure
import strike_post
from measure import MeasureError

PERIOD = 2e-9

# A strapped start raises start on the third clk_div edge after reset (about
# 42 ns) and sel_enable four edges later (about 104 ns). The line gate keeps
# the line empty until start, so the correction circuit reads a stopped line
# as late, and the synchroniser carries that reading into the first sample.
# The first strike follows sel_enable. Each plan's run ends with its last
# window, within the 250 ns that a strike run may last.
FIRST_NS = 112
STOP_NS = 250
LAST_WINDOW_NS = 4

# Struck nodes, as the whole loop names them. Each strike is timed from the
# rising edge of its timing node, the struck node itself where it switches,
# else the detector's reference input (pfd_ref). The line search gives those
# phases.
NODES = {
    "tap6": "xdut.tap6",
    "stage1": "xdut.xline.x1.mid",
    "tap7": "xdut.tap7",
    "tap8": "xdut.tap8",
    "pbias": "xdut.pbias",
    "nbias": "xdut.nbias",
    "nslow": "xdut.nslow",
    "pump_source": "xdut.xpump.source_drain",
    "pump_sink": "xdut.xpump.sink_drain",
    "vctrl": "xdut.vctrl",
}

# Strikes of each bench: struck node, direction, timing node and the share
# of a period after its rising edge. A switching node is struck against its
# level, so "down" falls in its high half and "up" in its low half.
BENCHES = {
    "strike_early": [
        ("tap6", "down", "tap6", 1 / 8),
        ("tap6", "up", "tap6", 5 / 8),
        ("tap6", "down", "tap6", 3 / 8),
        ("tap6", "up", "tap6", 7 / 8),
        ("stage1", "down", "stage1", 1 / 8),
        ("stage1", "up", "stage1", 5 / 8),
        ("stage1", "down", "stage1", 3 / 8),
        ("stage1", "up", "stage1", 7 / 8),
    ],
    # stage 6 alone at eight phases, for the selector timing at 640 MHz
    "strike_stage6": [
        ("tap6", "down", "tap6", 1 / 16),
        ("tap6", "up", "tap6", 9 / 16),
        ("tap6", "down", "tap6", 3 / 16),
        ("tap6", "up", "tap6", 11 / 16),
        ("tap6", "down", "tap6", 5 / 16),
        ("tap6", "up", "tap6", 13 / 16),
        ("tap6", "down", "tap6", 7 / 16),
        ("tap6", "up", "tap6", 15 / 16),
    ],
    "strike_late": [
        ("tap7", "down", "tap7", 1 / 4),
        ("tap7", "up", "tap7", 3 / 4),
        ("tap8", "down", "tap8", 3 / 8),
        ("tap8", "up", "tap8", 7 / 8),
        # held low across its rising edge, which removes that tap-8 edge
        ("tap8", "down", "tap8", -0.02),
    ],
    "strike_bias": [
        ("pbias", "up", "pfd_ref", 0 / 6),
        ("pbias", "down", "pfd_ref", 3 / 6),
        ("nbias", "up", "pfd_ref", 1 / 6),
        ("nbias", "down", "pfd_ref", 4 / 6),
        ("nslow", "up", "pfd_ref", 2 / 6),
        ("nslow", "down", "pfd_ref", 5 / 6),
    ],
    "strike_pump": [
        ("pump_source", "up", "pfd_ref", -0.02),
        ("pump_sink", "down", "pfd_ref", -0.02),
        ("pump_source", "down", "pfd_ref", 1 / 2),
        ("pump_sink", "up", "pfd_ref", 1 / 2),
    ],
    "strike_filter": [
        ("vctrl", "up", "pfd_ref", 1 / 8),
        ("vctrl", "down", "pfd_ref", 5 / 8),
        ("vctrl", "up", "pfd_ref", 3 / 8),
        ("vctrl", "down", "pfd_ref", 7 / 8),
    ],
}


# Strike spacing of each plan in reference periods. Each holds the slowest
# recovery seen (selector back on the line and the phase error under 50 ps),
# one period for the strike's phase and one for the window boundary.
WINDOW_PERIODS = {
    "strike_early": 6,
    "strike_stage6": 6,
    "strike_late": 7,
    "strike_bias": 8,
    "strike_pump": 13,
    "strike_filter": 16,
}


def spacing(name, period):
    return WINDOW_PERIODS[name] * period


def run_ns(name, period):
    # whole nanoseconds from the first strike window to the end of the last
    length = FIRST_NS + len(BENCHES[name]) * spacing(name, period) * 1e9 + LAST_WINDOW_NS
    needed = int(np.ceil(length - 1e-6))
    if needed > STOP_NS:
        raise MeasureError(f"{name} needs {needed} ns at a {period * 1e9:g} ns period, "
                           f"over the {STOP_NS} ns run")
    return needed


def strike_times(name, rises, period):
    # rises maps each timing node to the phase of its rising edge
    step = spacing(name, period)
    times = []
    for k, (_, _, timing, share) in enumerate(BENCHES[name]):
        if timing not in rises:
            raise MeasureError(f"no rising edge of {timing} to time a strike from")
        phase = np.mod(rises[timing] + share * period, period)
        first = FIRST_NS * 1e-9 + k * step
        times.append(first + np.mod(phase - first, period))
    return times


def strike_lines(plan, times):
    lines = []
    for k, ((node, direction, _, _), moment) in enumerate(zip(plan, times), start=1):
        path = NODES[node]
        pins = f"{path} 0" if direction == "down" else f"0 {path}"
        lines.append(f"istrike{k} {pins} exp(0 {{amplitude}} {moment:.6g} 10p {moment:.6g} 200p)")
    return "* strikes, 1 pC each\n" + "\n".join(lines)


# Recovery nodes written beside the figures' waveforms, for diagnosis only
DIAGNOSIS = [
    "xdut.tap8", "xdut.step", "hold", "early", "late", "ref_miss", "locked",
    "xdut.steer_up", "xdut.steer_dn", "xdut.xcorr.late_w", "xdut.xcorr.early_w",
    "xdut.xcorr.gap", "xdut.xcorr.clean", "xdut.xcorr.fault_last", "xdut.xcorr.levels_same",
    "xdut.xcorr.stopped", "xdut.pbias", "xdut.nbias", "xdut.nslow", "xdut.up", "xdut.dn",
]


def deck(template, vctrl, band, period, strikes, stop_ns):
    lines = {
        ".param period=": f".param period={period:.6g}",
        "* strikes": strikes,
        ".tran 10p ": f".tran 10p {stop_ns}n 0 40p",
    }
    text = lock_search.fill_deck(template, vctrl, band, lines)

    # write the recovery nodes after the figures' waveforms
    written = [line for line in text.splitlines() if line.startswith("wrdata strike.wr ")]
    if len(written) != 1:
        raise MeasureError("the strike deck has no single 'wrdata strike.wr' line")
    diagnosis = " ".join(f"v({node})" for node in DIAGNOSIS)
    text = text.replace(written[0], f"{written[0]}\nwrdata strike_nodes.wr {diagnosis}")

    # save them too, since the deck saves its written vectors alone
    if text.count("\n.control\n") != 1:
        raise MeasureError("the strike deck has no single .control line")
    return text.replace("\n.control\n", f"\n.save {diagnosis}\n.control\n")


def line_nodes(plan):
    # the line search's names of the switching timing nodes
    return sorted({NODES[timing].removeprefix("xdut.") for _, _, timing, _ in plan if timing != "pfd_ref"})


def phases_by_timing(plan, phases):
    found = {"pfd_ref": phases.get("pfd_ref")}
    for _, _, timing, _ in plan:
        if timing != "pfd_ref":
            found[timing] = phases.get(NODES[timing].removeprefix("xdut."))
    return {name: value for name, value in found.items() if value is not None}


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in BENCHES:
        raise MeasureError(f"give one bench name of {', '.join(BENCHES)}, and optionally the period in ns")
    name = sys.argv[1]
    period = PERIOD if len(sys.argv) == 2 else float(sys.argv[2]) * 1e-9
    plan = BENCHES[name]
    stop_ns = run_ns(name, period)
    folder, vdd = measure.environment()
    started = clock.monotonic()

    # search the band, the lock vctrl and the strike phases on the line alone
    band, voltages, errors, search_seconds, phases = lock_search.line_search(
        folder, period, vdd, line_nodes(plan))
    vctrl = lock_search.crossing(voltages, errors, 0.0)
    if vctrl is None:
        raise MeasureError(f"band {band} has no lock point between the samples")
    measure.progress(f"strike_bench: band {band}, lock at {vctrl:.4f} V on the line alone")

    # run the strikes
    times = strike_times(name, phases_by_timing(plan, phases), period)
    for (node, direction, timing, share), moment in zip(plan, times):
        measure.progress(f"strike_bench: {node} {direction} at {moment * 1e9:.3f} ns "
                         f"({share:+.3f} of a period after {timing} rises)")
    template = (lock_search.ROOT / "benches" / "strike_loop.sp").read_text()
    text = deck(template, vctrl, band, period, strike_lines(plan, times), stop_ns)
    (folder / "strikes.txt").write_text("".join(f"{value:.6e}\n" for value in times))
    prepared = clock.monotonic() - started
    _, run_seconds = lock_search.run_ngspice(text, folder, name)

    measure.report([
        ("search_band", band),
        ("lock_vctrl_v", vctrl),
        ("search_wall_s", prepared),
        ("run_wall_s", run_seconds),
        ("search_share_pct", 100 * prepared / run_seconds),
        ("simulated_ns", stop_ns),
    ])
    strike_post.main()


if __name__ == "__main__":
    measure.run("strike_bench", main)
