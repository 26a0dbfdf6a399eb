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


def test_spacing_is_whole_periods():
    assert strike_bench.spacing(8, T) == pytest.approx(12 * NS)
    assert strike_bench.spacing(8, 1.5625 * NS) == pytest.approx(12.5 * NS)
    assert strike_bench.spacing(4, T) == pytest.approx(26 * NS)


def test_strike_times_known_answer():
    plan = [("tap6", "down", "tap6", 1 / 8), ("tap6", "up", "tap6", 5 / 8), ("pbias", "up", "pfd_ref", -0.02)]
    rises = {"tap6": 0.9 * NS, "pfd_ref": 1.7 * NS}
    times = strike_bench.strike_times(plan, rises, T)
    step = strike_bench.spacing(3, T)
    first = strike_bench.FIRST_NS * NS
    assert times[0] == pytest.approx(first + 1.15 * NS)
    assert times[1] == pytest.approx(first + step + 0.15 * NS)
    assert times[2] == pytest.approx(first + 2 * step + 1.66 * NS)

    # each strike sits at its planned phase of its own timing node
    for moment, (_, _, timing, share) in zip(times, plan):
        offset = np.mod(moment - rises[timing] - share * T + T / 2, T) - T / 2
        assert offset == pytest.approx(0, abs=1e-15)


def test_strike_times_need_the_timing_node():
    with pytest.raises(MeasureError, match="no rising edge of tap6"):
        strike_bench.strike_times([("tap6", "down", "tap6", 1 / 8)], {"pfd_ref": 0.0}, T)


def test_every_plan_fits_the_run_and_names_known_nodes():
    for name, plan in strike_bench.BENCHES.items():
        rises = {"pfd_ref": 1.7 * NS, **{timing: 0.3 * NS for _, _, timing, _ in plan}}
        times = strike_bench.strike_times(plan, rises, T)
        assert np.all(np.diff(times) > 5 * T), name
        assert times[-1] < (strike_bench.STOP_NS - 10) * NS, name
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
    deck = strike_bench.deck(template, 0.8123, 3, 1.5625 * NS, strikes)
    assert ".param period=1.5625e-09" in deck
    assert ".param vctrl_start=0.81230" in deck
    assert ".param strap1=1" in deck and ".param strap0=1" in deck
    assert "istrike1 xdut.tap8 0 exp(0 {amplitude} 1.51e-07 10p 1.51e-07 200p)" in deck
    assert f".tran 10p {strike_bench.STOP_NS}n 0 40p" in deck
    assert strike_bench.STOP_NS <= 250
    assert "$ROOT" not in deck and ".include blocks/" not in deck


def test_unknown_bench_name_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "strike_bench.py"), "strike_nowhere"],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "give one bench name of strike_early" in result.stderr
    assert result.stdout == ""
