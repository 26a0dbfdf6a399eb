# Logic power tests

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic_power  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
FREQUENCY = 62.5e6

# dfrtp_1 clock pin in the tt Liberty, and the clock energy of a flop
CLOCK_PIN_PF = 0.001788
FLOP_CLOCK_JOULES = 40e-15

REPORT = """clock pins: 26
Annotated 3892 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.444469e-05 0.000000e+00 2.633136e-09 6.444733e-05  69.4%
Combinational        0.000000e+00 0.000000e+00 1.966332e-09 1.966332e-09   0.0%
Clock                7.601082e-06 2.087289e-05 1.835575e-11 2.847399e-05  30.6%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                7.204578e-05 2.087289e-05 4.617822e-09 9.292328e-05 100.0%
"""


def need_tools():
    # a missing tool fails the test, never skips it
    for tool in ("yosys", "iverilog", "vvp", "sta"):
        assert shutil.which(tool), f"{tool} is not on the PATH"


# report reading

def test_report_groups_are_read():
    groups, annotated = logic_power.parse_report(REPORT)
    assert annotated == 3892
    assert groups["Total"]["total"] == pytest.approx(9.292328e-05)
    assert groups["Clock"]["switching"] == pytest.approx(2.087289e-05)
    assert groups["Sequential"]["internal"] == pytest.approx(6.444469e-05)


@pytest.mark.parametrize("change", [
    ("Total                7.204578e-05", "Totals               7.204578e-05"),
    ("Annotated 3892 pin activities.", ""),
    ("Annotated 3892", "Annotated 0"),
    ("9.292328e-05 100.0%", "1.858466e-04 100.0%"),
    ("2.087289e-05 1.835575e-11", "2.087289e-05 x.835575e-11"),
    ("Clock                7.601082e-06", "Clock               -7.601082e-06"),
])
def test_garbled_report_fails(change):
    print(f"report with {change[0]!r} changed to {change[1]!r}")
    with pytest.raises(MeasureError):
        logic_power.parse_report(REPORT.replace(*change))


def test_corner_without_a_library_fails():
    with pytest.raises(MeasureError):
        logic_power.corner_library("ss_cold")


def test_unmapped_cell_fails(tmp_path):
    netlist = tmp_path / "partial.v"
    netlist.write_text("module partial(input clk, input d, output q);\n"
                       "  sky130_fd_sc_hd__dfxtp_1 first (.CLK(clk), .D(d), .Q(n));\n"
                       "  \\$_DFF_P_  second (.C(clk), .D(n), .Q(q));\n"
                       "endmodule\n")
    with pytest.raises(MeasureError):
        logic_power.count_cells(netlist)


# known answers on sixteen flops

@pytest.fixture(scope="module")
def flops(tmp_path_factory):
    need_tools()
    folder = tmp_path_factory.mktemp("power_flops")
    plain = logic_power.synthesise(folder, [CASES / "power_flops.sv"], "power_flops")
    gated = logic_power.synthesise(folder, [CASES / "power_flops.sv", ROOT / "rtl" / "clock_gate.sv"],
                                   "power_flops_gated")
    vcd = logic_power.simulate(folder, [plain, gated], CASES / "power_flops_tb.sv", "power_flops_tb",
                               "power_flops_tb: done")
    library = logic_power.corner_library("tt")
    results = {}
    for name, netlist, scope in (("plain", plain, "power_flops_tb/dut"), ("gated", gated, "power_flops_tb/gated")):
        top = netlist.stem
        groups, annotated, pins = logic_power.analyse(folder, library, netlist, vcd, scope, top)
        results[name] = (logic_power.count_cells(netlist), groups, pins)
    return results


def test_free_flops_draw_their_clock_energy(flops):
    (cells, count, gates), groups, pins = flops["plain"]
    print(f"16 flops: {groups['Sequential']['total'] * 1e6:.2f} uW in the flops, "
          f"{groups['Clock']['switching'] * 1e6:.2f} uW on the clock net")
    assert (count, gates, pins) == (16, 0, 16)
    assert groups["Sequential"]["total"] == pytest.approx(16 * FLOP_CLOCK_JOULES * FREQUENCY, rel=0.3)
    charge = 16 * (CLOCK_PIN_PF + logic_power.WIRE_PER_LOAD_PF) * 1e-12
    assert groups["Clock"]["switching"] == pytest.approx(charge * VDD ** 2 * FREQUENCY, rel=0.1)


def test_gated_flops_draw_almost_nothing(flops):
    (cells, count, gates), groups, pins = flops["gated"]
    plain = flops["plain"][1]
    print(f"16 gated flops: {groups['Sequential']['total'] * 1e6:.3f} uW in the flops, "
          f"{groups['Total']['total'] * 1e6:.2f} uW in all")
    assert (count, gates, pins) == (16, 1, 1)
    assert groups["Sequential"]["total"] < 0.02 * plain["Sequential"]["total"]
    assert groups["Total"]["total"] < 0.25 * plain["Total"]["total"]


def test_testbench_without_its_done_line_fails(tmp_path):
    need_tools()
    netlist = logic_power.synthesise(tmp_path, [CASES / "power_flops.sv"], "power_flops")
    gated = logic_power.synthesise(tmp_path, [CASES / "power_flops.sv", ROOT / "rtl" / "clock_gate.sv"],
                                   "power_flops_gated")
    with pytest.raises(MeasureError):
        logic_power.simulate(tmp_path, [netlist, gated], CASES / "power_flops_tb.sv", "power_flops_tb",
                             "power_flops_tb: never printed")


def test_missing_netlist_fails(tmp_path):
    need_tools()
    with pytest.raises(MeasureError):
        logic_power.simulate(tmp_path, [tmp_path / "absent.v"], CASES / "power_flops_tb.sv", "power_flops_tb",
                             "power_flops_tb: done")
