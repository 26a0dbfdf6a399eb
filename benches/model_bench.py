#!/usr/bin/env python3
# Loop model bench

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BANDS = 4
LINE_FIRST_NS = 1.0
LINE_WIDTH_NS = 2.0
LINE_LIMIT_NS = 5.0
LINE_RAMP_NS = 0.5
LINE_SETTLE_NS = 8.0
LINE_BAND_SETTLE_NS = 0.5
LINE_STEP_V = 0.13
LINE_BOTTOM_V = 0.55
LINE_MAX_STEP_NS = 0.5
PUMP_STEP_V = 0.02
FMAX_RATES_MHZ = [640, 800]
COLD_RATES_MHZ = [400, 500, 640]
GAIN_SPAN = 0.05
CORRECTION_SPAN = 0.12
CORRECTION_FLAT = 2
CORRECTION_RAMP = 14
CORRECTION_RUN = 3
OUTSIDE_MARGIN = 0.2
STEER_LEVELS = [0.7, 1.1]
STEER_START = 3.0
STEER_PULSES = 4
STEER_PERIOD = 1.5625
STEER_WIDTH = 0.5
STEP_LEVEL = 0.9
STEP_AMPLITUDES = [0.04 + 0.01 * index for index in range(17)]
STEP_HOLD = 300.0
STEP_SPACING = 800.0
STEP_RAMP = 250.0
STEP_FINE_V = 0.001
WINDOW_RATE_MHZ = 640
WINDOW_OFFSETS_PS = list(range(2, 243, 16))
WINDOW_GAP_PS = 24
WINDOW_SETTLE = 2
WINDOW_REPEATS = 2
WINDOW_CLEAR_PS = 40
NGSPICE_TIMEOUT_S = 1500
MODEL_TIMEOUT_S = 600


class BenchError(Exception):
    pass


# Environment and netlists

def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
        env["temp"] = float(env["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names no file: {env[name]}")
    env["dir"] = Path(env["SIGNOFF_DIR"])
    env["dir"].mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    env["cells"] = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not env["cells"].is_file():
        raise BenchError(f"standard cell netlist not found: {env['cells']}")
    return env


def subckt_ports(text, name):
    # join continuation lines before looking for the definition
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    return None


class Netlists:
    def __init__(self, env):
        self.texts = [Path(env["SIGNOFF_NETLIST"]).read_text()]
        for level in ["delay_line", "correction", "divider"]:
            self.texts.append((ROOT / "blocks" / f"{level}.spice").read_text())

    def ports(self, name):
        for text in self.texts:
            ports = subckt_ports(text, name)
            if ports is not None:
                return ports
        raise BenchError(f"no subcircuit {name} in the netlist or in blocks/")


def instance(netlists, label, name, nodes, spare=False):
    # map each port by name; spare ports (unknown outputs) get their own node and a high-value tie
    line = [label]
    extra = []
    for port in netlists.ports(name):
        if port in nodes:
            line.append(nodes[port])
        elif spare:
            node = f"{label}_{port}"
            line.append(node)
            extra.append(f"r{label}_{port} {node} 0 1meg")
            print(f"model: {name} port {port} is not known to the bench, tied to 0 V through 1 Mohm")
        else:
            raise BenchError(f"{name} has port {port}, which the bench does not know how to connect")
    line.append(name)
    return "\n".join([" ".join(line)] + extra)


def standard_cells(env, names):
    # copy only the cells that the decks use, because reading the whole library costs 15 s a deck
    text = env["cells"].read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if match is None:
            raise BenchError(f"standard cell {name} not found in {env['cells']}")
        found.append(match.group(0))
    path = env["dir"] / "standard_cells.spice"
    path.write_text("* Standard cells used by the model bench\n" + "\n".join(found) + "\n")
    return path


def deck_head(env, title, temp=None):
    lines = [title,
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {env['standard_cells']}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def run_ngspice(env, name, deck):
    path = env["dir"] / f"{name}.cir"
    path.write_text(deck)
    log = env["dir"] / f"{name}.log"
    start = time.time()
    print(f"model: running {name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=env["dir"], capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    print(f"model: {name} took {time.time() - start:.0f} s", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"{name}: ngspice reported '{line.strip()}', see {log}")
    return result.stdout


# Waveform files and edges

def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path} line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path} line {number}: a field is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    data = np.array(rows)
    columns = {}
    for name in names:
        for label in (name, f"v({name})", f"{name}#branch", f"i({name})"):
            if label in header:
                columns[name] = data[:, header.index(label)]
                break
        else:
            raise BenchError(f"{path}: no column {name}")
    return columns


def crossings(t, v, level, direction):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def first_after(times, start, stop):
    chosen = [x for x in times if start <= x < stop]
    return chosen[0] if chosen else None


def pulse_widths(t, v, level):
    rises = crossings(t, v, level, +1)
    falls = crossings(t, v, level, -1)
    high = [f - r for r in rises for f in [first_after(falls, r, math.inf)] if f is not None]
    low = [r - f for f in falls for r in [first_after(rises, f, math.inf)] if r is not None]
    return high, low


# Delay line

def line_levels(vdd, thresholds):
    # A point at each comparator threshold, no more than LINE_STEP_V apart between the
    # clamps, and one point at each end, where the delay flattens. Each level costs some
    # 35 s at tt, so the table stays short.
    marks = [thresholds[name] for name in ["v_low", "s_low", "s_high", "v_high"]]
    top = round(vdd - 0.1, 3)
    levels = {LINE_BOTTOM_V, top}
    for low, high in zip(marks[:-1], marks[1:]):
        count = max(1, math.ceil((high - low) / LINE_STEP_V - 1e-9))
        levels.update(round(low + (high - low) * k / count, 4) for k in range(count + 1))
    levels = sorted(levels)
    if levels[0] < LINE_BOTTOM_V or levels[-1] > top:
        raise BenchError("window comparator: a threshold lies outside the line table")
    return levels


def line_schedule(levels, vdd):
    # Three edges for each band at each level, from the top level down. The first edge
    # only precedes the two that are timed, because an edge that follows another by
    # LINE_WIDTH_NS inside the line is delayed up to 0.1 ns more than one alone. The input
    # ends each slot at the other level, so the slots alternate polarity. vctrl steps and
    # the band bits change only while the line is empty.
    # Find the operating point at the lowest level, where the earlier bench found its first
    # one at every corner, and ramp to the top.
    order = sorted(range(len(levels)), key=lambda index: -levels[index])
    t = LINE_FIRST_NS
    vctrl = [f"0 {levels[order[-1]]}", f"{t:.4f}n {levels[order[-1]]}",
             f"{t + LINE_RAMP_NS:.4f}n {levels[order[0]]}"]
    t += LINE_RAMP_NS + 2 * LINE_SETTLE_NS
    bits = {0: ["0 0"], 1: ["0 0"]}
    pad = ["0 0"]
    slots = []
    band_now = 0
    high = False
    for position, index in enumerate(order):
        if position > 0:
            vctrl += [f"{t:.4f}n {levels[order[position - 1]]}", f"{t + LINE_RAMP_NS:.4f}n {levels[index]}"]
            t += LINE_RAMP_NS + LINE_SETTLE_NS
        for band in range(BANDS):
            if band != band_now:
                for bit in (0, 1):
                    old, new = (vdd if band_now >> bit & 1 else 0), (vdd if band >> bit & 1 else 0)
                    if old != new:
                        bits[bit] += [f"{t:.4f}n {old}", f"{t + 0.05:.4f}n {new}"]
                band_now = band
                t += LINE_BAND_SETTLE_NS
            begin = t
            for edge in range(3):
                level_from, level_to = (vdd, 0) if high else (0, vdd)
                pad += [f"{t:.4f}n {level_from}", f"{t + 0.1:.4f}n {level_to}"]
                high = not high
                t += LINE_WIDTH_NS
            slots.append({"band": band, "index": index, "begin": begin, "end": t + LINE_LIMIT_NS,
                          "first_rising": high})
            t += LINE_LIMIT_NS
    return {"vctrl": vctrl, "b0": bits[0], "b1": bits[1], "pad": pad, "slots": slots, "stop": t}


def pwl_source(name, node, points):
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[k:k + 8]))
    lines[-1] += ")"
    return "\n".join(lines)


def receiver_loads(netlists):
    # the receiver output drives the line, the activity detector and the divider, as in the top level
    return [instance(netlists, "xdetect", "ref_detect", {"ref": "ref", "present": "present", "vdd": "vdd", "vss": "0"}),
            instance(netlists, "xdiv", "divider", {"clk": "ref", "out": "clk_div", "rst_n": "vdd",
                                                   "vdd": "vdd", "vss": "0"}),
            "cw_ref ref 0 30f",
            "cw_clk_div clk_div 0 10f"]


def tap_loads(netlists, sel_enable, behind_buffers=True):
    # Copy the load structure of blocks/llatik.spice: tap 0 feeds the reference replica buffer,
    # whose output reaches the dummy detector selector and the correction circuit's selector.
    # Without behind_buffers the tap buffer outputs keep only their wire, for a bench that
    # times the taps themselves.
    deck = ["* tap buffers, hit registers and the reference replica"]
    for k in range(9):
        out = "ref_buf" if k == 0 else f"tb{k}"
        deck.append(instance(netlists, f"xtb{k}", "tap_buffer", {"in": f"tap{k}", "out": out, "vdd": "vdd", "vss": "0"}))
        if behind_buffers:
            deck.append(f"xhit{k} 0 {out} 0 0 vdd vdd hit_q{k} sky130_fd_sc_hd__dfxtp_1")
        deck.append(f"cw_{out} {out} 0 20f")
    if not behind_buffers:
        correction = {"ref": "tap0", "ref_buf": "ref_buf", "line": "tb8", "sel_enable": sel_enable,
                      "step": "0", "out": "ph0", "hold": "hold", "early": "early", "late": "late",
                      "ref_miss": "ref_miss", "switched": "switched", "steer_up": "steer_up",
                      "steer_dn": "steer_dn", "vdd": "vdd", "vss": "0"}
        correction.update({f"tap{k}": f"tap{k}" for k in range(1, 9)})
        deck += ["* correction circuit on the taps",
                 instance(netlists, "xcorr", "correction", correction, spare=True),
                 "cw_ph0 ph0 0 20f"]
        return deck

    deck.append("* dummy selectors on the phases and the detector reference")
    for k in range(1, 8):
        deck.append(instance(netlists, f"xsel{k}", "selector",
                             {"line": f"tb{k}", "ref": f"tb{k}", "sel": "0", "out": f"ph{k}", "vdd": "vdd", "vss": "0"}))
        deck.append(f"cw_ph{k} ph{k} 0 20f")
    deck.append(instance(netlists, "xsel_pfd", "selector",
                         {"line": "ref_buf", "ref": "tb8", "sel": "0", "out": "pfd_ref", "vdd": "vdd", "vss": "0"}))
    deck.append("cw_pfd_ref pfd_ref 0 20f")

    deck.append("* correction circuit and the detector on ph0")
    correction = {"ref": "tap0", "ref_buf": "ref_buf", "line": "tb8", "sel_enable": sel_enable,
                  "step": "0", "out": "ph0", "hold": "hold", "early": "early", "late": "late",
                  "ref_miss": "ref_miss", "switched": "switched", "steer_up": "steer_up",
                  "steer_dn": "steer_dn", "vdd": "vdd", "vss": "0"}
    correction.update({f"tap{k}": f"tap{k}" for k in range(1, 9)})
    deck.append(instance(netlists, "xcorr", "correction", correction, spare=True))
    deck.append(instance(netlists, "xpfd", "pfd", {"ref": "pfd_ref", "fb": "ph0", "start": "0", "hold": "0",
                                                   "sel_enable": "0", "up": "up", "dn": "dn", "vdd": "vdd",
                                                   "vss": "0"}, spare=True))
    deck.append("cw_ph0 ph0 0 20f")
    if "steer_up" in netlists.ports("correction"):
        deck += ["cw_steer_up steer_up 0 10f", "cw_steer_dn steer_dn 0 10f"]

    deck.append("* copies of the both-low gate on tap buffers 1 to 7")
    for k in range(1, 8):
        deck += [f"xp_bl{k} bl_m{k} tb{k} vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
                 f"xp_bl{k}b bl_out{k} 0 bl_m{k} vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
                 f"xn_bl{k} bl_out{k} tb{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42"]
    return deck


def line_deck(env, netlists, schedule):
    vdd = env["vdd"]
    if "tap0" not in netlists.ports("delay_line"):
        raise BenchError("delay_line has no tap0, so the bench has no line input to time from")
    nodes = {"in": "ref", "vctrl": "vctrl", "pbias": "pbias", "nslow": "nslow",
             "b0": "b0", "b1": "b1", "vdd": "vdd", "vss": "0"}
    nodes.update({f"tap{k}": f"tap{k}" for k in range(9)})
    bias_nodes = {"vctrl": "vctrl", "pbias": "pbias", "nslow": "nslow", "nbias": "nbias",
                  "vdd": "vdd", "vss": "0"}

    deck = [deck_head(env, "Llatik model bench, line delay against vctrl"),
            f".include {ROOT}/blocks/delay_line.spice",
            f".include {ROOT}/blocks/correction.spice",
            f".include {ROOT}/blocks/divider.spice",
            f"vdd vdd 0 {vdd}",
            "* one pulse a band and level through the pad and the receiver",
            pwl_source("vref", "source", schedule["pad"]),
            "rref source pad 50",
            "cpad pad 0 1p",
            instance(netlists, "xrx", "ref_rx", {"in": "pad", "out": "ref", "vdd": "vdd", "vss": "0"}),
            *receiver_loads(netlists),
            "* line and bias",
            instance(netlists, "xline", "delay_line", nodes),
            instance(netlists, "xbias", "replica_bias", bias_nodes),
            pwl_source("vvctrl", "vctrl", schedule["vctrl"]),
            pwl_source("vb0", "b0", schedule["b0"]),
            pwl_source("vb1", "b1", schedule["b1"]),
            *tap_loads(netlists, "0", behind_buffers=False)]

    # Keep the default tolerances, because looser ones let the slow-end bias settle near 0 V.
    deck += [".options method=trap",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 5p {schedule['stop']:.4f}n 0 {LINE_MAX_STEP_NS}n",
             "wrdata line.wr v(tap0) v(tap8)",
             ".endc", ".end", ""]
    return "\n".join(deck), "tap0"


def slot_delays(t, start, tap8, level, slots, levels):
    # Each slot must carry its three input edges. A slot whose tap 8 does not repeat them,
    # each edge after its own, marks its band and level as stopped. The last rise and the
    # last fall are timed.
    rise = np.full((BANDS, len(levels)), np.nan)
    fall = np.full((BANDS, len(levels)), np.nan)
    edges0 = [(x, +1) for x in crossings(t, start, level, +1)] + [(x, -1) for x in crossings(t, start, level, -1)]
    edges8 = [(x, +1) for x in crossings(t, tap8, level, +1)] + [(x, -1) for x in crossings(t, tap8, level, -1)]
    for slot in slots:
        def inside(edges):
            return sorted(edge for edge in edges if slot["begin"] <= edge[0] < slot["end"])
        in0, in8 = inside(edges0), inside(edges8)
        order = [+1, -1, +1] if slot["first_rising"] else [-1, +1, -1]
        if [sign for _, sign in in0] != order:
            raise BenchError(f"line: the line input carries {len(in0)} edges in the band {slot['band']} "
                             f"slot at {slot['begin']:.1f} ns, where three were sent")
        if [sign for _, sign in in8] != order:
            continue
        if not all(x0 < x8 < x0 + LINE_LIMIT_NS for (x0, _), (x8, _) in zip(in0, in8)):
            continue
        delays = {sign: x8 - x0 for (x0, sign), (x8, _) in zip(in0[1:], in8[1:])}
        rise[slot["band"]][slot["index"]] = delays[+1]
        fall[slot["band"]][slot["index"]] = delays[-1]

    # a band that stopped must stay stopped further down
    for band in range(BANDS):
        passing = ~np.isnan(rise[band])
        if np.any(passing):
            lowest = np.flatnonzero(passing)[0]
            if not np.all(passing[lowest:]):
                raise BenchError(f"line: band {band} passes at {levels[lowest]:.3f} V but not at every "
                                 "level above it, so a stuck edge may have spoiled the table")
    return rise, fall


def measure_line(env, netlists, thresholds):
    levels = line_levels(env["vdd"], thresholds)
    schedule = line_schedule(levels, env["vdd"])
    deck, start_node = line_deck(env, netlists, schedule)
    print(f"model: line table at {len(levels)} levels from {levels[0]} to {levels[-1]} V, "
          f"{schedule['stop']:.0f} ns in one run", flush=True)
    run_ngspice(env, "line", deck)
    data = read_table(env["dir"] / "line.wr", ["time", start_node, "tap8"])
    rise, fall = slot_delays(data["time"] * 1e9, data[start_node], data["tap8"], env["vdd"] / 2,
                             schedule["slots"], levels)
    if np.all(np.isnan(rise)):
        raise BenchError("line: no pulse passes in any band at any vctrl")
    for band in range(BANDS):
        window = [i for i, v in enumerate(levels) if 0.5 <= v <= env["vdd"] - 0.5]
        if np.all(np.isnan(rise[band][window])):
            print(f"model: line band {band} passes no pulse anywhere in the control window")
        text = " ".join("-" if math.isnan(x) else f"{x:.3f}" for x in (rise[band] + fall[band]) / 2)
        print(f"model: band {band} delay (ns) at {levels[0]}..{levels[-1]} V: {text}")
    print("model: levels (V) " + " ".join(f"{x:.3f}" for x in levels))
    return {"vctrl": np.array(levels), "rise": rise, "fall": fall}


def line_gain(table, band, v, span=GAIN_SPAN):
    # Secant of the rising-edge delay over v +- span, as a positive delay per volt. The
    # detector compares rising edges only, so the loop sees this gain. The secant spans two
    # table steps because a single step carries the measurement's scatter of some 30 ps.
    grid = table["vctrl"]
    delay = table["rise"][band]
    low, high = np.interp([v - span, v + span], grid, delay)
    slope = (high - low) / (2 * span)
    if not math.isfinite(slope):
        raise BenchError(f"band {band}: no line gain at {v:.3f} V, a neighbouring point passes no pulse")
    return -slope


def vctrl_for_delay(table, band, target, edges=("rise", "fall")):
    # first crossing of the mean delay, from the slow end up
    grid = table["vctrl"]
    delay = sum(table[edge][band] for edge in edges) / len(edges)
    for i in range(len(grid) - 1):
        d0, d1 = delay[i], delay[i + 1]
        if math.isnan(d0) or math.isnan(d1):
            continue
        if (d0 - target) * (d1 - target) <= 0 and d0 != d1:
            return grid[i] + (target - d0) / (d1 - d0) * (grid[i + 1] - grid[i])
    return None


def outside_rates(table, thresholds, margin=OUTSIDE_MARGIN):
    # Rates that no band can lock: below band 3 at the lower clamp and above band 0 at the
    # upper clamp, by the margin. The detector compares rising edges, so the rising delay counts.
    grid = table["vctrl"]
    slowest = float(np.interp(thresholds["v_low"], grid, table["rise"][BANDS - 1]))
    fastest = float(np.interp(thresholds["v_high"], grid, table["rise"][0]))
    if not (math.isfinite(slowest) and math.isfinite(fastest)):
        raise BenchError("line: no delay at a clamp, so the rates outside the range are not known")
    if not 0 < fastest < slowest:
        raise BenchError(f"line: band 0 at the upper clamp ({fastest:.3f} ns) is not faster than "
                         f"band 3 at the lower clamp ({slowest:.3f} ns)")
    return {"low": (1 - margin) * 1e3 / slowest, "high": (1 + margin) * 1e3 / fastest,
            "lowest": 1e3 / slowest, "highest": 1e3 / fastest}


# Pump, filter, comparator, detector and leakage

def pump_deck(env, netlists, temp=None, title="Llatik model bench, pump current against vctrl"):
    vdd = env["vdd"]
    nodes = {"up": "up", "dn": "dn", "hold": "hold", "freeze": "freeze", "preset": "preset",
             "v_low": "0", "v_high": "0", "nbias": "nbias", "vctrl": "vctrl", "vdd": "vdd", "vss": "0",
             "steer_up": "0", "steer_dn": "0"}
    bias = {"vctrl": "vctrl", "pbias": "pbias", "nslow": "nslow", "nbias": "nbias",
            "vdd": "vdd", "vss": "0"}
    deck = [deck_head(env, title, temp),
            f"vdd vdd 0 {vdd}",
            instance(netlists, "xbias", "replica_bias", bias),
            instance(netlists, "xpump", "pump", nodes, spare=True),
            "vvctrl vctrl 0 0.9",
            "vup up 0 0", "vdn dn 0 0", "vhold hold 0 0", "vfreeze freeze 0 0", "vpreset preset 0 0"]
    return deck


def measure_pump(env, netlists, levels):
    vdd = env["vdd"]
    low, high = round(min(levels) - 0.05, 3), round(vdd - 0.1, 3)
    deck = pump_deck(env, netlists)
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"alter vup dc={vdd}",
             f"dc vvctrl {low} {high} {PUMP_STEP_V}",
             "let source = i(vvctrl)",
             "wrdata pump_up.wr source",
             "alter vup dc=0",
             f"alter vdn dc={vdd}",
             f"dc vvctrl {low} {high} {PUMP_STEP_V}",
             "let source = i(vvctrl)",
             "wrdata pump_down.wr source",
             "alter vdn dc=0",
             f"alter vpreset dc={vdd}",
             f"dc vvctrl {low} {high} {PUMP_STEP_V}",
             "let source = i(vvctrl)",
             "wrdata pump_preset.wr source",
             ".endc", ".end", ""]
    run_ngspice(env, "pump", "\n".join(deck))
    result = {}
    for name in ["up", "down", "preset"]:
        data = read_table(env["dir"] / f"pump_{name}.wr", ["v-sweep", "source"])
        # current into the source is current that the pump pushes into vctrl
        current = data["source"]
        result[name] = np.interp(levels, data["v-sweep"], current)
    return pump_currents(result)


def pump_currents(result):
    up = np.asarray(result["up"], dtype=float)
    down = -np.asarray(result["down"], dtype=float)
    preset = np.asarray(result["preset"], dtype=float)
    if np.median(up) <= 0:
        raise BenchError("pump: the up current does not raise vctrl")
    if np.median(down) <= 0:
        raise BenchError("pump: the down current does not lower vctrl")
    if np.median(preset) <= 0:
        raise BenchError("pump: preset does not raise vctrl")
    return {"up": up, "down": down, "preset": preset}


def measure_capacitance(env, netlists):
    vdd = env["vdd"]
    frequency = 10e6
    line = {"in": "0", "vctrl": "vctrl", "pbias": "pbias", "nslow": "nslow", "b0": "0", "b1": "0",
            "vdd": "vdd", "vss": "0"}
    line.update({f"tap{k}": f"tap{k}" for k in range(9)})
    bias = {"vctrl": "vctrl", "pbias": "pbias", "nslow": "nslow", "nbias": "nbias", "vdd": "vdd", "vss": "0"}
    pump = {"up": "0", "dn": "0", "hold": "0", "freeze": "0", "preset": "0", "v_low": "0", "v_high": "0",
            "nbias": "nbias", "vctrl": "vctrl", "vdd": "vdd", "vss": "0", "steer_up": "0", "steer_dn": "0"}
    window = {"vctrl": "vctrl", "v_low": "v_low", "v_high": "v_high", "s_low": "s_low", "s_high": "s_high",
              "vdd": "vdd", "vss": "0"}
    deck = [deck_head(env, "Llatik model bench, capacitance on vctrl"),
            f".include {ROOT}/blocks/delay_line.spice",
            f"vdd vdd 0 {vdd}",
            "* filter alone",
            instance(netlists, "xfilter_alone", "filter", {"vctrl": "alone", "vss": "0"}),
            "vset_alone set_alone 0 0.9",
            "rset_alone set_alone alone 1g",
            "iac_alone 0 alone dc 0 ac 1",
            "* vctrl with every block on it",
            instance(netlists, "xfilter", "filter", {"vctrl": "vctrl", "vss": "0"}),
            instance(netlists, "xline", "delay_line", line),
            instance(netlists, "xbias", "replica_bias", bias),
            instance(netlists, "xpump", "pump", pump, spare=True),
            instance(netlists, "xwindow", "window_comparator", window),
            "cw_vctrl vctrl 0 10f",
            "vset set 0 0.9",
            "rset set vctrl 1g",
            "iac 0 vctrl dc 0 ac 1",
            ".control", "set num_threads=1",
            f"ac lin 1 {frequency} {frequency}",
            f"let c_filter = -1/(2*pi*{frequency}*imag(v(alone)))",
            f"let c_total = -1/(2*pi*{frequency}*imag(v(vctrl)))",
            "print c_filter c_total",
            ".endc", ".end", ""]
    output = run_ngspice(env, "capacitance", "\n".join(deck))
    return {"filter": printed(output, "c_filter"), "total": printed(output, "c_total")}


def printed(output, name):
    match = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    if len(match) != 1:
        raise BenchError(f"{name} was printed {len(match)} times, expected once")
    value = float(match[0])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def measure_thresholds(env, netlists):
    vdd = env["vdd"]
    window = {"vctrl": "vctrl", "v_low": "v_low", "v_high": "v_high", "s_low": "s_low", "s_high": "s_high",
              "vdd": "vdd", "vss": "0"}
    ports = netlists.ports("window_comparator")
    for name in ["v_low", "s_low", "s_high", "v_high"]:
        if name not in ports:
            raise BenchError(f"window_comparator has no {name} output, so the model has no {name} threshold")
    deck = [deck_head(env, "Llatik model bench, window comparator thresholds"),
            f"vdd vdd 0 {vdd}",
            instance(netlists, "xwindow", "window_comparator", window),
            "vvctrl vctrl 0 0.9",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"dc vvctrl 0.2 {vdd - 0.2:.3f} 0.001",
            "wrdata window.wr v(v_low) v(s_low) v(s_high) v(v_high)",
            ".endc", ".end", ""]
    run_ngspice(env, "window", "\n".join(deck))
    data = read_table(env["dir"] / "window.wr", ["v-sweep", "v_low", "s_low", "s_high", "v_high"])
    return window_thresholds(data, vdd)


def window_thresholds(data, vdd):
    # low flags fall as vctrl rises, high flags rise, each exactly once
    result = {}
    for name, direction in [("v_low", -1), ("s_low", -1), ("s_high", +1), ("v_high", +1)]:
        found = crossings(data["v-sweep"], data[name], vdd / 2, direction)
        other = crossings(data["v-sweep"], data[name], vdd / 2, -direction)
        if len(found) != 1 or len(other) != 0:
            raise BenchError(f"window comparator: {name} does not switch exactly once the right way")
        result[name] = float(found[0])
    if not result["v_low"] < result["s_low"] < result["s_high"] < result["v_high"]:
        raise BenchError("window comparator: thresholds out of order")
    return result


def measure_detector(env, netlists):
    vdd = env["vdd"]
    period = 2.0
    pfd = {"ref": "ref_in", "fb": "fb_in", "start": "start", "hold": "0", "sel_enable": "0", "up": "up",
           "dn": "dn", "vdd": "vdd", "vss": "0"}
    pump = {"up": "up", "dn": "dn", "hold": "0", "freeze": "0", "preset": "0", "v_low": "0", "v_high": "0",
            "nbias": "nbias", "vctrl": "vctrl", "vdd": "vdd", "vss": "0", "steer_up": "0", "steer_dn": "0"}
    bias = {"vctrl": "vctrl", "pbias": "pbias", "nslow": "nslow", "nbias": "nbias", "vdd": "vdd", "vss": "0"}
    deck = [deck_head(env, "Llatik model bench, detector minimum pulse"),
            f"vdd vdd 0 {vdd}",
            f"vclock clock 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 0.05}n {period}n)",
            "rclock clock clock_r 50",
            instance(netlists, "xbuf_ref", "tap_buffer", {"in": "clock_r", "out": "ref_in", "vdd": "vdd", "vss": "0"}),
            instance(netlists, "xbuf_fb", "tap_buffer", {"in": "clock_r", "out": "fb_in", "vdd": "vdd", "vss": "0"}),
            f"vstart start 0 pwl(0 0 3.5n 0 3.6n {vdd})",
            instance(netlists, "xpfd", "pfd", pfd, spare=True),
            instance(netlists, "xpump", "pump", pump, spare=True),
            instance(netlists, "xbias", "replica_bias", bias),
            "vvctrl vctrl 0 0.9",
            ".options method=trap",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {4 + 8 * period}n 0 10p",
            "wrdata detector.wr v(up) v(dn)",
            ".endc", ".end", ""]
    run_ngspice(env, "detector", "\n".join(deck))
    data = read_table(env["dir"] / "detector.wr", ["time", "up", "dn"])
    return minimum_pulse(data["time"] * 1e9, data["up"], data["dn"], vdd / 2, 6.0)


def minimum_pulse(t, up, down, level, after):
    keep = t >= after
    up_high, _ = pulse_widths(t[keep], up[keep], level)
    down_high, _ = pulse_widths(t[keep], down[keep], level)
    if len(up_high) < 3 or len(down_high) < 3:
        raise BenchError("detector: fewer than three up or down pulses with equal inputs")
    return {"up": float(np.mean(up_high)), "down": float(np.mean(down_high)),
            "pulse": float(np.mean(up_high + down_high))}


def measure_leakage(env, netlists):
    # pump frozen, every block on vctrl, at 125 C and the corner's process and supply
    vdd = env["vdd"]
    line = {"in": "0", "vctrl": "vctrl", "pbias": "pbias", "nslow": "nslow", "b0": "0", "b1": "0",
            "vdd": "vdd", "vss": "0"}
    line.update({f"tap{k}": f"tap{k}" for k in range(9)})
    window = {"vctrl": "vctrl", "v_low": "v_low", "v_high": "v_high", "s_low": "s_low", "s_high": "s_high",
              "vdd": "vdd", "vss": "0"}
    deck = pump_deck(env, netlists, temp=125, title="Llatik model bench, leakage on vctrl at 125 C")
    deck += [f".include {ROOT}/blocks/delay_line.spice",
             instance(netlists, "xfilter", "filter", {"vctrl": "vctrl", "vss": "0"}),
             instance(netlists, "xline", "delay_line", line),
             instance(netlists, "xwindow", "window_comparator", window),
             ".control", "set num_threads=1",
             f"alter vfreeze dc={vdd}",
             f"alter vhold dc={vdd}",
             "op",
             "let leak_mid = i(vvctrl)",
             "print leak_mid",
             "alter vvctrl dc=0.66",
             "op",
             "let leak_low = i(vvctrl)",
             "print leak_low",
             ".endc", ".end", ""]
    output = run_ngspice(env, "leakage", "\n".join(deck))
    # a positive source current means the blocks push charge into vctrl
    return {"mid": printed(output, "leak_mid"), "low": printed(output, "leak_low")}


# Steering packets and the control step detector

def measure_steering(env, netlists):
    # One steering packet a pulse at 640 MHz, with hold high, into vctrl held at two levels
    vdd = env["vdd"]
    ports = netlists.ports("pump")
    if "steer_up" not in ports or "steer_dn" not in ports:
        print("model: the pump has no steering inputs, so the model steers nothing")
        return None
    deck = pump_deck(env, netlists, title="Llatik model bench, steering packets")
    deck = [line for line in deck if not line.startswith("xpump")]
    deck.append(instance(netlists, "xpump", "pump",
                         {"up": "0", "dn": "0", "hold": "hold", "freeze": "0", "preset": "0", "v_low": "0",
                          "v_high": "0", "nbias": "nbias", "steer_up": "steer_up", "steer_dn": "steer_dn",
                          "vctrl": "vctrl", "vdd": "vdd", "vss": "0"}, spare=True))
    deck = [line for line in deck if not line.startswith("vhold")]
    deck += [f"vhold hold 0 {vdd}",
             "vsteer_up steer_up 0 pwl(" + " ".join(pulse_points(STEER_START, vdd)) + ")",
             "vsteer_dn steer_dn 0 pwl(" + " ".join(pulse_points(STEER_START + STEER_PULSES * STEER_PERIOD, vdd)) + ")",
             ".options method=trap",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(STEER_LEVELS):
        deck += [f"alter vvctrl dc={level}",
                 f"tran 1p {STEER_START + 2 * STEER_PULSES * STEER_PERIOD + 1}n 0 5p",
                 "let source = i(vvctrl)",
                 f"wrdata steer_{index}.wr source"]
    deck += [".endc", ".end", ""]
    run_ngspice(env, "steering", "\n".join(deck))
    charges = []
    for index, level in enumerate(STEER_LEVELS):
        data = read_table(env["dir"] / f"steer_{index}.wr", ["time", "source"])
        up, down = packet_charges(data["time"] * 1e9, data["source"])
        charges.append((level, up, down))
        print(f"model: steering packet at vctrl {level} V: up {up * 1e15:.1f} fC, down {down * 1e15:.1f} fC")
    return steering_capacitance(charges, vdd)


def pulse_points(start, vdd):
    points = ["0 0"]
    for index in range(STEER_PULSES):
        rise = start + index * STEER_PERIOD
        points += [f"{rise:.4f}n 0", f"{rise + 0.03:.4f}n {vdd}",
                   f"{rise + STEER_WIDTH:.4f}n {vdd}", f"{rise + STEER_WIDTH + 0.03:.4f}n 0"]
    return points


def packet_charges(t, current):
    # Mean charge of the up pulses after the first, and of the down pulses likewise, each
    # integrated over its own period less the quiet current before the first pulse.
    quiet = (t > STEER_START - 1.0) & (t < STEER_START)
    if not np.any(quiet):
        raise BenchError("steering: no samples before the first pulse")
    base = float(np.mean(current[quiet]))
    result = []
    for first in [STEER_START, STEER_START + STEER_PULSES * STEER_PERIOD]:
        values = []
        for index in range(1, STEER_PULSES):
            begin = first + index * STEER_PERIOD
            inside = (t >= begin) & (t <= begin + STEER_PERIOD)
            if np.count_nonzero(inside) < 10:
                raise BenchError(f"steering: too few samples in the pulse at {begin:.2f} ns")
            values.append(np.trapezoid(current[inside] - base, t[inside]) * 1e-9)
        result.append(float(np.mean(values)))
    return result[0], -result[1]


def steering_capacitance(charges, vdd):
    # A packet capacitor filled to vdd or emptied to 0 V and shared with vctrl moves
    # C (vdd - vctrl) up or C vctrl down. Both ways and both levels must agree within 20%.
    values = []
    for level, up, down in charges:
        if up <= 0 or down <= 0:
            raise BenchError(f"steering: at vctrl {level} V a packet moves vctrl the wrong way "
                             f"(up {up * 1e15:.1f} fC, down {down * 1e15:.1f} fC)")
        values += [up / (vdd - level), down / level]
    mean = float(np.mean(values))
    if max(values) > 1.2 * mean or min(values) < 0.8 * mean:
        raise BenchError("steering: the packets do not follow a fixed capacitance: "
                         + ", ".join(f"{value * 1e15:.1f} fF" for value in values))
    return mean


def measure_step(env, netlists):
    # Steps of vctrl from 40 to 200 mV each way, each held for 15 lag times and ramped back slowly
    vdd = env["vdd"]
    if not any(subckt_ports(text, "step_detect") is not None for text in netlists.texts):
        print("model: the netlist has no step_detect, so the model has no control step detector")
        return None
    ports = netlists.ports("step_detect")
    outputs = [port for port in ports if port.startswith("step")]
    if not outputs:
        raise BenchError("step_detect has no step output")
    nodes = {"vctrl": "vctrl", "preset": "preset", "vdd": "vdd", "vss": "0"}
    nodes.update({port: port for port in outputs})
    deck_start = [deck_head(env, "Llatik model bench, control step detector"),
                  f"vdd vdd 0 {vdd}"]
    deck_end = [instance(netlists, "xstep", "step_detect", nodes),
                *[f"cw_{port} {port} 0 5f" for port in outputs],
                ".options method=trap",
                ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    def run_steps(name, points, preset, stop):
        deck = deck_start + [pwl_source("vvctrl", "vctrl", points), preset, *deck_end,
                             f"tran 10p {stop}n 0 0.5n",
                             f"wrdata {name}.wr " + " ".join(f"v({port})" for port in outputs),
                             ".endc", ".end", ""]
        run_ngspice(env, name, "\n".join(deck))
        data = read_table(env["dir"] / f"{name}.wr", ["time"] + outputs)
        return data["time"] * 1e9, np.max(np.vstack([data[port] for port in outputs]), axis=0)

    # coarse steps with the masked one last
    points, steps = step_points(STEP_LEVEL)
    masked = steps[-1][0]
    preset = f"vpreset preset 0 pwl(0 0 {masked - 5}n 0 {masked - 4.9}n {vdd} {masked + 100}n {vdd} {masked + 100.1}n 0)"
    time_ns, flag = run_steps("step", points, preset, masked + STEP_SPACING)
    result = step_figures(time_ns, flag, vdd / 2, steps, masked)

    # Refine each threshold in 1 mV steps, because a 1 pC filter strike at ss_hot lies
    # within a coarse step of the rising threshold.
    amplitudes = {1: fine_amplitudes(result["threshold_up"]), -1: fine_amplitudes(result["threshold_down"])}
    points, steps = step_points(STEP_LEVEL, amplitudes, masked=False)
    time_ns, flag = run_steps("step_fine", points, "vpreset preset 0 0", steps[-1][0] + STEP_SPACING)
    fine = step_thresholds(step_durations(time_ns, flag, vdd / 2, steps, None))
    print(f"model: step thresholds +{result['threshold_up'] * 1e3:.0f} and -{result['threshold_down'] * 1e3:.0f} mV "
          f"in 10 mV steps, +{fine[0] * 1e3:.1f} and -{fine[1] * 1e3:.1f} mV in 1 mV steps")
    result["threshold_up"], result["threshold_down"] = fine
    result["sign"] = "step_up" in outputs and "step_down" in outputs
    print(f"model: step detector trips at +{result['threshold_up'] * 1e3:.1f} and -{result['threshold_down'] * 1e3:.1f} mV, "
          f"lag {result['lag']:.1f} ns, "
          f"{'with' if result['sign'] else 'without'} the sign of the step")
    return result


def step_points(level, amplitudes=None, masked=True):
    # Fast steps, each held STEP_HOLD ns and ramped back slowly enough that the other sign
    # stays quiet. The lagged copy then needs the rest of the spacing to catch up, because
    # a copy left 5 mV behind by a ramp that ended 20 ns before the next step moved the
    # thresholds by as much.
    amplitudes = amplitudes or {1: STEP_AMPLITUDES, -1: STEP_AMPLITUDES}
    points = ["0 {:.4f}".format(level)]
    steps = []
    t = 50.0
    for sign in (1, -1):
        for amplitude in amplitudes[sign]:
            top = level + sign * amplitude
            points += [f"{t:.3f}n {level:.4f}", f"{t + 0.05:.3f}n {top:.4f}",
                       f"{t + STEP_HOLD:.3f}n {top:.4f}", f"{t + STEP_HOLD + STEP_RAMP:.3f}n {level:.4f}"]
            steps.append((t, sign * amplitude))
            t += STEP_SPACING
    if masked:
        top = level + STEP_AMPLITUDES[-1]
        points += [f"{t:.3f}n {level:.4f}", f"{t + 0.05:.3f}n {top:.4f}", f"{t + STEP_HOLD:.3f}n {top:.4f}",
                   f"{t + STEP_HOLD + STEP_RAMP:.3f}n {level:.4f}"]
        steps.append((t, STEP_AMPLITUDES[-1]))
    return points, steps


def step_durations(t, flag, level, steps, masked):
    # time spent tripped after each step; the step at the masked time must stay quiet
    high = flag > level
    durations = {}
    for start, amplitude in steps:
        inside = (t >= start - 1.0) & (t < start + STEP_HOLD)
        if np.count_nonzero(inside) < 10:
            raise BenchError(f"step: too few samples after the step at {start:.0f} ns")
        if start == masked:
            if np.any(high[inside]):
                raise BenchError("step: the detector trips while preset is high")
            continue
        durations[amplitude] = float(np.sum(np.diff(t[inside])[high[inside][:-1]]))
    return durations


def step_thresholds(durations):
    # between the largest step that stays quiet and the smallest that trips, for each sign
    thresholds = []
    for sign in (1, -1):
        sized = sorted((abs(a), d) for a, d in durations.items() if a * sign > 0)
        tripped = [a for a, d in sized if d > 0]
        quiet = [a for a, d in sized if d == 0]
        if not tripped:
            raise BenchError(f"step: no step of {'+' if sign > 0 else '-'}{sized[-1][0] * 1e3:.0f} mV or less trips")
        if not quiet:
            raise BenchError(f"step: even the smallest step of {sized[0][0] * 1e3:.0f} mV trips")
        if max(quiet) > min(tripped):
            raise BenchError("step: a larger step stays quiet where a smaller one trips")
        thresholds.append((max(quiet) + min(tripped)) / 2)
    return thresholds


def step_figures(t, flag, level, steps, masked):
    # Thresholds from the steps, and the lag from how the time spent tripped grows with
    # the log of the step, which is the lag time constant itself for a first-order lag.
    durations = step_durations(t, flag, level, steps, masked)
    thresholds = step_thresholds(durations)
    slopes = []
    for sign in (1, -1):
        points = [(math.log(abs(a)), d) for a, d in durations.items() if d > 0 and a * sign > 0]
        if len(points) < 3:
            raise BenchError("step: fewer than three tripped steps of one sign to fit the lag")
        x, y = np.array(points).T
        slopes.append(float(np.polyfit(x, y, 1)[0]))
    lag = float(np.mean(slopes))
    if min(slopes) <= 0:
        raise BenchError("step: the detector stays tripped for less time after a larger step")
    return {"threshold_up": thresholds[0], "threshold_down": thresholds[1], "lag": lag}


def fine_amplitudes(threshold):
    # 1 mV steps across the coarse step that holds the threshold
    half = (STEP_AMPLITUDES[1] - STEP_AMPLITUDES[0]) / 2
    count = int(round(2 * half / STEP_FINE_V))
    return [round(threshold - half + k * STEP_FINE_V, 4) for k in range(count + 1)]


# Highest rate

def fmax_divider_detector_deck(env, netlists):
    vdd = env["vdd"]
    pfd = {"ref": "ref_in", "fb": "fb_in", "start": "start", "hold": "0", "sel_enable": "0", "up": "up",
           "dn": "dn", "vdd": "vdd", "vss": "0"}
    pump = {"up": "up", "dn": "dn", "hold": "0", "freeze": "0", "preset": "0", "v_low": "0", "v_high": "0",
            "nbias": "nbias", "vctrl": "vctrl", "vdd": "vdd", "vss": "0", "steer_up": "0", "steer_dn": "0"}
    bias = {"vctrl": "vctrl", "pbias": "pbias", "nslow": "nslow", "nbias": "nbias", "vdd": "vdd", "vss": "0"}
    deck = [deck_head(env, "Llatik model bench, divider and detector rate"),
            f".include {ROOT}/blocks/divider.spice",
            ".param period=2n",
            f"vdd vdd 0 {vdd}",
            "* divider clocked through the pad and the receiver",
            f"vclock clock 0 pulse(0 {vdd} 1n 100p 100p {{period/2-100p}} {{period}})",
            "rclock clock pad 50",
            "cpad pad 0 1p",
            instance(netlists, "xrx", "ref_rx", {"in": "pad", "out": "clock_rx", "vdd": "vdd", "vss": "0"}),
            f"vrst rst_n 0 pwl(0 0 0.5n 0 0.6n {vdd})",
            instance(netlists, "xdiv", "divider", {"clk": "clock_rx", "out": "clk_div", "rst_n": "rst_n",
                                                   "vdd": "vdd", "vss": "0"}),
            "cw_clk_div clk_div 0 10f",
            "* detector with feedback a quarter period late",
            f"vref_d ref_d 0 pulse(0 {vdd} 1n 50p 50p {{period/2-50p}} {{period}})",
            f"vfb_d fb_d 0 pulse(0 {vdd} {{1n+period/4}} 50p 50p {{period/2-50p}} {{period}})",
            "rref_d ref_d ref_r 50",
            "rfb_d fb_d fb_r 50",
            instance(netlists, "xbuf_ref", "tap_buffer", {"in": "ref_r", "out": "ref_in", "vdd": "vdd", "vss": "0"}),
            instance(netlists, "xbuf_fb", "tap_buffer", {"in": "fb_r", "out": "fb_in", "vdd": "vdd", "vss": "0"}),
            f"vstart start 0 pwl(0 0 0.5n 0 0.6n {vdd})",
            instance(netlists, "xpfd", "pfd", pfd, spare=True),
            instance(netlists, "xpump", "pump", pump, spare=True),
            instance(netlists, "xbias", "replica_bias", bias),
            "vvctrl vctrl 0 0.9",
            ".options method=trap",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for rate in FMAX_RATES_MHZ:
        period = 1e3 / rate
        deck += [f"alterparam period={period:.5f}n", "reset",
                 f"tran 1p {1 + 34 * period:.4f}n 0 {period / 50:.5f}n",
                 f"wrdata rate_{rate}.wr v(clock_rx) v(clk_div) v(ref_in) v(fb_in) v(up) v(dn)"]
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def divider_works(t, divided, level, period, after):
    # every clk_div period must be eight clock periods, and at least two of them
    rises = [x for x in crossings(t, divided, level, +1) if x >= after]
    if len(rises) < 3:
        return False
    spans = np.diff(rises)
    return bool(np.all(np.abs(spans - 8 * period) < 0.05 * period))


def detector_works(t, up, down, level, period, lag, after):
    # up must last the lag longer than down in every cycle
    keep = t >= after
    up_high, _ = pulse_widths(t[keep], up[keep], level)
    down_high, _ = pulse_widths(t[keep], down[keep], level)
    cycles = int((t[-1] - after) / period) - 1
    if len(up_high) < cycles or len(down_high) < cycles or cycles < 4:
        return False
    count = min(len(up_high), len(down_high))
    difference = np.array(up_high[:count]) - np.array(down_high[:count])
    return bool(np.all(np.abs(difference - lag) < 0.2 * lag))


def ramp_setting(table, period, middle, span=CORRECTION_SPAN):
    # Band whose lock point lies nearest the middle, preferring bands that reach both ends of
    # the ramp. The ramp is made symmetric about the lock point on its shorter side, because a
    # ramp out to the flat end of the table would pass the lock point too fast to settle.
    candidates = []
    for band in range(BANDS):
        lock = vctrl_for_delay(table, band, period)
        if lock is None:
            continue
        slow = vctrl_for_delay(table, band, (1 + span) * period)
        fast = vctrl_for_delay(table, band, (1 - span) * period)
        candidates.append((slow is None or fast is None, abs(lock - middle), band, lock, slow, fast))
    if not candidates:
        return None
    _, _, band, lock, slow, fast = min(candidates)
    passing = table["vctrl"][~np.isnan(table["rise"][band])]
    sides = [lock - slow if slow is not None else None, fast - lock if fast is not None else None]
    sides = [side for side in sides if side is not None] or [lock - passing[0], passing[-1] - lock]
    half = min(sides)
    return (band, max(passing[0], lock - half), min(passing[-1], lock + half))


def correction_deck(env, netlists, table, rates):
    # vctrl ramps the line from slow to fast through its lock point at each rate
    vdd = env["vdd"]
    nodes = {"in": "ref", "vctrl": "vctrl", "pbias": "pbias", "nslow": "nslow",
             "b0": "b0", "b1": "b1", "vdd": "vdd", "vss": "0"}
    nodes.update({f"tap{k}": f"tap{k}" for k in range(9)})
    bias = {"vctrl": "vctrl", "pbias": "pbias", "nslow": "nslow", "nbias": "nbias", "vdd": "vdd", "vss": "0"}
    deck = [deck_head(env, "Llatik model bench, correction circuit rate"),
            f".include {ROOT}/blocks/delay_line.spice",
            f".include {ROOT}/blocks/correction.spice",
            f".include {ROOT}/blocks/divider.spice",
            ".param period=2n slow=0.8 fast=1.0 flat=5n ramp=30n bit0=0 bit1=0",
            f"vdd vdd 0 {vdd}",
            f"vclock clock 0 pulse(0 {vdd} 1n 100p 100p {{period/2-100p}} {{period}})",
            "rclock clock pad 50",
            "cpad pad 0 1p",
            instance(netlists, "xrx", "ref_rx", {"in": "pad", "out": "ref", "vdd": "vdd", "vss": "0"}),
            *receiver_loads(netlists),
            instance(netlists, "xline", "delay_line", nodes),
            instance(netlists, "xbias", "replica_bias", bias),
            "vvctrl vctrl 0 pwl(0 {slow} {flat} {slow} {ramp} {fast})",
            "vb0 b0 0 {bit0}",
            "vb1 b1 0 {bit1}",
            f"vsel sel_enable 0 {vdd}",
            *tap_loads(netlists, "sel_enable", behind_buffers=False)]
    deck += [".options method=trap",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for rate, (band, slow, fast) in rates.items():
        period = 1e3 / rate
        flat = 1 + CORRECTION_FLAT * period
        ramp = flat + CORRECTION_RAMP * period
        deck += [f"alterparam period={period:.5f}n", f"alterparam slow={slow:.4f}", f"alterparam fast={fast:.4f}",
                 f"alterparam flat={flat:.4f}n", f"alterparam ramp={ramp:.4f}n",
                 f"alterparam bit0={vdd if band & 1 else 0}", f"alterparam bit1={vdd if band & 2 else 0}",
                 "reset",
                 f"tran 1p {ramp:.4f}n 0 {period / 50:.5f}n",
                 f"wrdata correction_{rate}.wr v(tap0) v(ph0) v(xcorr.gap) v(hold) v(early) v(late)"]
    deck += [".endc", ".end", ""]
    return "\n".join(deck), "tap0"


def correction_works(t, columns, start, level, period, after, needed):
    # Some run of periods, each from one input rise to the next, must hold no gap, early or
    # late flag, and one ph0 pulse whose high and low parts last at least 40% of the period.
    rises = [x for x in crossings(t, columns[start], level, +1) if x >= after]
    ph0_rises = crossings(t, columns["ph0"], level, +1)
    ph0_falls = crossings(t, columns["ph0"], level, -1)
    best = run = 0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = (t >= begin) & (t < end)
        flagged = any(np.any(columns[name][inside] > level) for name in ["xcorr.gap", "early", "late"])
        edges = [x for x in ph0_rises if begin - period / 4 <= x < end - period / 4]
        good = not flagged and len(edges) == 1
        if good:
            fall = first_after(ph0_falls, edges[0], math.inf)
            following = None if fall is None else first_after(ph0_rises, fall, math.inf)
            good = (following is not None and fall - edges[0] >= 0.4 * period
                    and following - fall >= 0.4 * period)
        run = run + 1 if good else 0
        best = max(best, run)
    return best >= needed


def highest_working(results):
    # the highest rate with every lower rate working too
    best = None
    for rate in sorted(results):
        if not results[rate]:
            break
        best = rate
    return best


def measure_fmax(env, netlists, table):
    vdd = env["vdd"]
    level = vdd / 2
    run_ngspice(env, "rate", fmax_divider_detector_deck(env, netlists))
    divider, detector, correction = {}, {}, {}
    for rate in FMAX_RATES_MHZ:
        period = 1e3 / rate
        data = read_table(env["dir"] / f"rate_{rate}.wr", ["time", "clock_rx", "clk_div", "ref_in", "fb_in", "up", "dn"])
        t = data["time"] * 1e9
        divider[rate] = divider_works(t, data["clk_div"], level, period, 1 + 8 * period)
        detector[rate] = detector_works(t, data["up"], data["dn"], level, period, period / 4, 1 + 4 * period)

    # Drive the correction circuit from the band that reaches the period nearest mid-window,
    # with a ramp wide enough to pass the lock point even where the table is off by 10%.
    settings = {}
    for rate in FMAX_RATES_MHZ:
        period = 1e3 / rate
        choice = ramp_setting(table, period, vdd / 2)
        if choice is None:
            correction[rate] = False
            print(f"model: no band of the line reaches {rate} MHz, so the correction circuit is not run there")
        else:
            settings[rate] = choice
    if settings:
        deck, start_node = correction_deck(env, netlists, table, settings)
        run_ngspice(env, "correction", deck)
    for rate, (band, slow, fast) in settings.items():
        period = 1e3 / rate
        data = read_table(env["dir"] / f"correction_{rate}.wr",
                          ["time", start_node, "ph0", "xcorr.gap", "hold", "early", "late"])
        t = data["time"] * 1e9
        correction[rate] = correction_works(t, data, start_node, level, period, 1 + 2 * period, CORRECTION_RUN)
        print(f"model: correction at {rate} MHz, band {band}, vctrl {slow:.3f} to {fast:.3f} V: "
              f"{'works' if correction[rate] else 'fails'}")
    print("model: rate (MHz) divider detector correction")
    for rate in FMAX_RATES_MHZ:
        print(f"model: {rate} {int(divider[rate])} {int(detector[rate])} {int(correction[rate])}")
    together = {rate: divider[rate] and detector[rate] and correction[rate] for rate in FMAX_RATES_MHZ}
    best = highest_working(together)
    if best is None:
        print(f"model: the divider, detector and correction circuit do not all work at {FMAX_RATES_MHZ[0]} MHz, "
              "so fmax has no value")
    if best == FMAX_RATES_MHZ[-1]:
        print(f"model: every rate up to {best} MHz works; fmax is at least that")
    return best


# Lock window of the correction circuit

def window_offsets(offsets=WINDOW_OFFSETS_PS, settle=WINDOW_SETTLE, repeats=WINDOW_REPEATS):
    # Tap 8 lateness for each reference period in ps: a late sweep, alternate clean and
    # late periods for the flag delay, then the same early.
    schedule = [0] * settle
    for sign in (+1, -1):
        schedule += [sign * offset for offset in offsets] + [0]
        schedule += [sign * offsets[-1], 0] * repeats
    return schedule + [0, 0]


def window_reference(vdd, line_delay, schedule, first=1.0, edge=0.1):
    # Pad reference in ns whose period n is the line delay less the lateness wanted for
    # the copy of edge n, so tap 8 meets the next reference edge that late.
    points = ["0 0"]
    rise = first
    for offset in schedule:
        length = line_delay - offset * 1e-3
        fall = rise + length / 2
        points += [f"{rise:.5f}n 0", f"{rise + edge:.5f}n {vdd}", f"{fall:.5f}n {vdd}", f"{fall + edge:.5f}n 0"]
        rise += length
    return pwl_source("vclock", "clock", points), rise


def window_deck(env, netlists, band, vctrl, line_delay):
    # The line runs at a fixed vctrl while the reference period changes, so tap 8 moves
    # across both window edges. sel_enable stays low, so the selector stays on the line.
    vdd = env["vdd"]
    nodes = {"in": "ref", "vctrl": "vctrl", "pbias": "pbias", "nslow": "nslow",
             "b0": "b0", "b1": "b1", "vdd": "vdd", "vss": "0"}
    nodes.update({f"tap{k}": f"tap{k}" for k in range(9)})
    bias = {"vctrl": "vctrl", "pbias": "pbias", "nslow": "nslow", "nbias": "nbias", "vdd": "vdd", "vss": "0"}
    source, stop = window_reference(vdd, line_delay, window_offsets())
    deck = [deck_head(env, "Llatik model bench, correction circuit lock window"),
            f".include {ROOT}/blocks/delay_line.spice",
            f".include {ROOT}/blocks/correction.spice",
            f".include {ROOT}/blocks/divider.spice",
            f"vdd vdd 0 {vdd}",
            source,
            "rclock clock pad 50",
            "cpad pad 0 1p",
            instance(netlists, "xrx", "ref_rx", {"in": "pad", "out": "ref", "vdd": "vdd", "vss": "0"}),
            *receiver_loads(netlists),
            instance(netlists, "xline", "delay_line", nodes),
            instance(netlists, "xbias", "replica_bias", bias),
            f"vvctrl vctrl 0 {vctrl:.4f}",
            f"vb0 b0 0 {vdd if band & 1 else 0}",
            f"vb1 b1 0 {vdd if band & 2 else 0}",
            *tap_loads(netlists, "0", behind_buffers=False),
            ".options method=trap trtol=1",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {stop + 1:.4f}n 0 {line_delay / 50:.5f}n",
            "wrdata lock_window.wr v(tap0) v(tap8) v(xcorr.late_w) v(xcorr.early_w)",
            ".endc", ".end", ""]
    return "\n".join(deck)


def window_samples(t, columns, level, period):
    # One sample per tap-8 rise: its lateness against the nearest reference rise, the
    # late and early flags read half a period after their clocks, and the flag rise
    # that each clock gave, if any.
    references = crossings(t, columns["tap0"], level, +1)
    taps = crossings(t, columns["tap8"], level, +1)
    flags = {name: (crossings(t, columns[name], level, +1), crossings(t, columns[name], level, -1))
             for name in ["late_w", "early_w"]}
    samples = []
    for tap in taps:
        if len(references) == 0:
            break
        nearest = references[int(np.argmin(np.abs(references - tap)))]
        offset = tap - nearest
        if abs(offset) >= period / 2:
            continue
        clocks = {"late_w": nearest, "early_w": tap}
        sample = {"offset": offset, "reference": nearest, "tap": tap}
        for name, clock in clocks.items():
            reading = clock + period / 2
            if reading > t[-1]:
                sample = None
                break
            sample[name] = bool(np.interp(reading, t, columns[name]) > level)
            rises = [x for x in flags[name][0] if clock <= x < reading]
            sample[name + "_rise"] = rises[0] if rises else None
        if sample is not None:
            samples.append(sample)
    return samples


def window_edge(samples, flag, sign, widest=WINDOW_GAP_PS * 1e-3):
    # The edge lies midway between the largest clean and smallest flagged lateness on
    # its side, and every sample past it must be flagged.
    side = [(sign * sample["offset"], sample[flag]) for sample in samples if sign * sample["offset"] > 0]
    clean = [value for value, flagged in side if not flagged]
    flagged = [value for value, flagged in side if flagged]
    name = "late" if sign > 0 else "early"
    if not clean or not flagged:
        raise BenchError(f"lock window: the {name} edge lies outside the sweep "
                         f"({len(clean)} clean and {len(flagged)} flagged samples)")
    if max(clean) >= min(flagged):
        raise BenchError(f"lock window: {flag} is clean at {max(clean) * 1e3:.0f} ps but flagged at "
                         f"{min(flagged) * 1e3:.0f} ps, so the {name} edge is not one crossing")
    if min(flagged) - max(clean) > widest:
        raise BenchError(f"lock window: the {name} edge lies between samples {max(clean) * 1e3:.0f} and "
                         f"{min(flagged) * 1e3:.0f} ps, more than {widest * 1e3:.0f} ps apart")
    return (max(clean) + min(flagged)) / 2


def window_delay(samples, flag, sign, edge, clear=WINDOW_CLEAR_PS * 1e-3):
    # Flag rise after the clock edge plus the window, from samples well past the edge
    clock = "reference" if sign > 0 else "tap"
    delays = [sample[flag + "_rise"] - sample[clock] - edge for sample in samples
              if sign * sample["offset"] >= edge + clear and sample[flag] and sample[flag + "_rise"] is not None]
    if len(delays) < 2:
        raise BenchError(f"lock window: {len(delays)} rises of {flag} well past its edge, two needed")
    if max(delays) - min(delays) > 0.02:
        raise BenchError(f"lock window: the {flag} delay spreads from {min(delays) * 1e3:.0f} to "
                         f"{max(delays) * 1e3:.0f} ps")
    return float(np.mean(delays))


def window_timing(samples):
    late = window_edge(samples, "late_w", +1)
    early = window_edge(samples, "early_w", -1)
    return {"late": late, "early": early,
            "late_delay": window_delay(samples, "late_w", +1, late),
            "early_delay": window_delay(samples, "early_w", -1, early)}


def measure_window(env, netlists, table):
    # Run the line in the band whose point for the period lies nearest mid-window
    period = 1e3 / WINDOW_RATE_MHZ
    choice = ramp_setting(table, period, env["vdd"] / 2)
    if choice is None:
        raise BenchError(f"lock window: no band of the line reaches {WINDOW_RATE_MHZ} MHz")
    # The rising delay sets when tap 8 rises, and lay 52 ps under the mean at tt.
    band = choice[0]
    vctrl = vctrl_for_delay(table, band, period, edges=("rise",))
    if vctrl is None:
        raise BenchError(f"lock window: band {band} has no rising delay of {period:.4f} ns")
    run_ngspice(env, "lock_window", window_deck(env, netlists, band, vctrl, period))
    data = read_table(env["dir"] / "lock_window.wr", ["time", "tap0", "tap8", "xcorr.late_w", "xcorr.early_w"])
    columns = {"tap0": data["tap0"], "tap8": data["tap8"], "late_w": data["xcorr.late_w"],
               "early_w": data["xcorr.early_w"]}
    samples = window_samples(data["time"] * 1e9, columns, env["vdd"] / 2, period)
    timing = window_timing(samples)
    print(f"model: lock window at {WINDOW_RATE_MHZ} MHz, band {band}, vctrl {vctrl:.3f} V, "
          f"{len(samples)} samples: early {timing['early'] * 1e3:.1f} ps and late {timing['late'] * 1e3:.1f} ps, "
          f"flags {timing['early_delay'] * 1e3:.1f} and {timing['late_delay'] * 1e3:.1f} ps after the window")
    return timing


# Model parameters and run

def write_parameters(env, path, table, pump, capacitance, thresholds, detector, leakage, outside, packet, step,
                     window):
    grid = table["vctrl"]

    def array(values):
        return "'{" + ", ".join("0.0" if math.isnan(x) else f"{x:.6g}" for x in values) + "}"

    lines = ["// Loop model parameters",
             f"// Generated by benches/model_bench.py from block simulations at {env['SIGNOFF_CORNER']}.",
             "// Do not edit; the bench writes it anew on every run. A delay of 0 means no pulse passes.",
             "// A steering capacitance or step threshold of 0 means the circuit has no such block.",
             "",
             "package model_parameters;",
             "",
             f"    localparam string CORNER = \"{env['SIGNOFF_CORNER']}\";",
             f"    localparam real VDD = {env['vdd']};",
             f"    localparam int POINTS = {len(grid)};",
             f"    real vctrl_point [0:POINTS-1] = {array(grid)};",
             "    real delay_rise [0:3][0:POINTS-1] = '{" +
             ", ".join(array(table["rise"][band]) for band in range(BANDS)) + "};",
             "    real delay_fall [0:3][0:POINTS-1] = '{" +
             ", ".join(array(table["fall"][band]) for band in range(BANDS)) + "};",
             f"    real pump_up [0:POINTS-1] = {array(pump['up'])};",
             f"    real pump_down [0:POINTS-1] = {array(pump['down'])};",
             f"    real preset_current [0:POINTS-1] = {array(pump['preset'])};",
             f"    localparam real CAPACITANCE = {capacitance['total']:.6g};",
             f"    localparam real V_LOW = {thresholds['v_low']:.6g};",
             f"    localparam real S_LOW = {thresholds['s_low']:.6g};",
             f"    localparam real S_HIGH = {thresholds['s_high']:.6g};",
             f"    localparam real V_HIGH = {thresholds['v_high']:.6g};",
             f"    localparam real MIN_PULSE = {detector['pulse']:.6g};",
             f"    localparam real LEAKAGE_HOT = {leakage['mid']:.6g};",
             f"    localparam real FAIL_LOW_MHZ = {outside['low']:.6g};",
             f"    localparam real FAIL_HIGH_MHZ = {outside['high']:.6g};",
             f"    localparam real STEER_CAPACITANCE = {0.0 if packet is None else packet:.6g};",
             f"    localparam real STEP_UP = {0.0 if step is None else step['threshold_up']:.6g};",
             f"    localparam real STEP_DOWN = {0.0 if step is None else step['threshold_down']:.6g};",
             f"    localparam real STEP_LAG = {20.0 if step is None else step['lag']:.6g};",
             f"    localparam bit  STEP_SIGN = 1'b{int(step is not None and step['sign'])};",
             f"    localparam real WINDOW_EARLY = {window['early']:.6g};",
             f"    localparam real WINDOW_LATE = {window['late']:.6g};",
             f"    localparam real EARLY_DELAY = {window['early_delay']:.6g};",
             f"    localparam real LATE_DELAY = {window['late_delay']:.6g};",
             "",
             "endpackage", ""]
    path.write_text("\n".join(lines))


def package_values(text):
    # Every value of the parameter package, arrays as NAME[i] or NAME[band][i]
    values = {}
    body = re.sub(r"//.*", "", text)
    for kind, name, value in re.findall(r"localparam\s+(real|int|bit|string)\s+(\w+)\s*=\s*([^;]+);", body):
        value = value.strip()
        if kind == "string":
            if not re.fullmatch(r'"[^"]*"', value):
                raise BenchError(f"parameters: {name} is not a quoted string")
            values[name] = value[1:-1]
            continue
        if kind == "bit":
            match = re.fullmatch(r"1'b([01])", value)
            if match is None:
                raise BenchError(f"parameters: {name} is not a one-bit literal")
            value = match.group(1)
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"parameters: {name} is not a number") from None
    for name, entries in re.findall(r"^\s*real\s+(\w+)\s*\[[^=]*=\s*'\{(.*)\}\s*;\s*$", body, re.MULTILINE):
        rows = re.findall(r"'\{([^{}]*)\}", entries)
        try:
            if rows:
                for row, fields in enumerate(rows):
                    for index, field in enumerate(fields.split(",")):
                        values[f"{name}[{row}][{index}]"] = float(field)
            else:
                for index, field in enumerate(entries.split(",")):
                    values[f"{name}[{index}]"] = float(field)
        except ValueError:
            raise BenchError(f"parameters: array {name} holds a field that is not a number") from None
    if not values:
        raise BenchError("parameters: no value found")
    return values


def printed_values(output, key="parameter"):
    # Lines "parameter NAME = VALUE" that the model prints from inside its blocks
    values = {}
    for line in output.splitlines():
        fields = line.split(None, 1)
        if not fields or fields[0] != key:
            continue
        match = re.fullmatch(r"(\w+(?:\[\d+\])*)\s*=\s*(\S+)", fields[1].strip() if len(fields) > 1 else "")
        if match is None:
            raise BenchError(f"model: garbled {key} line '{line}'")
        name, value = match.groups()
        if name in values:
            raise BenchError(f"model: {name} was printed twice")
        try:
            number = float(value)
        except ValueError:
            values[name] = value
            continue
        if not math.isfinite(number):
            raise BenchError(f"model: {name} was printed as {value}")
        values[name] = number
    return values


def compare_parameters(written, printed):
    # Every written value must come back from the model, and nothing else
    problems = []
    for name, value in written.items():
        if name not in printed:
            problems.append(f"{name} was written but the model never printed it")
        elif isinstance(value, str) or isinstance(printed[name], str):
            if str(value) != str(printed[name]):
                problems.append(f"{name} was written as {value} but the model used {printed[name]}")
        elif not math.isclose(value, printed[name], rel_tol=1e-6, abs_tol=1e-300):
            problems.append(f"{name} was written as {value:.6g} but the model used {printed[name]:.6g}")
    for name in printed:
        if name not in written:
            problems.append(f"{name} was printed by the model but is not in the parameters")
    if problems:
        shown = "; ".join(problems[:5]) + (f"; and {len(problems) - 5} more" if len(problems) > 5 else "")
        raise BenchError(f"model parameters differ: {shown}")
    return len(written)


def check_parameters(path, output):
    count = compare_parameters(package_values(Path(path).read_text()), printed_values(output))
    for name, value in printed_values(output, "design").items():
        print(f"model: design value {name} = {value:g}" if isinstance(value, float) else f"model: design value {name} = {value}")
    print(f"model: the model printed all {count} values of {Path(path).name} as written", flush=True)
    return count


def run_model(env, parameters):
    build = env["dir"] / "model"
    command = ["make", "-s", "-C", str(ROOT / "model"), "run", f"PARAMETERS={parameters}", f"BUILD={build}"]
    print("model: building and running the loop model", flush=True)
    start = time.time()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=MODEL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"model run went past {MODEL_TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (env["dir"] / "model_run.log").write_text(output)
    print(f"model: model run took {time.time() - start:.0f} s", flush=True)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise BenchError(f"model run failed with {result.returncode}:\n{tail}")
    return output


def parse_model(text):
    scenarios = []
    summary = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["scenario"]:
            if len(fields) < 3:
                raise BenchError(f"model: short scenario line '{line}'")
            record = {"name": fields[1]}
            for field in fields[2:]:
                if "=" not in field:
                    raise BenchError(f"model: field '{field}' in '{line}' has no value")
                key, value = field.split("=", 1)
                record[key] = value
            if record.get("expectation") not in ("held", "missed"):
                raise BenchError(f"model: scenario {record['name']} has no expectation")
            scenarios.append(record)
        elif fields[:2] == ["summary", "scenario_misses"]:
            # the count, then the name of each scenario that missed
            if len(fields) < 3 or not fields[2].isdigit() or int(fields[2]) != len(fields) - 3:
                raise BenchError(f"model: garbled scenario misses line '{line}'")
            if "scenario_misses" in summary:
                raise BenchError("model: two scenario misses lines")
            summary["scenario_misses"] = float(fields[2])
            summary["missed_scenarios"] = fields[3:]
        elif fields[:1] == ["summary"] and len(fields) == 3:
            try:
                summary[fields[1]] = float(fields[2])
            except ValueError:
                raise BenchError(f"model: summary {fields[1]} is not a number") from None
    for name in ["assertion_failures", "scenarios"]:
        if name not in summary:
            raise BenchError(f"model: no summary {name}; the model did not finish")
    if int(summary["scenarios"]) != len(scenarios):
        raise BenchError(f"model: {len(scenarios)} scenario lines but a count of {int(summary['scenarios'])}")
    return scenarios, summary


def scenario_misses(scenarios, summary):
    # the model's own count must name exactly the scenario lines that missed
    if "scenario_misses" not in summary:
        raise BenchError("model: no summary scenario_misses")
    missed = [record["name"] for record in scenarios if record["expectation"] != "held"]
    if summary["missed_scenarios"] != missed:
        raise BenchError(f"model: the summary names {' '.join(summary['missed_scenarios']) or 'no scenario'} "
                         f"as missed, the scenario lines {' '.join(missed) or 'none'}")
    return len(missed)


def number(record, key):
    if key not in record:
        raise BenchError(f"model: scenario {record['name']} has no {key}")
    try:
        value = float(record[key])
    except ValueError:
        raise BenchError(f"model: scenario {record['name']} {key} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"model: scenario {record['name']} {key} is not finite")
    return value


def loop_bandwidth(table, pump, capacitance, band, vctrl, rate):
    # first-order loop: each cycle removes a = Icp K / C of the error
    period = 1e-6 / rate
    gain = line_gain(table, band, vctrl) * 1e-9
    current = (np.interp(vctrl, table["vctrl"], pump["up"]) + np.interp(vctrl, table["vctrl"], pump["down"])) / 2
    share = current * gain / capacitance
    return share / (2 * math.pi * period) / 1e6, share


def figures(scenarios, summary, table, pump, capacitance):
    # A figure that a failed scenario leaves without a value is left out, with a note,
    # so that its row reads as not measured.
    by_name = {record["name"]: record for record in scenarios}
    notes = []
    cold = {}
    formula = {}
    step = {}
    for rate in COLD_RATES_MHZ:
        record = by_name.get(f"cold_{rate}")
        if record is None:
            raise BenchError(f"model: no cold start at {rate} MHz")
        if record["expectation"] != "held":
            notes.append(f"no lock from a cold start at {rate} MHz")
            continue
        cold[rate] = number(record, "lock_us")
        band = int(number(record, "band"))
        vctrl = number(record, "vctrl")
        try:
            formula[rate], _ = loop_bandwidth(table, pump, capacitance, band, vctrl, rate)
        except BenchError as error:
            notes.append(f"no bandwidth from Icp K / C at {rate} MHz: {error}")
        stepped = by_name.get(f"step_{rate}")
        if stepped is None:
            raise BenchError(f"model: no step response at {rate} MHz")
        if stepped["expectation"] != "held":
            notes.append(f"no step response fit at {rate} MHz")
            continue
        step[rate] = number(stepped, "bandwidth_mhz")
    result = {"assertion_failures": int(summary["assertion_failures"]),
              "scenarios": int(summary["scenarios"])}
    result["scenario_misses"] = scenario_misses(scenarios, summary)
    if len(cold) == len(COLD_RATES_MHZ):
        result["cold_lock_us"] = max(cold.values())
    if len(step) == len(COLD_RATES_MHZ) and len(formula) == len(COLD_RATES_MHZ):
        values = list(formula.values()) + list(step.values())
        result["bandwidth_min_mhz"] = min(values)
        result["bandwidth_max_mhz"] = max(values)
    if 500 in formula:
        result["bandwidth_mhz"] = formula[500]
    if 500 in step:
        result["bandwidth_step_mhz"] = step[500]
    for rate in sorted(formula):
        notes.append(f"bandwidth at {rate} MHz: {formula[rate]:.3f} MHz from Icp K / C"
                     + (f", {step[rate]:.3f} MHz from the step response" if rate in step else ""))
    return result, notes


STEP_TIMES = []


def timed(name, function, *args):
    start = time.time()
    result = function(*args)
    STEP_TIMES.append((name, time.time() - start))
    print(f"model: {name} measurement took {STEP_TIMES[-1][1]:.0f} s", flush=True)
    return result


def main(agreement=False):
    started = time.time()
    env = environment()
    env["standard_cells"] = standard_cells(env, ["sky130_fd_sc_hd__dfxtp_1"])
    netlists = Netlists(env)
    print(f"model: corner {env['SIGNOFF_CORNER']}, vdd {env['vdd']} V, {env['temp']} C", flush=True)

    # block measurements
    thresholds = timed("window", measure_thresholds, env, netlists)
    table = timed("line", measure_line, env, netlists, thresholds)
    window = timed("lock window", measure_window, env, netlists, table)
    pump = timed("pump", measure_pump, env, netlists, table["vctrl"])
    capacitance = timed("capacitance", measure_capacitance, env, netlists)
    detector = timed("detector", measure_detector, env, netlists)
    leakage = timed("leakage", measure_leakage, env, netlists)
    packet = timed("steering", measure_steering, env, netlists)
    step = timed("step", measure_step, env, netlists)
    print(f"model: pump at 0.9 V up {np.interp(0.9, table['vctrl'], pump['up']) * 1e6:.1f} uA, "
          f"down {np.interp(0.9, table['vctrl'], pump['down']) * 1e6:.1f} uA")
    print(f"model: capacitance filter {capacitance['filter'] * 1e12:.3f} pF, "
          f"on vctrl {capacitance['total'] * 1e12:.3f} pF")
    print("model: thresholds " + " ".join(f"{name} {value:.3f} V" for name, value in thresholds.items()))
    print(f"model: detector pulses with equal inputs up {detector['up'] * 1e3:.0f} ps, "
          f"down {detector['down'] * 1e3:.0f} ps")
    print(f"model: leakage into vctrl at 125 C: {leakage['mid'] * 1e12:.2f} pA at 0.9 V, "
          f"{leakage['low'] * 1e12:.2f} pA at 0.66 V")
    outside = outside_rates(table, thresholds)
    print(f"model: the line locks from {outside['lowest']:.0f} MHz (band 3 at v_low) to {outside['highest']:.0f} MHz "
          f"(band 0 at v_high); calibration must fail at {outside['low']:.0f} and {outside['high']:.0f} MHz")

    # The agreement bench needs only the parameters, so it skips the rate decks and the scenarios.
    parameters = env["dir"] / "model_parameters.sv"
    write_parameters(env, parameters, table, pump, capacitance, thresholds, detector, leakage, outside, packet, step,
                     window)
    if agreement:
        print(f"model: block measurements took {time.time() - started:.0f} s; "
              + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in STEP_TIMES), flush=True)
        return
    fmax = timed("rate", measure_fmax, env, netlists, table)

    # model
    output = timed("model", run_model, env, parameters)
    check_parameters(parameters, output)
    scenarios, summary = parse_model(output)
    for record in scenarios:
        details = " ".join(f"{key}={value}" for key, value in record.items() if key not in ("name",))
        print(f"model: scenario {record['name']} {details}")
    missed = [record["name"] for record in scenarios if record["expectation"] != "held"]
    if missed:
        print("model: scenarios that missed their expectation: " + ", ".join(missed))
    result, notes = figures(scenarios, summary, table, pump, capacitance["total"])
    for note in notes:
        print(f"model: {note}")
    if fmax is not None:
        result["fmax_mhz"] = fmax
    if packet is not None:
        result["steer_charge_fc"] = packet * (env["vdd"] - 0.9) * 1e15
    if step is not None:
        result["step_threshold_up_mv"] = step["threshold_up"] * 1e3
        result["step_threshold_down_mv"] = step["threshold_down"] * 1e3
        result["step_lag_ns"] = step["lag"]

    print(f"model: bench took {time.time() - started:.0f} s")
    print("model: wall time by step: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in STEP_TIMES))
    for name in ["cold_lock_us", "bandwidth_min_mhz", "bandwidth_max_mhz", "bandwidth_mhz",
                 "bandwidth_step_mhz", "fmax_mhz", "steer_charge_fc", "step_threshold_up_mv",
                 "step_threshold_down_mv", "step_lag_ns",
                 "assertion_failures", "scenarios", "scenario_misses"]:
        if name not in result:
            print(f"model: {name} has no value, see the notes above")
            continue
        value = result[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    started = time.monotonic()
    try:
        main(agreement=sys.argv[1:] == ["agreement"])
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    # the agreement bench goes on to the step on the transistors
    if sys.argv[1:] == ["agreement"]:
        import agreement
        agreement.run(started)
    else:
        import measure
        measure.report_times(started)
