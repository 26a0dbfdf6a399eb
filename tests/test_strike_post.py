# Strike figure tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import strike_post  # noqa: E402
from measure import MeasureError  # noqa: E402

from waves import PS, RAMP, T, VDD  # noqa: E402

LEVEL = VDD / 2
NS = 1e-9
STOP = 150 * NS
STRIKES = [60.3 * NS, 100.3 * NS]
BASES = [30, 50]


import waves  # noqa: E402
from waves import level, ramps, steps  # noqa: E402


def clock(delay=0.0, high=0.5):
    return waves.clock(STOP, delay, high)


def write_wr(path, signals):
    waves.write_wr(path, STOP, signals)


FIRST = {"removed": [1], "runts": [], "wide": 4, "duty": 0.45, "step": 0.01, "gap": 400 * PS, "held": 8 * NS}
SECOND = {"removed": [], "runts": [1, 4], "wide": 6, "duty": 0.55, "step": -0.03, "gap": 150 * PS, "held": 10 * NS}


def strike_run(folder, windows, start_error_ps=12.0, final_error_ps=0.0, drop=None, ph0_delay=0.0, ph0_step=0.0,
               **levels):
    ref = clock()
    ph0 = [(rise + ph0_step, fall + ph0_step) if rise > STRIKES[0] + 2 * NS else (rise, fall)
           for rise, fall in clock(ph0_delay)]
    removed, runts, tb8_removed, moves = [], [], [], []
    for base, window in zip(BASES, windows):
        rise = ph0[base + window["wide"]][0]
        ph0[base + window["wide"]] = (rise, rise + window["duty"] * T)
        removed += [base + cycle for cycle in window["removed"]]
        runts += [(ph0[base + cycle][0] + 0.6 * T, ph0[base + cycle][0] + 0.9 * T) for cycle in window["runts"]]

        # tb8 runs 100 ps ahead of ref and loses its pulse of cycle 1
        gap = ref[base + 1][0] - 100 * PS
        tb8_removed.append(base + 1)
        moves.append((gap - window["gap"], gap + window["held"]))
    ph0 = [pulse for n, pulse in enumerate(ph0) if n not in removed] + runts
    tb8 = [(rise - 100 * PS, fall - 100 * PS) for n, (rise, fall) in enumerate(ref) if n not in tb8_removed]

    # fb is off by start_error_ps over the first comparisons after start, and by
    # final_error_ps at the end of window 1
    def shifted(rise, fall):
        if rise < 59 * NS:
            offset = start_error_ps
        elif 80 * NS < rise < 99 * NS:
            offset = final_error_ps
        else:
            offset = 0.0
        return rise + offset * PS, fall + offset * PS

    signals = {
        "ref": ramps(ref), "fb": ramps([shifted(*pulse) for pulse in ref]), "ph0": ramps(ph0),
        "vctrl": steps(0.9, [(STRIKES[0] + 1 * NS, 0.9 + windows[0]["step"]), (STRIKES[0] + 5 * NS, 0.9),
                             (STRIKES[1] + 1 * NS, 0.9 + windows[1]["step"]), (STRIKES[1] + 5 * NS, 0.9)]),
        "sel": ramps(moves), "sel_enable": ramps([(45 * NS, 200 * NS)]), "hold": level(0.0),
        "preset": levels.get("preset", level(0.0)),
        "freeze": levels.get("freeze", ramps([(1 * NS, 3 * NS)])),
        "miss": levels.get("miss", ramps([(70 * NS, 72 * NS)])),
        "tb8": ramps(tb8), "start": ramps([(40.5 * NS, 200 * NS)]),
    }
    if drop:
        del signals[drop]
    write_wr(folder / "strike.wr", signals)
    (folder / "strikes.txt").write_text("".join(f"{time:.6e}\n" for time in STRIKES))


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "strike_post.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# figures of a good run

@pytest.mark.parametrize("order", ["worse_second", "worse_first"])
def test_worst_window_in_both_orders(tmp_path, order):
    windows = [FIRST, SECOND] if order == "worse_second" else [SECOND, FIRST]
    strike_run(tmp_path, windows)
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr

    # expect the worst of both windows whichever comes first
    assert figures["missed"] == 2
    assert figures["duty_min_pct"] == pytest.approx(45, abs=0.1)
    assert figures["duty_max_pct"] == pytest.approx(55, abs=0.1)
    assert figures["vctrl_step_mv"] == pytest.approx(30, abs=0.1)
    assert figures["pulse_min_pct"] == pytest.approx(30, abs=0.1)
    assert figures["gap_margin_ps"] == pytest.approx(150, abs=1)
    assert figures["gap_windows"] == 2
    assert figures["undetected_gaps"] == 0
    assert figures["switchovers"] == 4
    assert figures["unsettled_windows"] == 0

    # the selector returns 10 ns after the 100 ps early gap, 0.3 ns after a strike's period
    assert figures["recovery_max_ns"] == pytest.approx(13.7, abs=0.01)

    # check each window against its own contents
    for k, window in enumerate(windows, start=1):
        assert figures[f"missed_{k}"] == len(window["removed"]) + len(window["runts"])
        assert figures[f"duty_min_{k}"] == pytest.approx(min(50, window["duty"] * 100), abs=0.1)
        assert figures[f"duty_max_{k}"] == pytest.approx(max(50, window["duty"] * 100), abs=0.1)


@pytest.mark.parametrize("delay, step", [(0.3 * T, 0.0), (0.6 * T, 0.0), (0.3 * T, 0.3 * T), (0.3 * T, -0.3 * T)])
def test_missed_follows_the_lock_offset(tmp_path, delay, step):
    # a step in window 1 counts nothing when the slots follow ph0's lock offset
    strike_run(tmp_path, [FIRST, SECOND], ph0_delay=delay, ph0_step=step)
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["missed_1"] == 1
    assert figures["missed_2"] == 2
    assert figures["missed"] == 2


def test_start_error_sign_and_search_signals(tmp_path):
    strike_run(tmp_path, [FIRST, SECOND], start_error_ps=-23.0)
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["start_error_ps"] == pytest.approx(-23, abs=0.5)
    assert figures["strike_error_max_ps"] == pytest.approx(0, abs=0.5)

    # freeze before the windows is left out, ref_miss inside them is read
    assert figures["freeze_max_v"] == pytest.approx(0, abs=1e-6)
    assert figures["ref_miss_max_v"] == pytest.approx(VDD)
    assert figures["preset_max_v"] == pytest.approx(0, abs=1e-6)
    assert figures["sel_enable_at_strike_1"] == 1


# runs that must fail

def test_slow_recovery_prints_and_fails(tmp_path):
    strike_run(tmp_path, [FIRST, SECOND], final_error_ps=60)
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "window 1: phase error 60.0 ps" in result.stderr
    assert figures["unsettled_windows"] == 1


def test_selector_left_on_the_reference_fails(tmp_path):
    strike_run(tmp_path, [dict(FIRST, held=37 * NS), SECOND])
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "window 1: the selector still passes the reference" in result.stderr
    assert "window 2: the selector" not in result.stderr
    assert figures["unsettled_windows"] == 1
    assert "recovery_max_ns" not in figures


def test_recovery_at_49_ps_passes(tmp_path):
    strike_run(tmp_path, [FIRST, SECOND], final_error_ps=49)
    result, _ = post(tmp_path)
    assert result.returncode == 0, result.stderr


def test_start_away_from_lock_fails(tmp_path):
    strike_run(tmp_path, [FIRST, SECOND], start_error_ps=60)
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "started 60.0 ps from lock" in result.stderr


def test_preset_in_a_window_fails(tmp_path):
    strike_run(tmp_path, [FIRST, SECOND], preset=ramps([(110 * NS, 112 * NS)]))
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "preset or freeze rose" in result.stderr
    assert figures["preset_max_v"] == pytest.approx(VDD)


def test_missing_column_fails(tmp_path):
    strike_run(tmp_path, [FIRST, SECOND], drop="tb8")
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "no column named tb8" in result.stderr
    assert figures == {}


def test_start_never_rising_fails(tmp_path):
    strike_run(tmp_path, [FIRST, SECOND], drop="start")
    with open(tmp_path / "strike.wr") as file:
        header = file.readline()
        rows = file.read()
    (tmp_path / "strike.wr").write_text(header.rstrip() + " start\n"
                                        + "".join(row + " 0\n" for row in rows.splitlines()))
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "start never rises" in result.stderr
    assert figures == {}


# gap arrival at the selector input

def tb8_wave(pulses):
    times, values = ramps(pulses)
    grid = np.linspace(0, STOP, 60001)
    return grid, np.interp(grid, times, values)


def test_gap_removed_edge_known_answer():
    pulses = [pulse for n, pulse in enumerate(clock(0.3 * T)) if n != 20]
    time, values = tb8_wave(pulses)
    found = strike_post.first_disturbance(time, values, LEVEL, 40.1 * NS, 60 * NS, T)
    assert found == pytest.approx(21 * T + 0.3 * T, abs=1 * PS)


def test_gap_moved_edge_and_added_pulse():
    pulses = clock(0.3 * T)
    moved = [(rise + 0.3 * T, fall) if n == 21 else (rise, fall) for n, (rise, fall) in enumerate(pulses)]
    time, values = tb8_wave(moved)
    found = strike_post.first_disturbance(time, values, LEVEL, 40.1 * NS, 60 * NS, T)
    assert found == pytest.approx(22 * T + 0.3 * T, abs=1 * PS)

    added = pulses + [(43.9 * NS, 44.1 * NS)]
    time, values = tb8_wave(added)
    found = strike_post.first_disturbance(time, values, LEVEL, 40.1 * NS, 60 * NS, T)
    assert found == pytest.approx(43.9 * NS, abs=1 * PS)


def test_no_gap_and_small_shift_give_none():
    pulses = clock(0.3 * T)
    shifted = [(rise + 0.05 * T, fall + 0.05 * T) if rise > 45 * NS else (rise, fall) for rise, fall in pulses]
    for case in (pulses, shifted):
        time, values = tb8_wave(case)
        assert strike_post.first_disturbance(time, values, LEVEL, 40.1 * NS, 60 * NS, T) is None


def test_gap_without_a_period_before_fails():
    time, values = tb8_wave(clock(0.3 * T))
    with pytest.raises(MeasureError, match="no whole period before"):
        strike_post.first_disturbance(time, values, LEVEL, 0.5 * NS, 10 * NS, T)


def test_gap_follows_the_line_own_period():
    # a line 60 ps slow a period, struck 1 ps after a rising edge, shows no gap
    pulses = clock(0.3 * T)
    slow = [(0.3 * T + n * 2.06 * NS, 0.3 * T + n * 2.06 * NS + T / 2) for n in range(1, 70)]
    time, values = tb8_wave(slow)
    strike = slow[20][0] + 1 * PS
    assert strike_post.first_disturbance(time, values, LEVEL, strike, strike + 20 * NS, T) is None

    # a pulse lost two periods later is found at its place
    lost = [pulse for n, pulse in enumerate(slow) if n != 22]
    time, values = tb8_wave(lost)
    found = strike_post.first_disturbance(time, values, LEVEL, strike, strike + 20 * NS, T)
    assert found == pytest.approx(slow[22][0], abs=1 * PS)
    assert len(pulses) > 22


def test_gap_with_a_line_far_off_the_period_fails():
    wide = [(n * 3 * NS, n * 3 * NS + 1.5 * NS) for n in range(1, 40)]
    time, values = tb8_wave(wide)
    with pytest.raises(MeasureError, match="tb8 runs at 3.000 ns"):
        strike_post.first_disturbance(time, values, LEVEL, 40.1 * NS, 60 * NS, T)


def test_recovery_known_answer():
    fb = np.arange(1, 21) * T
    errors = np.array([0, 0, 0, 80, 20, 60, 30, 10, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]) * PS
    on_reference = np.zeros(20, dtype=bool)
    on_reference[8:11] = True
    # last bad edge is the one at 22 ns (on the reference), so the 24 ns edge starts the recovery
    assert strike_post.recovery(fb, errors, on_reference, 7 * NS, 41 * NS) == pytest.approx(17 * NS)
    assert strike_post.recovery(fb, errors, ~on_reference, 7 * NS, 41 * NS) is None
    assert strike_post.recovery(fb, -errors, np.zeros(20, dtype=bool), 7 * NS, 41 * NS) == pytest.approx(7 * NS)
