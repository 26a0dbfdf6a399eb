# Line gate design deck tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "design"))
sys.path.insert(0, str(ROOT / "tests"))

import line_gate  # noqa: E402
import waves  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12
T = 2 * NS
STOP = 100 * NS
OPEN_CURRENT = 20e-6
CLOSED_CURRENT = 5e-6


def sampled(signals):
    grid = np.unique(np.concatenate([[0.0, STOP]] + [times for times, _ in signals.values()]))
    wave = {"time": grid}
    for name, (times, values) in signals.items():
        wave[name] = np.interp(grid, times, values)
    return wave


def gate_run(changes, delay=300 * PS, cut=None):
    # Reference pulses from 2 ns, start toggling at changes, the retimed start
    # following delay after the second reference fall, and the gate passing
    # every pulse that begins while the retimed start is high.
    ref = waves.clock(STOP)
    falls = np.array([fall for _, fall in ref])
    retimed_changes = [falls[np.searchsorted(falls, moment) + 1] + delay for moment in changes]
    open_spans = list(zip(retimed_changes[0::2], retimed_changes[1::2]))
    passed = [(rise, fall) for rise, fall in ref if any(begin < rise < end for begin, end in open_spans)]
    if cut is not None:
        rise, fall = passed[cut]
        passed[cut] = (rise, rise + 0.6 * (fall - rise))
    current = []
    for begin, end in open_spans:
        current += [(begin, OPEN_CURRENT), (end, CLOSED_CURRENT)]
    return sampled({
        "igate": waves.steps(CLOSED_CURRENT, current),
        "ref": waves.ramps(ref),
        "start": waves.ramps(list(zip(changes[0::2], changes[1::2]))),
        "start_retimed": waves.ramps(open_spans),
        "line_in": waves.ramps(passed),
    })


def test_known_margin_and_latency():
    print("start at 10.4 and 40.4 ns, retimed 300 ps after the second fall")
    figures = line_gate.judge(gate_run([10.4 * NS, 40.4 * NS]), T, waves.VDD)
    assert figures["cut"] == 0
    assert figures["passed"] == 15
    assert figures["change_after_fall_max_ps"] == pytest.approx(300, abs=1)
    assert figures["low_half_margin_ps"] == pytest.approx(700, abs=1)
    # 10.4 ns to 13.3 ns is 1.45 periods
    assert figures["latency_max_periods"] == pytest.approx(1.45, abs=0.01)
    assert figures["power_open_uw"] == pytest.approx(36, abs=0.1)
    assert figures["power_closed_uw"] == pytest.approx(9, abs=0.1)


def test_later_change_sets_the_margin():
    print("a change 900 ps after the fall leaves 100 ps")
    figures = line_gate.judge(gate_run([10.4 * NS, 40.4 * NS], delay=900 * PS), T, waves.VDD)
    assert figures["low_half_margin_ps"] == pytest.approx(100, abs=1)


def test_cut_pulse_is_counted():
    print("one passed pulse cut to 60 %")
    figures = line_gate.judge(gate_run([10.4 * NS, 40.4 * NS], cut=3), T, waves.VDD)
    assert figures["cut"] == 1
    assert figures["width_min_ps"] == pytest.approx(600, abs=1)


def test_missing_retimed_change_fails():
    print("start changes twice, its retimed copy once")
    wave = gate_run([10.4 * NS, 40.4 * NS])
    wave["start_retimed"] = np.where(wave["time"] > 13 * NS, waves.VDD, 0.0)
    with pytest.raises(MeasureError):
        line_gate.judge(wave, T, waves.VDD)


def test_closed_gate_fails():
    print("no pulse passed")
    wave = gate_run([10.4 * NS, 40.4 * NS])
    wave["line_in"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        line_gate.judge(wave, T, waves.VDD)


def test_one_flop_variant_drops_the_second_flop():
    text = line_gate.one_flop_variant(line_gate.GATE.read_text())
    assert "xretime" not in text
    assert "start_sampled" not in text
    assert ".subckt line_gate_one_flop " in text


def test_one_flop_variant_fails_on_another_block():
    with pytest.raises(MeasureError):
        line_gate.one_flop_variant(".subckt line_gate ref start line_in start_retimed vdd vss\n.ends line_gate\n")
