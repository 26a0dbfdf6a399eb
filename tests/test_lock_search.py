# Lock search and loop bench tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import lock_search  # noqa: E402
import loop_bench  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
T = 2e-9
VDD = 1.8
LEVELS = [share * VDD for share in lock_search.THRESHOLDS]


# band choice, errors at v_low, s_low, s_high and v_high

def test_band_inside_search_thresholds():
    errors = {0: [-100 * PS] * 4, 1: [300 * PS, 100 * PS, -100 * PS, -300 * PS],
              2: [900 * PS] * 4, 3: [1500 * PS] * 4}
    assert lock_search.choose_band(errors)[0] == 1


def test_band_early_at_slow_clamp_moves_on():
    errors = {0: [-10 * PS, -50 * PS, -80 * PS, -90 * PS], 1: [-5 * PS] * 4,
              2: [200 * PS, 50 * PS, -50 * PS, -200 * PS], 3: [800 * PS] * 4}
    assert lock_search.choose_band(errors)[0] == 2


def test_fast_side_lock_tries_next_band_and_keeps_it_above_s_high():
    errors = {0: [-1 * PS] * 4, 1: [100 * PS, -20 * PS, -100 * PS, -200 * PS],
              2: [400 * PS, 200 * PS, 30 * PS, -40 * PS], 3: [900 * PS] * 4}
    band, reason = lock_search.choose_band(errors)
    assert band == 2
    assert "above s_high" in reason


def test_fast_side_lock_kept_when_next_band_is_late():
    errors = {0: [-1 * PS] * 4, 1: [100 * PS, -20 * PS, -100 * PS, -200 * PS],
              2: [900 * PS, 700 * PS, 500 * PS, 300 * PS], 3: [np.inf] * 4}
    assert lock_search.choose_band(errors)[0] == 1


def test_no_band_when_band_zero_is_late():
    errors = {band: [500 * PS] * 4 for band in range(4)}
    assert lock_search.choose_band(errors)[0] is None


def test_no_band_when_every_band_is_early():
    errors = {band: [-500 * PS] * 4 for band in range(4)}
    assert lock_search.choose_band(errors)[0] is None


def test_band_three_fast_side_lock_is_accepted():
    errors = {0: [-1 * PS] * 4, 1: [-1 * PS] * 4, 2: [-1 * PS] * 4,
              3: [100 * PS, -20 * PS, -100 * PS, -200 * PS]}
    assert lock_search.choose_band(errors)[0] == 3


# interpolation

def test_crossing_known_answer_in_either_order():
    voltages = [0.66, 0.78, 1.02, 1.14]
    errors = [400 * PS, 200 * PS, -200 * PS, -400 * PS]
    assert lock_search.crossing(voltages, errors, 0.0) == pytest.approx(0.90)
    assert lock_search.crossing(voltages[::-1], errors[::-1], 0.0) == pytest.approx(0.90)
    assert lock_search.crossing(voltages, errors, 300 * PS) == pytest.approx(0.72)


def test_crossing_outside_points_is_none():
    voltages = [0.66, 0.78, 1.02, 1.14]
    errors = [100 * PS, 50 * PS, -50 * PS, -100 * PS]
    assert lock_search.crossing(voltages, errors, 500 * PS) is None
    assert lock_search.crossing(voltages, errors, -500 * PS) is None


def test_slope_known_answer_and_sign():
    voltages = [0.66, 0.78, 1.02, 1.14]
    errors = [400 * PS, 200 * PS, -200 * PS, -400 * PS]
    assert lock_search.slope(voltages, errors, 0.9) == pytest.approx(400 * PS / 0.24)
    with pytest.raises(MeasureError):
        lock_search.slope(voltages, errors[::-1], 0.9)


def test_settling_follows_the_error_curve():
    # a straight curve of 3.1 ns/V: each period keeps 1 - Icp*K/C of the error
    levels = [0.5, 1.3]
    errors = [3.1e-9 * 0.4, -3.1e-9 * 0.4]
    share = loop_bench.PUMP_LOW * 3.1e-9 / loop_bench.FILTER
    start = 0.9 - 500 * PS / 3.1e-9
    expected = np.ceil(np.log(500 / 40) / -np.log(1 - share))
    assert loop_bench.settle_periods(levels, errors, start) == pytest.approx(expected, abs=1)
    # the same from the early side
    assert loop_bench.settle_periods(levels, errors, 0.9 + 500 * PS / 3.1e-9) == pytest.approx(expected, abs=1)


def test_settling_is_slower_on_a_flat_curve():
    steep = loop_bench.settle_periods([0.5, 1.3], [1.2e-9, -1.2e-9], 0.7)
    flat = loop_bench.settle_periods([0.5, 1.3], [0.6e-9, -0.6e-9], 0.7)
    assert flat > steep


def test_settling_fails_on_a_curve_of_the_wrong_sign():
    with pytest.raises(MeasureError):
        loop_bench.settle_periods([0.5, 1.3], [-1.2e-9, 1.2e-9], 0.7)


def test_first_look_follows_the_prediction_up_to_its_cap():
    short = loop_bench.first_look(20)
    longer = loop_bench.first_look(60)
    assert loop_bench.START_NS <= short < longer < loop_bench.LATEST_LOOK_NS
    assert short == pytest.approx(100)
    assert loop_bench.first_look(0) == pytest.approx(loop_bench.START_NS)
    assert loop_bench.first_look(229) == pytest.approx(loop_bench.LATEST_LOOK_NS)


# edge following on a synthetic line

def line_waves(delays, hold_periods=lock_search.HOLD_PERIODS, stage_share=1 / 8):
    # One point per entry of delays: the line delay is T plus the entry.
    step = 1 * PS
    stop = len(delays) * hold_periods * T
    time = np.arange(0, stop, step)
    waves = {"time": time}

    def square(offset):
        phase = np.mod(time - offset, T)
        return np.where(phase < T / 2, VDD, 0.0)

    base = 0.3e-9
    waves["pfd_ref"] = square(base + 150 * PS)
    for tap in range(9):
        values = np.zeros_like(time)
        for k, extra in enumerate(delays):
            begin, end = k * hold_periods * T, (k + 1) * hold_periods * T
            inside = (time >= begin) & (time < end)
            values[inside] = square(base + tap * (T + extra) * stage_share)[inside]
        waves[f"tap{tap}"] = values
    values = np.zeros_like(time)
    for k, extra in enumerate(delays):
        begin, end = k * hold_periods * T, (k + 1) * hold_periods * T
        inside = (time >= begin) & (time < end)
        values[inside] = square(base + T + extra + 150 * PS)[inside]
    waves["fb"] = values
    return waves


def test_point_errors_known_answer_and_sign():
    delays = [120 * PS, -80 * PS]
    waves = line_waves(delays)
    results = lock_search.point_errors(waves, [(0, 0.7), (0, 0.9)], T, VDD)
    assert results[0] == pytest.approx(120 * PS, abs=3 * PS)
    assert results[1] == pytest.approx(-80 * PS, abs=3 * PS)


def test_point_errors_fail_without_reference_edges():
    waves = line_waves([0.0])
    waves["pfd_ref"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        lock_search.point_errors(waves, [(0, 0.9)], T, VDD)


def test_point_errors_read_a_stopped_line_as_late():
    waves = line_waves([0.0, 50 * PS])
    hold = lock_search.HOLD_PERIODS * T
    first = waves["time"] < hold
    waves["tap0"][first] = 0.0
    results = lock_search.point_errors(waves, [(0, 0.5), (0, 0.9)], T, VDD)
    assert results[0] == np.inf
    assert results[1] == pytest.approx(50 * PS, abs=3 * PS)


def test_search_wave_garbled_fails():
    with pytest.raises(MeasureError):
        measure.read_wr(CASES / "loop_garbled.wr", ["pfd_ref", "fb", *lock_search.TAPS])


def test_bracket_takes_a_late_point_as_late():
    samples = [(0.66, np.inf), (0.78, np.inf), (1.02, -159 * PS), (1.14, -305 * PS)]
    assert lock_search.bracket(samples, 0.0) == (0.78, 1.02)
    assert lock_search.bracket(samples, -200 * PS) == (1.02, 1.14)
    assert lock_search.bracket(samples, -400 * PS) is None


# decks filled from the search

def test_line_errors_known_answer_and_sign():
    delays = [120 * PS, -80 * PS, 0.0]
    waves = line_waves(delays, hold_periods=lock_search.LINE_HOLD_PERIODS)
    results = lock_search.line_errors(waves, [(0, 0.7), (0, 0.9), (0, 0.8)], T, VDD)
    assert results[0] == pytest.approx(120 * PS, abs=3 * PS)
    assert results[1] == pytest.approx(-80 * PS, abs=3 * PS)
    assert results[2] == pytest.approx(0.0, abs=3 * PS)


def test_line_errors_read_a_stopped_line_as_late():
    waves = line_waves([0.0, 50 * PS], hold_periods=lock_search.LINE_HOLD_PERIODS)
    first = waves["time"] < lock_search.LINE_HOLD_PERIODS * T
    waves["tap0"][first] = 0.0
    results = lock_search.line_errors(waves, [(0, 0.5), (0, 0.9)], T, VDD)
    assert results[0] == np.inf
    assert results[1] == pytest.approx(50 * PS, abs=3 * PS)


def test_line_phases_come_from_the_point_nearest_lock():
    # the node follows tap 4, so its phase moves with the line delay
    delays = [300 * PS, -10 * PS, 200 * PS]
    for order in (delays, delays[::-1]):
        waves = line_waves(order, hold_periods=lock_search.LINE_HOLD_PERIODS)
        waves["node0"] = waves["tap4"]
        phases = lock_search.line_phases(waves, order, T, VDD, ["xline.x4.out"])
        base = 0.3e-9
        assert phases["xline.x4.out"] == pytest.approx(base + 4 * (T - 10 * PS) / 8, abs=2 * PS)
        assert phases["pfd_ref"] == pytest.approx(base + 150 * PS, abs=2 * PS)


def test_settled_samples_prefer_refined_points_that_bracket_lock():
    thresholds = [(0.627, 309 * PS), (0.741, -21 * PS), (0.969, -417 * PS), (1.083, -482 * PS)]
    refined = [(0.7446, 25 * PS), (0.7517, 7 * PS), (0.7552, -7 * PS)]
    assert lock_search.settled_samples(thresholds + refined, 4) == refined
    assert lock_search.crossing(*zip(*refined), 0.0) == pytest.approx(0.7535, abs=1e-4)

    # refined points all on one side keep the thresholds
    one_side = refined[:2]
    assert lock_search.settled_samples(thresholds + one_side, 4) == thresholds + one_side


def test_line_deck_holds_the_line_and_no_loop(monkeypatch):
    monkeypatch.setattr(lock_search, "line_includes", lambda: "* includes")
    deck = lock_search.line_deck([(2, 0.8), (2, 0.9)], T, VDD, ["tap6", "xline.x1.mid"])
    assert "xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl pbias nslow b0 b1 vdd 0 delay_line" in deck
    assert "let node1 = v(xline.x1.mid)" in deck
    assert "wrdata line.wr" in deck and " node0 node1" in deck
    assert "xsel_ref tb0 tb8 0 pfd_ref vdd 0 selector" in deck
    assert "pump" not in deck and "correction" not in deck
    assert sum(line.endswith(" vdd 0 tap_load") for line in deck.splitlines()) == 9


def test_loop_deck_takes_the_search_result(monkeypatch):
    monkeypatch.setattr(lock_search, "includes", lambda: "* includes")
    template = (ROOT / "benches" / "loop.sp").read_text()
    deck = lock_search.fill_deck(template, 0.8123, 2, {".tran 10p ": ".tran 10p 640n 0 40p"})
    assert ".param vctrl_start=0.81230" in deck
    assert ".param strap1=1" in deck and ".param strap0=0" in deck
    assert ".tran 10p 640n 0 40p" in deck
    assert "$ROOT" not in deck and ".include blocks/" not in deck


def test_largest_error_picks_the_biggest_magnitude_either_side():
    levels = [0.2, 0.4, 1.2, 1.5]
    assert loop_bench.largest_error(levels, [455 * PS, 450 * PS, -300 * PS, -460 * PS]) == (1.5, -460 * PS)
    assert loop_bench.largest_error(levels, [470 * PS, 450 * PS, -300 * PS, -460 * PS]) == (0.2, 470 * PS)
    assert loop_bench.largest_error(levels, [np.inf, 450 * PS, -300 * PS, -20 * PS]) == (0.4, 450 * PS)
    with pytest.raises(MeasureError):
        loop_bench.largest_error(levels, [np.inf] * 4)
