#!/usr/bin/env python3
# Logic power in lock, from its synthesised kit cells

import argparse
import os
import re
import subprocess
from pathlib import Path

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CELLS = "sky130_fd_sc_hd"
TOP = "llatik_logic"

# Nearest Liberty of the kit's cells to each corner. None reaches -55 or
# 125 C, and the slow one is taken at 1.60 V where the corner has 1.71 V.
LIBRARIES = {"tt": "tt_025C_1v80", "ss_hot": "ss_100C_1v60", "ff_cold": "ff_n40C_1v95"}
SYNTHESIS_LIBRARY = "tt_025C_1v80"

# clk_div at 500 MHz
CLOCK_PERIOD_NS = 16.0

# about 10 um of met3 a load pin, at the flow's 0.215 fF/um
WIRE_PER_LOAD_PF = 0.002

# first buffer of the clock tree, between clk_div and every clock pin
CLOCK_BUFFER = f"{CELLS}__clkbuf_8"

GROUPS = ("Sequential", "Combinational", "Clock", "Total")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def kit_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A" / "libs.ref" / CELLS
    if not folder.is_dir():
        raise MeasureError(f"{folder}: the kit's cells are not there")
    return folder


def library(name):
    path = kit_folder() / "lib" / f"{CELLS}__{name}.lib"
    if not path.is_file():
        raise MeasureError(f"{path}: Liberty file not found")
    return path


def corner_library(corner):
    if corner not in LIBRARIES:
        raise MeasureError(f"no Liberty is chosen for corner {corner!r}; known: {', '.join(LIBRARIES)}")
    return library(LIBRARIES[corner])


def rtl_sources():
    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.name.endswith("_cosim.sv"))
    if not sources:
        raise MeasureError("no logic sources in rtl/")
    return sources


def run(command, folder, name):
    # Run a tool in the folder, its output in NAME.log, and fail on a
    # non-zero exit with the log's tail.
    log = folder / f"{name}.log"
    env = dict(os.environ, TMPDIR="/tmp")
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=env)
    text = log.read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-8:])
        raise MeasureError(f"{command[0]} exited with {result.returncode} ({log}):\n{tail}")
    return text


def count_cells(netlist):
    # Return the flops and clock gates of a mapped netlist, and fail on any
    # cell that synthesis left unmapped.
    text = netlist.read_text()
    cells = re.findall(rf"^\s*(\\?\$?[\w$]+)\s+\\?[\w$\[\].]+\s*\(", text, re.M)
    cells = [cell for cell in cells if cell not in ("module",)]
    unmapped = sorted({cell for cell in cells if not cell.startswith(f"{CELLS}__")})
    if unmapped:
        raise MeasureError(f"{netlist}: cells left unmapped: {', '.join(unmapped[:5])}")
    flops = sum(1 for cell in cells if re.match(rf"{CELLS}__(df|edf|sdf)", cell))
    gates = sum(1 for cell in cells if cell.startswith(f"{CELLS}__dlclkp"))
    return len(cells), flops, gates


def synthesise(folder, sources, top=TOP):
    # Map the logic onto the kit's cells with the tt Liberty, clock gates
    # onto the kit's integrated gate.
    liberty = library(SYNTHESIS_LIBRARY)
    netlist = folder / f"{top}.v"
    avoid = "-dont_use *probe* -dont_use *lpflow*"
    script = "\n".join([
        f"read_slang {' '.join(str(path) for path in sources)} --top {top} --blackboxed-module clock_gate",
        f"read_liberty -lib {liberty}",
        f"hierarchy -check -top {top}",
        f"techmap -map {ROOT / 'rtl' / 'synth' / 'clock_gate_map.v'}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {liberty} {avoid}",
        f"abc -liberty {liberty} {avoid}",
        f"hilomap -singleton -hicell {CELLS}__conb_1 HI -locell {CELLS}__conb_1 LO",
        "opt_clean -purge",
        "check -assert",
        f"write_verilog -noattr -noexpr {netlist.name}",
        "",
    ])
    (folder / "synth.ys").write_text(script)
    run(["yosys", "-q", "-s", "synth.ys"], folder, "synth")
    if not netlist.is_file():
        raise MeasureError(f"yosys wrote no {netlist}")
    return netlist


def simulate(folder, netlists, testbench, top_tb, done):
    # Run the netlists on the kit's cell models, check that the testbench
    # printed its done line, and return its activity file.
    models = kit_folder() / "verilog"
    vvp = folder / "gates.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top_tb, "-o", str(vvp),
         str(testbench), *(str(netlist) for netlist in netlists),
         str(models / "primitives.v"), str(models / f"{CELLS}.v")],
        folder, "compile")
    output = run(["vvp", "-n", str(vvp)], folder, "gates")
    if done not in output:
        raise MeasureError(f"{top_tb} did not print '{done}'; see {folder / 'gates.log'}")
    vcd = folder / "lock.vcd"
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise MeasureError(f"{top_tb} wrote no activity to {vcd}")
    return vcd


def parse_report(text):
    # Return the power groups of an OpenSTA report_power, in W, and the
    # count of pins that the activity file annotated.
    annotated = re.search(r"Annotated (\d+) pin activities", text)
    if not annotated or int(annotated.group(1)) == 0:
        raise MeasureError("OpenSTA annotated no pin activity from the activity file")
    groups = {}
    for name in GROUPS:
        line = re.search(rf"^{name}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", text, re.M)
        if not line:
            raise MeasureError(f"OpenSTA's power report has no {name} line")
        internal, switching, leakage, total = (float(value) for value in line.groups())
        if min(internal, switching, leakage, total) < 0 or abs(internal + switching + leakage - total) > 0.01 * total + 1e-12:
            raise MeasureError(f"OpenSTA's {name} line does not add up: {line.group(0).strip()}")
        groups[name] = {"internal": internal, "switching": switching, "leakage": leakage, "total": total}
    parts = sum(groups[name]["total"] for name in GROUPS[:-1])
    if abs(parts - groups["Total"]["total"]) > 0.01 * groups["Total"]["total"] + 1e-12:
        raise MeasureError("OpenSTA's power groups do not add up to its total")
    return groups, int(annotated.group(1))


def analyse(folder, liberty, netlist, vcd, scope, top=TOP, clock="clk_div"):
    # Report the power from the Liberty and the recorded activity, with the
    # clock pins behind one root buffer and an estimated wire on every net.
    script = f"""read_liberty {liberty}
read_verilog {netlist}
link_design {top}

# drive every clock pin through the root buffer, so their charge is counted
set sinks [get_pins -of_objects [get_nets {clock}] -filter "direction == input"]
if {{[llength $sinks] == 0}} {{ error "no pin on {clock}" }}
make_net {clock}_root
make_instance {clock}_buffer {CLOCK_BUFFER}
foreach pin $sinks {{
    disconnect_pin {clock} $pin
    connect_pin {clock}_root $pin
}}
connect_pin {clock} {clock}_buffer/A
connect_pin {clock}_root {clock}_buffer/X
puts "clock pins: [llength $sinks]"

# estimate the wires
foreach net [get_nets *] {{
    set loads [llength [get_pins -of_objects $net -filter "direction == input"]]
    set_load [expr {{{WIRE_PER_LOAD_PF} * $loads}}] $net
}}

create_clock -name {clock} -period {CLOCK_PERIOD_NS} [get_ports {clock}]
read_vcd -scope {scope} {vcd}
report_power -digits 6
"""
    (folder / "power.tcl").write_text(script)
    text = run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "power")
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        raise MeasureError(f"OpenSTA reported an error; see {folder / 'power.log'}")
    clock_pins = re.search(r"clock pins: (\d+)", text)
    if not clock_pins:
        raise MeasureError("OpenSTA did not count the clock pins")
    groups, annotated = parse_report(text)
    return groups, annotated, int(clock_pins.group(1))


def logic_power(folder, corner):
    # Synthesise the logic, run it in lock and return its figures.
    folder.mkdir(parents=True, exist_ok=True)
    liberty = corner_library(corner)
    measure.progress(f"logic_power: synthesising {TOP} onto {CELLS}")
    netlist = synthesise(folder, rtl_sources())
    cells, flops, gates = count_cells(netlist)
    measure.progress(f"logic_power: {cells} cells, {flops} flops, {gates} clock gates; running it in lock")
    vcd = simulate(folder, [netlist], ROOT / "benches" / "logic_power_tb.sv", "logic_power_tb",
                   "logic_power_tb: locked through")
    groups, annotated, clock_pins = analyse(folder, liberty, netlist, vcd, "logic_power_tb/dut")
    measure.progress(f"logic_power: {liberty.name}, {annotated} pins annotated, "
                     f"{clock_pins} pins on clk_div, {groups['Total']['total'] * 1e3:.4f} mW")
    return [
        ("logic_power_mw", groups["Total"]["total"] * 1e3),
        ("logic_clock_mw", groups["Clock"]["total"] * 1e3),
        ("logic_sequential_mw", groups["Sequential"]["total"] * 1e3),
        ("logic_cells", cells),
        ("logic_flops", flops),
        ("logic_clock_gates", gates),
        ("logic_clock_pins", clock_pins),
    ]


def main():
    parser = argparse.ArgumentParser(description="logic power in lock at 500 MHz")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "logic_power")
    arguments = parser.parse_args()
    measure.report(logic_power(arguments.folder, arguments.corner))


if __name__ == "__main__":
    measure.run("logic_power", main)
