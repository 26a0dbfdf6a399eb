# Corner header tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import corner_header  # noqa: E402
from corner_header import CornerError  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIMITS = ROOT / "signoff" / "llatik.limits.toml"


def corner_lines(name):
    corners = corner_header.read_corners(LIMITS)
    return corner_header.header(corners[name], PDK_ROOT).splitlines()


def model_files(lines):
    return [line.split("/combined/")[1] for line in lines if "/combined/" in line]


def test_typical_header():
    print("corner header: tt")
    lines = corner_lines("tt")
    files = model_files(lines)
    assert lines[0] == "* tt"
    assert "continuous/parameters_fet_tt.spice" in files
    assert "continuous/parameters_res_nom.spice" in files
    assert "rescap/res_typical__cap_typical.spice" in files
    assert ".temp 25" in lines
    assert ".param vdd=1.8" in lines


def test_crossings_put_passives_opposite():
    print("corner header: ss_cold and ff_hot")
    cold = model_files(corner_lines("ss_cold"))
    hot = model_files(corner_lines("ff_hot"))
    assert "continuous/parameters_fet_ss.spice" in cold
    assert "rescap/res_low__cap_low.spice" in cold
    assert "continuous/parameters_fet_ff.spice" in hot
    assert "rescap/res_high__cap_high.spice" in hot
    assert ".temp -55" in corner_lines("ss_cold")
    assert ".temp 125" in corner_lines("ff_hot")
    assert ".param vdd=1.71" in corner_lines("ff_hot")


def test_fast_cold_supply_is_high():
    print("corner header: ff_cold against ff_hot")
    assert ".param vdd=1.89" in corner_lines("ff_cold")
    assert ".param vdd=1.89" not in corner_lines("ff_hot")


def test_unknown_corner_fails():
    print("corner header: unknown corner name")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "corner_header.py"), "nokit"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unknown_process_fails():
    print("corner header: process nokit")
    corners = corner_header.read_corners(CASES / "corners_garbled.toml")
    with pytest.raises(CornerError):
        corner_header.header(corners["odd"], PDK_ROOT)


def test_missing_limits_fail():
    print("corner header: missing limits file")
    with pytest.raises(CornerError):
        corner_header.read_corners(CASES / "no_such_limits.toml")


def test_missing_kit_fails():
    print("corner header: kit root without models")
    corners = corner_header.read_corners(LIMITS)
    with pytest.raises(CornerError):
        corner_header.header(corners["tt"], str(CASES))


def test_garbled_limits_fail():
    print("corner header: limits file that is not TOML")
    with pytest.raises(CornerError):
        corner_header.read_corners(CASES / "strikes_garbled.txt")
