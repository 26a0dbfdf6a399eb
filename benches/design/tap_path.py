#!/usr/bin/env python3
# Tap path mismatch sensitivity

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import lock_search  # noqa: E402
import measure  # noqa: E402
import spacing_bench  # noqa: E402

# Shift each probed gate by this much. A Vth shift moves the edge as the
# opposite gate shift does, and only the size of the sensitivity is used.
SHIFT = 0.02

# Pelgrom coefficients of the kit (models_global.spice, V um). The nfet's
# small-geometry factors multiply its mismatch as well, so a short narrow
# nfet is about three times worse than its area alone suggests.
AVT = {"nfet": 3.356e-3, "pfet": 5.856e-3}

# Devices that switch on a rising tap edge. The selector's reference side is
# off in the dummies and only loads the buffer.
PROBES = {"tap_buffer": ["xn1", "xp1", "xn2", "xp2"],
          "selector": ["xnl", "xnls", "xpl", "xpls", "xno", "xpo"]}

DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_01v8\s+(.*)$")


def sigma_vth(kind, width, length):
    base = AVT[kind] / math.sqrt(width * length)
    if kind == "pfet":
        return base
    return (base * (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
            * (0.001 * 56 / (width * length) + 0.999))


def devices(block):
    # name -> (kind, w, l) from a block's own file
    found = {}
    for line in (ROOT / "blocks" / f"{block}.spice").read_text().splitlines():
        match = DEVICE.match(line.strip())
        if match:
            values = dict(item.split("=") for item in match.group(7).split())
            found[match.group(1)] = (match.group(6), float(values["w"]), float(values["l"]))
    return found


def probe_subckt(block, device):
    # Copy the block with one gate raised by the parameter shift.
    lines = []
    for line in (ROOT / "blocks" / f"{block}.spice").read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith(".subckt"):
            fields = stripped.split()
            fields[1] = f"{block}__{device}"
            lines.append(" ".join(fields) + " shift=0")
            continue
        match = DEVICE.match(stripped)
        if match and match.group(1) == device:
            gate = match.group(3)
            lines.append(f"vshift gate_shifted {gate} dc {{shift}}")
            fields = stripped.split()
            fields[2] = "gate_shifted"
            lines.append(" ".join(fields))
            continue
        lines.append(line)
    return "\n".join(lines)


def top_level(plan):
    # Put the probed copies on paths 1 to 7, and meter the supply of every
    # tap buffer and dummy selector.
    text = (ROOT / "blocks" / "llatik.spice").read_text()
    text = text.replace(".ends llatik", "vpath vdd_path vdd dc 0\n.ends llatik")
    for k in range(0, 9):
        buffer = "ref_buf" if k == 0 else f"tb{k}"
        text = re.sub(rf"(?m)^xtb{k} tap{k} {buffer} vdd vss tap_buffer$",
                      f"xtb{k} tap{k} {buffer} vdd_path vss tap_buffer", text)
    for k in range(1, 8):
        text = re.sub(rf"(?m)^xsel{k} tb{k} tb{k} vss ph{k} vdd vss selector$",
                      f"xsel{k} tb{k} tb{k} vss ph{k} vdd_path vss selector", text)
    text = text.replace("xsel_pfd ref_buf tb8 vss pfd_ref vdd vss selector",
                        "xsel_pfd ref_buf tb8 vss pfd_ref vdd_path vss selector")
    for path, (block, device) in plan.items():
        pattern = (rf"(?m)^(xtb{path} tap{path} tb{path} vdd_path vss) tap_buffer$" if block == "tap_buffer"
                   else rf"(?m)^(xsel{path} tb{path} tb{path} vss ph{path} vdd_path vss) selector$")
        text, count = re.subn(pattern, rf"\1 {block}__{device} shift={SHIFT}", text)
        if count != 1:
            raise measure.MeasureError(f"path {path} not found for {block} {device}")
    if text.count("vdd_path") != 18:
        raise measure.MeasureError("not every tap buffer and dummy selector is on the metered supply")
    return text


def block_text(block, revision=None):
    if revision is None:
        return (ROOT / "blocks" / f"{block}.spice").read_text()
    result = subprocess.run(["git", "show", f"{revision}:blocks/{block}.spice"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise measure.MeasureError(f"git has no blocks/{block}.spice at {revision}")
    return result.stdout


def current_cells(sample, folder, revision=None, name="cells"):
    # Take the sample's cells, with the tap buffer and selector as they are now
    # or at a given revision.
    text = (sample / "cells.spice").read_text()
    for block in PROBES:
        pattern = re.compile(rf"(?ms)^\.subckt {block} .*?^\.ends {block}\s*$")
        replacement = block_text(block, revision).strip()
        text, count = pattern.subn(lambda _: replacement, text)
        if count != 1:
            raise measure.MeasureError(f"{block} is not in {sample / 'cells.spice'}")
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


def run(folder, name, header, cells, plan, vdd, band=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_top.spice").write_text(top_level(plan))
    probes = "\n\n".join(probe_subckt(block, device) for block, device in plan.values())
    (folder / f"{name}_probes.spice").write_text(probes + "\n")
    includes = [f".include {header}", f".include {cells}", f".include {lock_search.kit_cells()}"]
    includes += [f".include {ROOT / 'blocks' / (level + '.spice')}" for level in ("delay_line", "divider")]
    includes += [f".include {run.correction}"]
    includes += [f".include {folder / (name + '_probes.spice')}", f".include {folder / (name + '_top.spice')}"]
    if band is None:
        first = spacing_bench.FIRST_BAND["tt"]
        band = (first, spacing_bench.BANDS["tt"][first][0])

    # meter the paths and the whole supply over one period
    start, stop = spacing_bench.READ_FROM, spacing_bench.READ_FROM + spacing_bench.PERIOD
    measures = "\n".join([
        f"meas tran i_path avg i(v.xdut.vpath) from={start:.6g} to={stop:.6g}",
        f"meas tran i_total avg i(vdd) from={start:.6g} to={stop:.6g}",
        'echo "path_current = $&i_path"',
        'echo "total_current = $&i_total"'])
    text = spacing_bench.deck("\n".join(includes), "llatik", band[0], band[1], vdd, measures,
                              saved=("v.xdut.vpath#branch", "vdd#branch"))
    log, seconds = lock_search.run_ngspice(text, folder, name)
    (folder / "spacing.wr").rename(folder / f"{name}.wr")

    names = ["pfd_ref", *spacing_bench.TAPS, *spacing_bench.BUFFERS, *spacing_bench.PHASES]
    wave = measure.read_wr(folder / f"{name}.wr", names)
    rises = {signal: measure.edges(wave["time"], wave[signal], vdd / 2) for signal in names}
    positions, taps, buffers = spacing_bench.edge_positions(rises, spacing_bench.READ_FROM, spacing_bench.PERIOD)
    starts = np.concatenate([[0.0], taps])
    buffer_delays = buffers - starts
    selector_delays = positions - starts - buffer_delays
    power = {key: -vdd * spacing_bench.final_value(log, key) for key in ("path_current", "total_current")}
    measure.progress(f"tap_path: {name} done in {seconds:.0f} s, line {taps[-1] * 1e12:.1f} ps")
    run.line = taps[-1]
    return buffer_delays, selector_delays, power, (wave, rises)


def high_time_change(wave, vdd):
    # mean change of the high time from tap k to phase k, k = 1 .. 7
    changes = []
    for k in range(1, 8):
        tap_rises, tap_falls = measure.pulses(wave["time"], wave[f"tap{k}"], vdd / 2)
        phase_rises, phase_falls = measure.pulses(wave["time"], wave[f"ph{k}"], vdd / 2)
        first = np.flatnonzero(tap_rises > spacing_bench.READ_FROM)
        if len(first) == 0:
            raise measure.MeasureError(f"no closed tap{k} pulse to read")
        index = first[0]
        later = np.flatnonzero(phase_rises > tap_rises[index])
        if len(later) == 0:
            raise measure.MeasureError(f"no closed ph{k} pulse to read")
        changes.append((phase_falls[later[0]] - phase_rises[later[0]])
                       - (tap_falls[index] - tap_rises[index]))
    return float(np.mean(changes))


run.correction = ROOT / "blocks" / "correction.spice"


def compare(sample, folder, header, revision, vdd, band):
    # Run the blocks at the revision and as they are now at the same vctrl.
    results = {}
    for label, source in (("before", revision), ("after", None)):
        cells = current_cells(sample, folder, source, f"cells_{label}")
        buffer, selector, power, (wave, _) = run(folder, label, header, cells, {}, vdd, band)
        results[label] = (buffer, selector, power, high_time_change(wave, vdd), run.line)
    for label, (buffer, selector, power, change, line) in results.items():
        print(f"{label}: line {line * 1e12:.1f} ps, buffer {np.mean(buffer[1:8]) * 1e12:.1f} ps, "
              f"selector {np.mean(selector[1:8]) * 1e12:.1f} ps, paths {power['path_current'] * 1e6:.1f} uW, "
              f"total {power['total_current'] * 1e6:.1f} uW, high time {change * 1e12:+.1f} ps")
    before, after = results["before"], results["after"]
    print(f"line_added_ps = {(after[4] - before[4]) * 1e12:.2f}")
    print(f"path_power_added_uw = {(after[2]['path_current'] - before[2]['path_current']) * 1e6:.1f}")
    print(f"total_power_added_uw = {(after[2]['total_current'] - before[2]['total_current']) * 1e6:.1f}")


def tap_slew(wave, rises, vdd):
    # 20 to 80 % rise time of tap 4 around its first read edge
    time, values = wave["time"], wave["tap4"]
    low = measure.edges(time, values, 0.2 * vdd)
    high = measure.edges(time, values, 0.8 * vdd)
    first = low[low > spacing_bench.READ_FROM][0]
    return high[high > first][0] - first


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sample", help="a spacing sample folder of signoff sim, for its header and cells")
    parser.add_argument("out")
    parser.add_argument("--compare", metavar="REVISION", help="power and delays against the blocks at this revision")
    parser.add_argument("--header", help="a corner header in place of the sample's, mismatch off")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--band", type=int, help="hold this band and --vctrl")
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--correction", help="a copy of the correction circuit to use in place of blocks/")
    arguments = parser.parse_args()
    if arguments.correction:
        run.correction = Path(arguments.correction).resolve()
    sample, folder = Path(arguments.sample).resolve(), Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = arguments.vdd
    band = None if arguments.band is None else (arguments.band, arguments.vctrl)

    # nominal header, mismatch off
    source = Path(arguments.header) if arguments.header else sample / "header.spice"
    text, count = re.subn(r"(?m)^\.param MC_MM_SWITCH=\d$", ".param MC_MM_SWITCH=0", source.read_text())
    if count != 1:
        raise measure.MeasureError(f"{source} has no single mismatch switch")
    header = folder / "nominal.spice"
    header.write_text(text)
    if arguments.compare:
        compare(sample, folder, header, arguments.compare, vdd, band)
        return
    cells = current_cells(sample, folder)

    # nominal run, then the probes seven at a time
    nominal_buffer, nominal_selector, nominal_power, (wave, rises) = run(folder, "nominal", header, cells, {}, vdd)
    measure.progress(f"tap_path: tap 4 rises 20-80 % in {tap_slew(wave, rises, vdd) * 1e12:.1f} ps")
    probes = [(block, device) for block, names in PROBES.items() for device in names]
    rows = []
    for first in range(0, len(probes), 7):
        group = probes[first:first + 7]
        plan = {path: probe for path, probe in enumerate(group, start=1)}
        buffer, selector, _, _ = run(folder, f"probe{first // 7 + 1}", header, cells, plan, vdd)
        for path, (block, device) in plan.items():
            moved = (buffer[path] + selector[path]) - (nominal_buffer[path] + nominal_selector[path])
            kind, width, length = devices(block)[device]
            sigma = sigma_vth(kind, width, length)
            rows.append((block, device, kind, width, length, sigma, moved / SHIFT, abs(moved / SHIFT) * sigma))

    # report the share of each device
    print(f"{'block':<11} {'device':<6} {'w':>5} {'l':>5} {'sigma mV':>8} {'ps/mV':>7} {'ps rms':>7}")
    for block, device, kind, width, length, sigma, slope, delay in rows:
        print(f"{block:<11} {device:<6} {width:5.2f} {length:5.2f} {sigma * 1e3:8.1f} {slope * 1e9:7.3f} {delay * 1e12:7.2f}")
    for block in PROBES:
        total = math.sqrt(sum(row[7] ** 2 for row in rows if row[0] == block))
        print(f"{block}_sigma_ps = {total * 1e12:.2f}")
    total = math.sqrt(sum(row[7] ** 2 for row in rows))
    print(f"path_sigma_ps = {total * 1e12:.2f}")
    print(f"buffer_delay_ps = {np.mean(nominal_buffer[1:8]) * 1e12:.1f}")
    print(f"selector_delay_ps = {np.mean(nominal_selector[1:8]) * 1e12:.1f}")
    print(f"path_power_uw = {nominal_power['path_current'] * 1e6:.1f}")
    print(f"total_power_uw = {nominal_power['total_current'] * 1e6:.1f}")


if __name__ == "__main__":
    measure.run("tap_path", main)
