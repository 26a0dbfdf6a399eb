# Strike plan and deck tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lock_search  # noqa: E402
import strike_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
T = 2e-9


def test_spacing_and_run_length_known_answer(monkeypatch):
    monkeypatch.setitem(strike_bench.WINDOW_PERIODS, "strike_filter", 13)
    assert strike_bench.spacing("strike_filter", T) == pytest.approx(26 * NS)
    assert strike_bench.spacing("strike_filter", 1.5625 * NS) == pytest.approx(20.3125 * NS)

    # four windows of 26 ns after the first strike, and the last window's margin
    monkeypatch.setattr(strike_bench, "FIRST_NS", 50)
    monkeypatch.setattr(strike_bench, "LAST_WINDOW_NS", 4)
    monkeypatch.setattr(strike_bench, "STOP_NS", 250)
    assert strike_bench.run_ns("strike_filter", T) == 158
    assert strike_bench.run_ns("strike_filter", 1.5625 * NS) == 136


def test_run_past_the_limit_fails(monkeypatch):
    monkeypatch.setattr(strike_bench, "FIRST_NS", 142)
    monkeypatch.setattr(strike_bench, "LAST_WINDOW_NS", 4)
    monkeypatch.setattr(strike_bench, "STOP_NS", 250)
    monkeypatch.setitem(strike_bench.WINDOW_PERIODS, "strike_filter", 14)
    with pytest.raises(MeasureError, match="strike_filter needs 258 ns"):
        strike_bench.run_ns("strike_filter", T)


def test_strike_times_known_answer(monkeypatch):
    plan = [("tap6", "down", "tap6", 1 / 8), ("tap6", "up", "tap6", 5 / 8), ("pbias", "up", "pfd_ref", -0.02)]
    monkeypatch.setitem(strike_bench.BENCHES, "strike_test", plan)
    monkeypatch.setitem(strike_bench.WINDOW_PERIODS, "strike_test", 7)
    rises = {"tap6": 0.9 * NS, "pfd_ref": 1.7 * NS}
    times = strike_bench.strike_times("strike_test", rises, T)
    first = strike_bench.FIRST_NS * NS
    assert times[0] == pytest.approx(first + 1.15 * NS)
    assert times[1] == pytest.approx(first + 14 * NS + 0.15 * NS)
    assert times[2] == pytest.approx(first + 28 * NS + 1.66 * NS)

    # each strike sits at its planned phase of its own timing node
    for moment, (_, _, timing, share) in zip(times, plan):
        offset = np.mod(moment - rises[timing] - share * T + T / 2, T) - T / 2
        assert offset == pytest.approx(0, abs=1e-15)


def test_strike_times_need_the_timing_node(monkeypatch):
    monkeypatch.setitem(strike_bench.BENCHES, "strike_test", [("tap6", "down", "tap6", 1 / 8)])
    monkeypatch.setitem(strike_bench.WINDOW_PERIODS, "strike_test", 6)
    with pytest.raises(MeasureError, match="no rising edge of tap6"):
        strike_bench.strike_times("strike_test", {"pfd_ref": 0.0}, T)


def test_every_plan_has_a_window_and_names_known_nodes():
    assert set(strike_bench.WINDOW_PERIODS) == set(strike_bench.BENCHES)
    for name, plan in strike_bench.BENCHES.items():
        rises = {"pfd_ref": 1.7 * NS, **{timing: 0.3 * NS for _, _, timing, _ in plan}}
        times = strike_bench.strike_times(name, rises, T)
        assert np.all(np.diff(times) > 4 * T), name
        for node, direction, timing, _ in plan:
            assert node in strike_bench.NODES and direction in ("up", "down"), name
            assert timing == "pfd_ref" or timing in strike_bench.NODES, name


def test_strike_lines_polarity():
    plan = [("tap6", "down", "tap6", 0.1), ("vctrl", "up", "pfd_ref", 0.2)]
    lines = strike_bench.strike_lines(plan, [150 * NS, 170 * NS]).splitlines()
    assert lines[1] == "istrike1 xdut.tap6 0 exp(0 {amplitude} 1.5e-07 10p 1.5e-07 200p)"
    assert lines[2] == "istrike2 0 xdut.vctrl exp(0 {amplitude} 1.7e-07 10p 1.7e-07 200p)"


def test_line_search_names_and_phases():
    plan = strike_bench.BENCHES["strike_early"]
    assert strike_bench.line_nodes(plan) == ["tap6", "xline.x1.mid"]
    phases = {"pfd_ref": 1.0 * NS, "tap6": 0.2 * NS, "xline.x1.mid": 0.4 * NS}
    assert strike_bench.phases_by_timing(plan, phases) == {
        "pfd_ref": 1.0 * NS, "tap6": 0.2 * NS, "stage1": 0.4 * NS}
    assert "stage1" not in strike_bench.phases_by_timing(plan, {"pfd_ref": 1.0 * NS})


def test_deck_takes_period_strikes_and_length(monkeypatch):
    monkeypatch.setattr(lock_search, "includes", lambda: "* includes")
    template = (ROOT / "benches" / "strike_loop.sp").read_text()
    strikes = strike_bench.strike_lines([("tap8", "down", "tap8", -0.02)], [151 * NS])
    deck = strike_bench.deck(template, 0.8123, 3, 1.5625 * NS, strikes, 187)
    assert ".param period=1.5625e-09" in deck
    assert ".param vctrl_start=0.81230" in deck
    assert ".param strap1=1" in deck and ".param strap0=1" in deck
    assert "istrike1 xdut.tap8 0 exp(0 {amplitude} 1.51e-07 10p 1.51e-07 200p)" in deck
    assert ".tran 10p 187n 0 40p" in deck
    assert "$ROOT" not in deck and ".include blocks/" not in deck

    # the recovery nodes follow the figures' waveforms
    lines = deck.splitlines()
    written = lines.index(next(line for line in lines if line.startswith("wrdata strike.wr ")))
    assert lines[written + 1].startswith("wrdata strike_nodes.wr v(xdut.tap8) v(xdut.step) v(hold)")
    assert ".save v(xdut.tap8) v(xdut.step) v(hold)" in deck


def test_deck_without_its_waveform_line_fails(monkeypatch):
    monkeypatch.setattr(lock_search, "includes", lambda: "* includes")
    template = (ROOT / "benches" / "strike_loop.sp").read_text().replace("wrdata strike.wr", "wrdata other.wr")
    with pytest.raises(MeasureError, match="no single 'wrdata strike.wr' line"):
        strike_bench.deck(template, 0.8123, 3, T, "* strikes", 187)


def test_unknown_bench_name_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "strike_bench.py"), "strike_nowhere"],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "give one bench name of strike_early" in result.stderr
    assert result.stdout == ""
