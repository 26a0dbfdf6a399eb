#!/usr/bin/env python3
# Corner header for the design decks

import argparse
import os
import sys
import tomllib

LIMITS = "signoff/llatik.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PARAMETER_LEVELS = {"nominal": "nom", "low": "low", "high": "high"}
RESCAP_LEVELS = {"nominal": "typical", "low": "low", "high": "high"}


class CornerError(Exception):
    pass


def read_corners(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the corners from {path}: {error}") from error
    corners = {}
    for corner in limits.get("corner", []):
        corners[corner["name"]] = corner
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


def header(corner, pdk_root):
    name = corner["name"]
    process = corner.get("process")
    if process not in PROCESSES:
        raise CornerError(f"corner {name}: unknown process {process!r}")
    res = corner.get("res", "nominal")
    cap = corner.get("cap", "nominal")
    if res not in PARAMETER_LEVELS or cap not in PARAMETER_LEVELS:
        raise CornerError(f"corner {name}: unknown res or cap level {res!r}, {cap!r}")
    try:
        vdd = float(corner["vdd"])
        temp = float(corner["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"corner {name}: vdd or temp missing or not a number") from error

    combined = f"{pdk_root}/sky130A/libs.tech/combined"
    rescap = f"res_{RESCAP_LEVELS[res]}__cap_{RESCAP_LEVELS[cap]}"
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{PARAMETER_LEVELS[res]}.spice",
        f"continuous/parameters_cap_{PARAMETER_LEVELS[cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    for include in includes:
        if not os.path.isfile(f"{combined}/{include}"):
            raise CornerError(f"corner {name}: {combined}/{include} is missing")
    cells = f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not os.path.isfile(cells):
        raise CornerError(f"{cells} is missing")

    lines = [f"* {name}"]
    for switch in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                   "process_mc_factor=1", "mismatch_factor=1"):
        lines.append(f".param {switch}")
    lines += [f".include {combined}/{include}" for include in includes]
    lines.append(f".include {cells}")
    lines.append(".option seed=1 klu")
    lines.append(f".temp {temp:g}")
    lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--limits", default=LIMITS)
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise CornerError("PDK_ROOT is not set")
        corners = read_corners(arguments.limits)
        if arguments.corner not in corners:
            known = ", ".join(corners)
            raise CornerError(f"no corner {arguments.corner} in {arguments.limits} (known: {known})")
        sys.stdout.write(header(corners[arguments.corner], pdk_root))
    except CornerError as error:
        print(f"corner_header: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
