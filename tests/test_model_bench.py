# Model bench measurement tests

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_bench as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(t, edges, high=1.8):
    # level high between each (rise, fall) pair, with 10 ps linear edges
    v = np.zeros_like(t)
    for rise, fall in edges:
        v += high * np.clip((t - rise) / 0.01, 0, 1) * np.clip((fall - t) / 0.01 + 1, 0, 1)
    return np.clip(v, 0, high)


# Edges

def test_crossings_find_each_direction():
    print("crossings of a triangle wave")
    t = np.linspace(0, 4, 401)
    v = np.abs(((t + 1) % 2) - 1) * 1.8
    rising = bench.crossings(t, v, 0.9, +1)
    falling = bench.crossings(t, v, 0.9, -1)
    assert np.allclose(rising, [0.5, 2.5], atol=1e-9)
    assert np.allclose(falling, [1.5, 3.5], atol=1e-9)


def test_pulse_widths_unequal_high_and_low():
    t = np.linspace(0, 10, 10001)
    v = square(t, [(1.0, 1.3), (4.0, 4.3), (7.0, 7.3)])
    high, low = bench.pulse_widths(t, v, 0.9)
    assert np.allclose(high, 0.3, atol=2e-3)
    assert np.allclose(low, 2.7, atol=2e-3)


# Line delay

THRESHOLDS = {"v_low": 0.66, "s_low": 0.78, "s_high": 1.02, "v_high": 1.14}


def slot_waves(levels, delays, stuck=()):
    # tap 0 and tap 8 for the schedule, with delays[band][index] = (rise, fall) in ns,
    # None for a stopped line, and stuck slots whose tap-8 edges never come
    schedule = bench.line_schedule(levels, 1.8)
    t = np.linspace(0, schedule["stop"], int(schedule["stop"] * 200) + 1)
    edges0, edges8 = [], []
    for number, slot in enumerate(schedule["slots"]):
        sign = +1 if slot["first_rising"] else -1
        for k in range(3):
            moment = slot["begin"] + 0.15 + k * bench.LINE_WIDTH_NS
            edges0.append((moment, sign))
            delay = delays[slot["band"]][slot["index"]]
            if delay is not None and number not in stuck:
                edges8.append((moment + (delay[0] if sign > 0 else delay[1]), sign))
            sign = -sign
    return t, level_wave(t, edges0), level_wave(t, edges8), schedule


def level_wave(t, edges):
    # 1.8 V after each rise and 0 V after each fall, with 10 ps linear edges
    v = np.zeros_like(t)
    for moment, sign in sorted(edges):
        ramp = np.clip((t - moment) / 0.01, 0, 1) * 1.8
        v = np.where(t >= moment, ramp if sign > 0 else 1.8 - ramp, v)
    return v


def test_line_levels_hold_each_threshold_and_both_ends():
    print("line levels for thresholds 0.66, 0.78, 1.02 and 1.14 V")
    levels = bench.line_levels(1.8, THRESHOLDS)
    for value in list(THRESHOLDS.values()) + [bench.LINE_BOTTOM_V, 1.7]:
        assert min(abs(np.array(levels) - value)) < 1e-9
    inside = [x for x in levels if THRESHOLDS["v_low"] <= x <= THRESHOLDS["v_high"]]
    assert max(np.diff(inside)) <= bench.LINE_STEP_V + 1e-9
    assert len(inside) == 5
    assert len(levels) == 7
    assert np.all(np.diff(levels) > 0)


def test_line_levels_reject_a_threshold_off_the_table():
    with pytest.raises(bench.BenchError):
        bench.line_levels(1.8, dict(THRESHOLDS, v_low=0.5))


def test_line_schedule_sends_every_band_at_every_level_from_the_top():
    levels = [0.6, 0.9, 1.2]
    schedule = bench.line_schedule(levels, 1.8)
    slots = schedule["slots"]
    assert [(slot["index"], slot["band"]) for slot in slots[:5]] == [(2, 0), (2, 1), (2, 2), (2, 3), (1, 0)]
    assert len(slots) == 12
    assert [slot["first_rising"] for slot in slots[:3]] == [True, False, True]
    begins = [slot["begin"] for slot in slots]
    assert all(later >= earlier["end"] for earlier, later in zip(slots, begins[1:]))
    assert schedule["stop"] >= slots[-1]["end"]


def test_slot_delays_read_rise_and_fall_apart_in_every_band():
    print("slot delays with rises of 1, 1.5, 2 and 2.5 ns and falls 0.2 ns longer")
    levels = [0.6, 0.9, 1.2]
    delays = [[(1.0 + 0.5 * band + 0.1 * index, 1.2 + 0.5 * band + 0.1 * index) for index in range(3)]
              for band in range(4)]
    t, start, tap8, schedule = slot_waves(levels, delays)
    rise, fall = bench.slot_delays(t, start, tap8, 0.9, schedule["slots"], levels)
    expected = np.array(delays)
    assert np.allclose(rise, expected[:, :, 0], atol=0.01)
    assert np.allclose(fall, expected[:, :, 1], atol=0.01)


def test_slot_delays_mark_a_stopped_band_below_its_stop():
    levels = [0.6, 0.9, 1.2]
    delays = [[(1.0, 1.1)] * 3 for _ in range(3)] + [[None, (3.0, 3.2), (2.5, 2.6)]]
    t, start, tap8, schedule = slot_waves(levels, delays)
    rise, fall = bench.slot_delays(t, start, tap8, 0.9, schedule["slots"], levels)
    assert math.isnan(rise[3][0]) and math.isnan(fall[3][0])
    assert rise[3][1] == pytest.approx(3.0, abs=0.01)
    assert not np.any(np.isnan(rise[:3]))


def test_slot_delays_mark_a_pulse_past_the_limit():
    levels = [0.6, 1.2]
    late = bench.LINE_LIMIT_NS + 0.5
    delays = [[(1.0, 1.0), (1.0, 1.0)]] * 3 + [[(late, late), (2.0, 2.0)]]
    t, start, tap8, schedule = slot_waves(levels, delays)
    rise, _ = bench.slot_delays(t, start, tap8, 0.9, schedule["slots"], levels)
    assert math.isnan(rise[3][0])
    assert rise[3][1] == pytest.approx(2.0, abs=0.01)


def test_slot_delays_fail_when_a_band_passes_again_below_a_stop():
    levels = [0.6, 0.9, 1.2]
    delays = [[(1.0, 1.0)] * 3] * 3 + [[(3.0, 3.0), None, (2.0, 2.0)]]
    t, start, tap8, schedule = slot_waves(levels, delays)
    with pytest.raises(bench.BenchError):
        bench.slot_delays(t, start, tap8, 0.9, schedule["slots"], levels)


def test_slot_delays_fail_on_a_missing_input_pulse():
    levels = [0.6, 1.2]
    delays = [[(1.0, 1.0), (1.0, 1.0)]] * 4
    t, start, tap8, schedule = slot_waves(levels, delays)
    start[t > schedule["slots"][3]["begin"]] = 0.0
    with pytest.raises(bench.BenchError):
        bench.slot_delays(t, start, tap8, 0.9, schedule["slots"], levels)


def table(slope=-2.0):
    grid = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    delay = 3.0 + slope * (grid - 0.5)
    rows = np.vstack([delay + band for band in range(4)])
    return {"vctrl": grid, "rise": rows - 0.05, "fall": rows + 0.05}


def test_line_gain_is_positive_delay_per_volt():
    print("gain of a line whose delay falls 2 ns/V")
    assert bench.line_gain(table(), 1, 0.8) == pytest.approx(2.0)
    assert bench.line_gain(table(-1.0), 1, 0.8) == pytest.approx(1.0)


def test_line_gain_follows_the_rising_edge():
    skewed = table()
    skewed["fall"] = skewed["fall"] + 0.5 * (skewed["vctrl"] - 0.5)
    assert bench.line_gain(skewed, 1, 0.8) == pytest.approx(2.0)


def test_vctrl_for_delay_on_a_falling_table():
    assert bench.vctrl_for_delay(table(), 0, 2.0) == pytest.approx(1.0)
    assert bench.vctrl_for_delay(table(), 0, 5.0) is None


def test_ramp_setting_picks_the_band_nearest_mid_window():
    print("a 3.4 ns period lies at 0.8 V in band 1 and 1.3 V in band 2")
    choice = bench.ramp_setting(table(), 3.4, 0.9)
    assert choice[0] == 1
    assert choice[1] < choice[2]
    assert bench.ramp_setting(table(), 2.0, 0.9)[0] == 0
    assert bench.ramp_setting(table(), 20.0, 0.9) is None


def test_ramp_setting_mirrors_an_end_out_of_reach():
    print("a 2.0 ns period locks at 0.9 V, 2.4 ns lies at 0.7 V, 1.6 ns is out of reach")
    grid = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    flat = np.array([3.0, 2.4, 2.0, 1.9, 1.85])
    rows = np.vstack([flat + 2 * band for band in range(4)])
    band, slow, fast = bench.ramp_setting({"vctrl": grid, "rise": rows, "fall": rows}, 2.0, 0.9, span=0.2)
    assert band == 0
    assert slow == pytest.approx(0.7)
    assert fast == pytest.approx(1.1)


def test_ramp_setting_prefers_a_band_that_reaches_both_ends():
    grid = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    rows = np.vstack([[2.6, 2.3, 2.0, 1.9, 1.85], [3.0, 2.6, 2.2, 1.8, 1.4], [9, 9, 9, 9, 9], [9, 9, 9, 9, 9]])
    band, slow, fast = bench.ramp_setting({"vctrl": grid, "rise": rows, "fall": rows}, 2.0, 0.9, span=0.2)
    assert band == 1
    assert slow == pytest.approx(0.8)
    assert fast == pytest.approx(1.2)


def test_ramp_setting_keeps_the_ramp_symmetric():
    print("a 2.0 ns period locks at 0.9 V, with 2.4 ns at 0.8 V and 1.6 ns at 1.3 V")
    grid = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    steep = np.array([3.2, 2.8, 2.0, 1.8, 1.6])
    rows = np.vstack([steep + 2 * band for band in range(4)])
    band, slow, fast = bench.ramp_setting({"vctrl": grid, "rise": rows, "fall": rows}, 2.0, 0.9, span=0.2)
    assert band == 0
    assert slow == pytest.approx(0.8)
    assert fast == pytest.approx(1.0)


def test_outside_rates_lie_beyond_the_clamps():
    print("band 3 at 0.7 V gives 5.55 ns and band 0 at 1.1 V gives 1.75 ns")
    rates = bench.outside_rates(table(), {"v_low": 0.7, "v_high": 1.1})
    assert rates["lowest"] == pytest.approx(1e3 / 5.55)
    assert rates["highest"] == pytest.approx(1e3 / 1.75)
    assert rates["low"] == pytest.approx(0.8 * 1e3 / 5.55)
    assert rates["high"] == pytest.approx(1.2 * 1e3 / 1.75)


def test_outside_rates_reject_reversed_bands_and_a_stopped_clamp():
    reversed_bands = table()
    reversed_bands["rise"] = reversed_bands["rise"][::-1]
    with pytest.raises(bench.BenchError):
        bench.outside_rates(reversed_bands, {"v_low": 0.7, "v_high": 1.1})
    stopped = table()
    stopped["rise"][3][1] = np.nan
    with pytest.raises(bench.BenchError):
        bench.outside_rates(stopped, {"v_low": 0.7, "v_high": 1.1})


def test_line_gain_fails_next_to_a_stopped_point():
    stopped = table()
    stopped["rise"][0][0] = np.nan
    with pytest.raises(bench.BenchError):
        bench.line_gain(stopped, 0, 0.6)


# Window comparator

def window_sweep(points):
    v = np.linspace(0.2, 1.6, 1401)
    data = {"v-sweep": v}
    for name, (threshold, direction) in points.items():
        data[name] = np.where((v > threshold) == (direction > 0), 1.8, 0.0)
    return data


def test_window_thresholds_read_each_flag():
    data = window_sweep({"v_low": (0.66, -1), "s_low": (0.78, -1), "s_high": (1.02, +1), "v_high": (1.14, +1)})
    result = bench.window_thresholds(data, 1.8)
    assert result["v_low"] == pytest.approx(0.66, abs=2e-3)
    assert result["s_low"] == pytest.approx(0.78, abs=2e-3)
    assert result["s_high"] == pytest.approx(1.02, abs=2e-3)
    assert result["v_high"] == pytest.approx(1.14, abs=2e-3)


def test_window_thresholds_reject_an_inverted_flag():
    data = window_sweep({"v_low": (0.66, +1), "s_low": (0.78, -1), "s_high": (1.02, +1), "v_high": (1.14, +1)})
    with pytest.raises(bench.BenchError):
        bench.window_thresholds(data, 1.8)


def test_window_thresholds_reject_swapped_search_thresholds():
    data = window_sweep({"v_low": (0.66, -1), "s_low": (1.02, -1), "s_high": (0.78, +1), "v_high": (1.14, +1)})
    with pytest.raises(bench.BenchError):
        bench.window_thresholds(data, 1.8)


# Pump and detector

def test_pump_currents_take_down_as_a_positive_magnitude():
    result = bench.pump_currents({"up": [118e-6, 120e-6], "down": [-125e-6, -121e-6], "preset": [1e-3, 0.9e-3]})
    assert np.allclose(result["up"], [118e-6, 120e-6])
    assert np.allclose(result["down"], [125e-6, 121e-6])


def test_pump_currents_reject_a_swapped_sign():
    with pytest.raises(bench.BenchError):
        bench.pump_currents({"up": [-120e-6], "down": [-120e-6], "preset": [1e-3]})
    with pytest.raises(bench.BenchError):
        bench.pump_currents({"up": [120e-6], "down": [120e-6], "preset": [1e-3]})


def test_minimum_pulse_averages_up_and_down():
    print("detector pulses of 150 and 170 ps")
    t = np.linspace(0, 20, 20001)
    up = square(t, [(2.0 * n, 2.0 * n + 0.15) for n in range(1, 10)])
    down = square(t, [(2.0 * n, 2.0 * n + 0.17) for n in range(1, 10)])
    result = bench.minimum_pulse(t, up, down, 0.9, 1.0)
    assert result["up"] == pytest.approx(0.15, abs=2e-3)
    assert result["down"] == pytest.approx(0.17, abs=2e-3)
    assert result["pulse"] == pytest.approx(0.16, abs=2e-3)


def test_minimum_pulse_fails_without_pulses():
    t = np.linspace(0, 20, 2001)
    with pytest.raises(bench.BenchError):
        bench.minimum_pulse(t, np.zeros_like(t), np.zeros_like(t), 0.9, 1.0)


# Highest rate

def test_divider_works_only_at_eight_periods():
    t = np.linspace(0, 40, 40001)
    good = square(t, [(1.0 + 8 * n, 5.0 + 8 * n) for n in range(5)])
    half = square(t, [(1.0 + 4 * n, 3.0 + 4 * n) for n in range(10)])
    assert bench.divider_works(t, good, 0.9, 1.0, 0.5)
    assert not bench.divider_works(t, half, 0.9, 1.0, 0.5)


def test_detector_works_needs_up_longer_by_the_lag():
    period, lag = 2.0, 0.5
    t = np.linspace(0, 20, 20001)
    short = [(period * n + 1.0, period * n + 1.15) for n in range(10)]
    long = [(period * n + 1.0 - lag, period * n + 1.15) for n in range(10)]
    assert bench.detector_works(t, square(t, long), square(t, short), 0.9, period, lag, 0.4)
    assert not bench.detector_works(t, square(t, short), square(t, long), 0.9, period, lag, 0.4)


def correction_columns(bad_periods, runt_period=None):
    period = 2.0
    t = np.linspace(0, 24, 24001)
    start = square(t, [(period * n + 0.5, period * n + 1.5) for n in range(12)])
    ph0 = square(t, [(period * n + 0.5, period * n + (1.0 if n == runt_period else 1.5)) for n in range(12)])
    gap = square(t, [(period * n + 0.8, period * n + 1.2) for n in bad_periods])
    quiet = np.zeros_like(t)
    return t, {"tap0": start, "ph0": ph0, "xcorr.gap": gap, "early": quiet, "late": quiet}


def test_correction_works_needs_a_clean_run():
    print("four clean periods in a row pass, three do not")
    t, columns = correction_columns([1, 2, 7, 8, 9, 10])
    assert bench.correction_works(t, columns, "tap0", 0.9, 2.0, 0.0, 4)
    t, columns = correction_columns([1, 2, 6, 9, 10])
    assert not bench.correction_works(t, columns, "tap0", 0.9, 2.0, 0.0, 4)


def test_correction_works_fails_on_a_runt():
    t, columns = correction_columns([], runt_period=5)
    assert bench.correction_works(t, columns, "tap0", 0.9, 2.0, 0.0, 4)
    t, columns = correction_columns([1, 2, 3, 8, 9, 10], runt_period=5)
    assert not bench.correction_works(t, columns, "tap0", 0.9, 2.0, 0.0, 4)


def test_highest_working_stops_at_the_first_failure():
    assert bench.highest_working({400: True, 480: True, 560: False, 640: True}) == 480
    assert bench.highest_working({640: True, 560: False, 480: True, 400: True}) == 480
    assert bench.highest_working({400: False, 480: True}) is None


# Bandwidth and figures

def test_loop_bandwidth_at_typical():
    print("120 uA, 3.1 ns/V and 5 pF at 500 MHz give about 5.9 MHz")
    grid = np.array([0.5, 1.3])
    line = {"vctrl": grid, "rise": np.tile([5.0, 2.52], (4, 1)), "fall": np.tile([5.0, 2.52], (4, 1))}
    pump = {"up": np.array([120e-6, 120e-6]), "down": np.array([120e-6, 120e-6])}
    bandwidth, share = bench.loop_bandwidth(line, pump, 5e-12, 1, 0.9, 500)
    assert share == pytest.approx(0.0744, rel=1e-3)
    assert bandwidth == pytest.approx(5.92, rel=2e-3)
    doubled, _ = bench.loop_bandwidth(line, pump, 5e-12, 1, 0.9, 1000)
    assert doubled == pytest.approx(2 * bandwidth)


def test_figures_pick_the_worst_in_either_order():
    line = table()
    pump = {"up": np.full(5, 120e-6), "down": np.full(5, 120e-6)}
    scenarios, summary = bench.parse_model((CASES / "model_run.txt").read_text())
    result, _ = bench.figures(scenarios, summary, line, pump, 5e-12)
    slowest = 120e-6 * 2e-9 / 5e-12 / (2 * math.pi * 2.5e-9) / 1e6
    assert result["cold_lock_us"] == pytest.approx(4.25)
    assert result["bandwidth_max_mhz"] == pytest.approx(7.5)
    assert result["bandwidth_min_mhz"] == pytest.approx(slowest)
    assert result["bandwidth_mhz"] == pytest.approx(slowest * 500 / 400)
    assert result["assertion_failures"] == 1
    assert result["scenarios"] == 7
    assert result["scenario_misses"] == 1

    reordered = list(reversed(scenarios))
    again, _ = bench.figures(reordered, summary, line, pump, 5e-12)
    assert again["cold_lock_us"] == pytest.approx(4.25)
    assert again["bandwidth_min_mhz"] == pytest.approx(slowest)


def test_figures_leave_out_a_gain_next_to_a_stopped_point():
    stopped = table()
    stopped["rise"][2][0] = np.nan
    scenarios, summary = bench.parse_model((CASES / "model_run.txt").read_text().replace(
        "band=2 vctrl=0.9000 lock_us=3.500", "band=2 vctrl=0.5200 lock_us=3.500"))
    result, notes = bench.figures(scenarios, summary, stopped, {"up": np.full(5, 1e-4), "down": np.full(5, 1e-4)},
                                  5e-12)
    assert result["cold_lock_us"] == pytest.approx(4.25)
    assert "bandwidth_min_mhz" not in result and "bandwidth_max_mhz" not in result
    assert any("400 MHz" in note for note in notes)


def test_figures_leave_out_what_an_unlocked_cold_start_cannot_give():
    text = (CASES / "model_run.txt").read_text().replace(
        "lock_us=2.000 cal_fail=0 assertions=0 expectation=held",
        "lock_us=20.000 cal_fail=0 assertions=0 expectation=missed").replace(
        "scenario_misses 1 strike_late", "scenario_misses 2 cold_500 strike_late")
    scenarios, summary = bench.parse_model(text)
    result, notes = bench.figures(scenarios, summary, table(), {"up": np.full(5, 1e-4), "down": np.full(5, 1e-4)},
                                  5e-12)
    assert "cold_lock_us" not in result
    assert "bandwidth_min_mhz" not in result and "bandwidth_mhz" not in result
    assert result["assertion_failures"] == 1
    assert result["scenario_misses"] == 2
    assert any("500 MHz" in note for note in notes)


# Parsing

def test_parse_model_reads_scenarios_and_summary():
    scenarios, summary = bench.parse_model((CASES / "model_run.txt").read_text())
    assert [record["name"] for record in scenarios][:2] == ["cold_400", "cold_500"]
    assert scenarios[-1]["expectation"] == "missed"
    assert summary["assertion_failures"] == 1


def test_parse_model_fails_on_a_truncated_run():
    with pytest.raises(bench.BenchError):
        bench.parse_model((CASES / "model_run_truncated.txt").read_text())


def test_parse_model_fails_on_a_garbled_field():
    with pytest.raises(bench.BenchError):
        bench.parse_model((CASES / "model_run_garbled.txt").read_text())


def misses_run(summary_line):
    # three scenarios, the second and third missed
    return ("scenario cold_400 assertions=0 expectation=held\n"
            "scenario fail_low assertions=0 expectation=missed\n"
            "scenario clamp_fast assertions=0 expectation=missed\n"
            "summary assertion_failures 0\nsummary scenarios 3\n" + summary_line)


def test_scenario_misses_count_the_named_misses():
    print("two of three scenarios missed, named in the summary")
    scenarios, summary = bench.parse_model(misses_run("summary scenario_misses 2 fail_low clamp_fast\n"))
    assert bench.scenario_misses(scenarios, summary) == 2
    scenarios, summary = bench.parse_model(misses_run("summary scenario_misses 2 fail_low clamp_fast\n").replace(
        "expectation=missed", "expectation=held").replace("scenario_misses 2 fail_low clamp_fast", "scenario_misses 0"))
    assert bench.scenario_misses(scenarios, summary) == 0


def test_scenario_misses_fail_without_the_summary_line():
    scenarios, summary = bench.parse_model(misses_run(""))
    with pytest.raises(bench.BenchError):
        bench.scenario_misses(scenarios, summary)


@pytest.mark.parametrize("line", [
    "summary scenario_misses two fail_low clamp_fast",
    "summary scenario_misses 2 fail_low",
    "summary scenario_misses",
    "summary scenario_misses -2",
    "summary scenario_misses 2.0 fail_low clamp_fast",
])
def test_scenario_misses_fail_on_a_garbled_line(line):
    with pytest.raises(bench.BenchError):
        bench.parse_model(misses_run(line + "\n"))


@pytest.mark.parametrize("line", [
    "summary scenario_misses 0",
    "summary scenario_misses 1 fail_low",
    "summary scenario_misses 2 fail_low cold_400",
    "summary scenario_misses 2 clamp_fast fail_low",
])
def test_scenario_misses_fail_when_the_count_disagrees_with_the_lines(line):
    scenarios, summary = bench.parse_model(misses_run(line + "\n"))
    with pytest.raises(bench.BenchError):
        bench.scenario_misses(scenarios, summary)


def test_scenario_misses_fail_on_two_lines():
    with pytest.raises(bench.BenchError):
        bench.parse_model(misses_run("summary scenario_misses 2 fail_low clamp_fast\n" * 2))


def test_read_table_fails_on_garbled_and_missing_input():
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / "model_garbled.wr", ["time", "tap0", "tap8"])
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / "model_missing_column.wr", ["time", "tap0", "tap8"])
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / "model_absent.wr", ["time"])


def test_printed_needs_exactly_one_value():
    assert bench.printed("c_total = 5.2e-12\n", "c_total") == pytest.approx(5.2e-12)
    with pytest.raises(bench.BenchError):
        bench.printed("c_filter = 5e-12\n", "c_total")


def test_subckt_ports_follow_continuation_lines():
    text = (CASES / "model_continued.spice").read_text()
    assert bench.subckt_ports(text, "delay_line") == ["in", "tap0", "tap1", "tap2", "tap3", "vctrl", "vdd", "vss"]
    assert bench.subckt_ports(text, "pump") is None


def test_tap_loads_follow_the_top_level():
    print("the correction circuit times from tap 0 and selects ref_buf")
    blocks = Path(bench.ROOT) / "blocks"

    class Blocks:
        def ports(self, name):
            return bench.subckt_ports((blocks / f"{name}.spice").read_text(), name)

    lines = bench.tap_loads(Blocks(), "sel_enable")
    correction = next(line for line in lines if line.startswith("xcorr "))
    assert correction.split()[1:3] == ["tap0", "ref_buf"]
    assert correction.split()[11] == "tb8"
    assert any(line.split()[:3] == ["xtb0", "tap0", "ref_buf"] for line in lines)
    assert any(line.split()[:3] == ["xsel_pfd", "ref_buf", "tb8"] for line in lines)
    assert not any("refb" in line for line in lines)


def test_instance_refuses_an_unknown_port():
    class Fixed:
        def ports(self, name):
            return ["in", "out", "steer", "vdd", "vss"]

    nodes = {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"}
    with pytest.raises(bench.BenchError):
        bench.instance(Fixed(), "x1", "block", nodes)
    line = bench.instance(Fixed(), "x1", "block", nodes, spare=True)
    assert line.splitlines()[0] == "x1 a b x1_steer vdd 0 block"


# Logic bench

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_bench  # noqa: E402


def test_logic_cases_fail_on_a_miss_or_an_assertion():
    print("one clean case, one missed, one held with an assertion")
    scenarios, _ = bench.parse_model(
        "scenario cold_500 assertions=0 expectation=held\n"
        "scenario fail_low assertions=0 expectation=missed\n"
        "scenario drift_slow assertions=2 expectation=held\n"
        "summary assertion_failures 2\nsummary scenarios 3\n")
    assert logic_bench.failed_cases(scenarios) == ["fail_low", "drift_slow"]
    assert logic_bench.failed_cases(list(reversed(scenarios))) == ["drift_slow", "fail_low"]


def test_logic_cases_need_an_assertion_count():
    scenarios, _ = bench.parse_model("scenario cold_500 expectation=held\nsummary assertion_failures 0\n"
                                     "summary scenarios 1\n")
    with pytest.raises(bench.BenchError):
        logic_bench.failed_cases(scenarios)


# Steering packets

def packet_current(up_fc, down_fc, base=2e-6):
    # one 50 ps current spike a pulse, the up pulses first and the down pulses after them
    t = np.linspace(0, 20, 40001)
    current = np.full_like(t, base)
    for index in range(2 * bench.STEER_PULSES):
        start = bench.STEER_START + index * bench.STEER_PERIOD + 0.1
        charge = up_fc if index < bench.STEER_PULSES else -down_fc
        current += np.where((t >= start) & (t < start + 0.05), charge * 1e-15 / 0.05e-9, 0.0)
    return t, current


def test_packet_charges_read_up_and_down_apart():
    print("packets of 100 fC up and 60 fC down on a 2 uA offset")
    t, current = packet_current(100.0, 60.0)
    up, down = bench.packet_charges(t, current)
    assert up == pytest.approx(100e-15, rel=0.02)
    assert down == pytest.approx(60e-15, rel=0.02)


def test_packet_charges_fail_without_a_quiet_start():
    t, current = packet_current(100.0, 60.0)
    keep = t > bench.STEER_START
    with pytest.raises(bench.BenchError):
        bench.packet_charges(t[keep], current[keep])


def test_steering_capacitance_from_rail_distances():
    print("a 100 fF packet at 0.7 and 1.1 V with a 1.8 V supply")
    charges = [(0.7, 110e-15, 70e-15), (1.1, 70e-15, 110e-15)]
    assert bench.steering_capacitance(charges, 1.8) == pytest.approx(100e-15, rel=1e-6)


def test_steering_capacitance_rejects_a_swapped_sign():
    with pytest.raises(bench.BenchError):
        bench.steering_capacitance([(0.7, -110e-15, 70e-15), (1.1, 70e-15, 110e-15)], 1.8)


def test_steering_capacitance_rejects_a_fixed_charge():
    # a fixed 100 fC is no capacitor: 91 fF one way and 143 fF the other
    with pytest.raises(bench.BenchError):
        bench.steering_capacitance([(0.7, 100e-15, 100e-15), (1.1, 100e-15, 100e-15)], 1.8)


# Control step detector

def step_record(up_threshold, down_threshold, lag, masked_trips=False):
    # a first-order detector: tripped for lag ln(step / threshold) after each step
    _, steps = bench.step_points(bench.STEP_LEVEL)
    masked = steps[-1][0]
    t = np.arange(0.0, masked + bench.STEP_SPACING, 0.25)
    flag = np.zeros_like(t)
    for start, amplitude in steps:
        threshold = up_threshold if amplitude > 0 else down_threshold
        if abs(amplitude) > threshold and (start != masked or masked_trips):
            length = lag * math.log(abs(amplitude) / threshold)
            flag[(t >= start) & (t < start + length)] = 1.8
    return t, flag, steps, masked


def test_step_figures_read_each_threshold_and_the_lag():
    print("thresholds of 125 and 75 mV, lag 20 ns")
    t, flag, steps, masked = step_record(0.125, 0.075, 20.0)
    result = bench.step_figures(t, flag, 0.9, steps, masked)
    assert result["threshold_up"] == pytest.approx(0.125, abs=0.006)
    assert result["threshold_down"] == pytest.approx(0.075, abs=0.006)
    assert result["lag"] == pytest.approx(20.0, rel=0.1)


def test_step_figures_swap_with_the_thresholds():
    t, flag, steps, masked = step_record(0.075, 0.125, 40.0)
    result = bench.step_figures(t, flag, 0.9, steps, masked)
    assert result["threshold_up"] == pytest.approx(0.075, abs=0.006)
    assert result["threshold_down"] == pytest.approx(0.125, abs=0.006)
    assert result["lag"] == pytest.approx(40.0, rel=0.1)


def test_step_figures_fail_when_preset_does_not_mask():
    t, flag, steps, masked = step_record(0.1, 0.1, 20.0, masked_trips=True)
    with pytest.raises(bench.BenchError):
        bench.step_figures(t, flag, 0.9, steps, masked)


def test_step_figures_fail_when_nothing_trips():
    t, flag, steps, masked = step_record(0.5, 0.5, 20.0)
    with pytest.raises(bench.BenchError):
        bench.step_figures(t, flag, 0.9, steps, masked)


def test_step_figures_fail_when_every_step_trips():
    t, flag, steps, masked = step_record(0.01, 0.1, 20.0)
    with pytest.raises(bench.BenchError):
        bench.step_figures(t, flag, 0.9, steps, masked)


def test_step_figures_fail_on_a_missing_record():
    t, flag, steps, masked = step_record(0.1, 0.1, 20.0)
    keep = t < steps[5][0]
    with pytest.raises(bench.BenchError):
        bench.step_figures(t[keep], flag[keep], 0.9, steps, masked)


def test_fine_amplitudes_span_the_coarse_step_in_1_mv():
    print("fine steps around a coarse threshold of 155 mV")
    amplitudes = bench.fine_amplitudes(0.155)
    assert amplitudes[0] == pytest.approx(0.150)
    assert amplitudes[-1] == pytest.approx(0.160)
    assert np.allclose(np.diff(amplitudes), 0.001)


def test_step_thresholds_read_the_fine_steps_of_each_sign():
    print("a rising threshold of 152.5 mV and a falling one of 83.5 mV")
    durations = {a: (10.0 if a > 0.1525 else 0.0) for a in bench.fine_amplitudes(0.155)}
    durations.update({-a: (5.0 if a > 0.0835 else 0.0) for a in bench.fine_amplitudes(0.085)})
    up, down = bench.step_thresholds(durations)
    assert up == pytest.approx(0.1525, abs=1e-6)
    assert down == pytest.approx(0.0835, abs=1e-6)
    swapped = {-a: d for a, d in durations.items()}
    assert bench.step_thresholds(swapped) == pytest.approx([down, up], abs=1e-6)
    durations[0.151] = 10.0
    with pytest.raises(bench.BenchError):
        bench.step_thresholds(durations)


# Model build

def test_icarus_passes_real_values_as_parameters_and_variables(tmp_path):
    # Icarus 13 leaves a real port driven by a package parameter at 0, so the model
    # passes block values as parameters or variables only.
    print("real values through a port, a parameter and a variable in Icarus")
    build = tmp_path / "real_port.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "real_port_tb",
                    str(CASES / "real_port.sv")], check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(build)], check=True, capture_output=True, text=True).stdout
    lines = sorted(re.findall(r"value port=(\S+) parameter=(\S+)", output))
    assert len(lines) == 2, output
    (package_port, by_parameter), (by_variable, unset) = sorted(lines, key=lambda line: line[1], reverse=True)
    print(f"port driven by the package parameter reads {package_port}")
    assert float(by_parameter) == pytest.approx(0.348597, abs=1e-6)
    assert float(by_variable) == pytest.approx(0.348597, abs=1e-6)
    assert float(unset) == 0.0


# Printed parameters

PACKAGE = """package model_parameters;
    // a comment with localparam real IGNORED = 1.0;
    localparam string CORNER = "tt";
    localparam real VDD = 1.8;
    localparam int POINTS = 2;
    real vctrl_point [0:POINTS-1] = '{0.5, 1.2};
    real delay_rise [0:1][0:POINTS-1] = '{'{2.5, 1.5}, '{3.5, 0.0}};
    localparam real MIN_PULSE = 0.348597;
    localparam bit  STEP_SIGN = 1'b1;
endpackage
"""

PRINTED = """model: corner tt
parameter CORNER = tt
parameter VDD = 1.8
parameter POINTS = 2
parameter vctrl_point[0] = 0.5
parameter vctrl_point[1] = 1.2
parameter delay_rise[0][0] = 2.5
parameter delay_rise[0][1] = 1.5
parameter delay_rise[1][0] = 3.5
parameter delay_rise[1][1] = 0
parameter MIN_PULSE = 0.348597
parameter STEP_SIGN = 1
design STEER_WIDTH = 0.5
"""


def test_package_values_known_answer():
    values = bench.package_values(PACKAGE)
    assert values["CORNER"] == "tt"
    assert values["delay_rise[1][0]"] == 3.5
    assert values["vctrl_point[1]"] == 1.2
    assert values["STEP_SIGN"] == 1.0
    assert "IGNORED" not in values
    assert len(values) == 11


def test_equal_printed_values_pass():
    print("every written value printed once and equal")
    count = bench.compare_parameters(bench.package_values(PACKAGE), bench.printed_values(PRINTED))
    assert count == 11
    assert bench.printed_values(PRINTED, "design") == {"STEER_WIDTH": 0.5}


@pytest.mark.parametrize("line, value", [("parameter MIN_PULSE = 0.348597", "parameter MIN_PULSE = 0"),
                                         ("parameter delay_rise[0][1] = 1.5", "parameter delay_rise[0][1] = 3"),
                                         ("parameter CORNER = tt", "parameter CORNER = ss_hot")])
def test_one_differing_value_fails_and_is_named(line, value):
    name = line.split()[1]
    with pytest.raises(bench.BenchError, match=re.escape(name)):
        bench.compare_parameters(bench.package_values(PACKAGE), bench.printed_values(PRINTED.replace(line, value)))


def test_a_value_off_by_one_part_in_a_thousand_fails():
    printed = PRINTED.replace("parameter VDD = 1.8", "parameter VDD = 1.8018")
    with pytest.raises(bench.BenchError, match="VDD"):
        bench.compare_parameters(bench.package_values(PACKAGE), bench.printed_values(printed))


def test_a_value_the_model_never_printed_fails():
    printed = PRINTED.replace("parameter MIN_PULSE = 0.348597\n", "")
    with pytest.raises(bench.BenchError, match="MIN_PULSE was written but the model never printed it"):
        bench.compare_parameters(bench.package_values(PACKAGE), bench.printed_values(printed))


def test_a_value_missing_from_the_package_fails():
    package = PACKAGE.replace("    localparam real MIN_PULSE = 0.348597;\n", "")
    with pytest.raises(bench.BenchError, match="MIN_PULSE was printed by the model but is not in the parameters"):
        bench.compare_parameters(bench.package_values(package), bench.printed_values(PRINTED))


@pytest.mark.parametrize("line", ["parameter MIN_PULSE 0.348597", "parameter = 0.3", "parameter",
                                  "parameter MIN_PULSE = nan", "parameter MIN_PULSE = 0.3 0.4"])
def test_a_garbled_printed_line_fails(line):
    with pytest.raises(bench.BenchError):
        bench.printed_values(PRINTED.replace("parameter MIN_PULSE = 0.348597", line))


def test_a_value_printed_twice_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.printed_values(PRINTED + "parameter VDD = 1.8\n")


def test_a_garbled_package_fails():
    with pytest.raises(bench.BenchError, match="MIN_PULSE"):
        bench.package_values(PACKAGE.replace("0.348597", "0.34x"))
    with pytest.raises(bench.BenchError, match="delay_rise"):
        bench.package_values(PACKAGE.replace("3.5, 0.0", "3.5, ?"))


def test_the_model_prints_every_value_of_the_logic_parameters(tmp_path):
    # The whole model, built on the kept parameters, must print each of them as written.
    print("model build on tests/cases/logic_parameters.sv, printed values against the file")
    parameters = CASES / "logic_parameters.sv"
    root = CASES.parent.parent
    rtl = sorted(str(path) for path in (root / "rtl").glob("*.sv") if not path.name.endswith("_cosim.sv"))
    sources = [str(parameters)] + [str(root / "model" / name) for name in
                                   ["loop_blocks.sv", "loop_model.sv", "model_tb.sv"]] + rtl
    build = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "model_tb", *sources],
                   check=True, capture_output=True, text=True)
    output = _printed_only(build)
    assert bench.check_parameters(parameters, output) == len(bench.package_values(parameters.read_text()))


def _printed_only(build):
    # run the model until the first scenario line, which comes long after the values
    process = subprocess.Popen(["vvp", "-n", str(build), "+logic"], stdout=subprocess.PIPE, text=True)
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if line.startswith("scenario"):
                break
    finally:
        process.kill()
        process.wait()
    return "".join(lines)


# Lock window

def window_waves(schedule_ps, late_edge, early_edge, late_delay, early_delay, period=1.5625, flip=None):
    # Reference and tap 8 for a lateness schedule, with flags that follow ideal
    # samplers; flip names a lateness in ps whose late reading is inverted.
    t = np.arange(0, 1.0 + (len(schedule_ps) + 3) * period, 0.002)
    references, taps = [1.0], []
    for offset in schedule_ps:
        taps.append(references[-1] + period)
        references.append(references[-1] + period - offset * 1e-3)
    late_events, early_events = [], []
    for tap, reference, offset in zip(taps, references[1:], schedule_ps):
        lateness = tap - reference
        late = lateness > late_edge
        if flip is not None and offset == flip:
            late = not late
        # the square edges cross mid-level 5 ps after they begin
        late_events.append((reference + 0.005 + late_edge + late_delay, late))
        early_events.append((tap + 0.005 + early_edge + early_delay, -lateness > early_edge))

    def level(events):
        v = np.zeros_like(t)
        for moment, flagged in events:
            v[t >= moment] = 1.8 if flagged else 0.0
        return v
    return t, {"tap0": square(t, [(r, r + period / 2) for r in references]),
               "tap8": square(t, [(x, x + period / 2) for x in taps]),
               "late_w": level(late_events), "early_w": level(early_events)}


def test_window_offsets_sweep_both_sides_and_repeat_the_far_end():
    schedule = bench.window_offsets([30, 38, 46], settle=2, repeats=2)
    assert schedule == [0, 0, 30, 38, 46, 0, 46, 0, 46, 0, -30, -38, -46, 0, -46, 0, -46, 0, 0, 0]


def test_window_reference_shortens_the_period_by_the_lateness():
    source, stop = bench.window_reference(1.8, 1.5, [0, 100, -50], first=1.0)
    rises = [float(x[:-1]) for x in re.findall(r"(\S+n) 0 \S+n 1.8", source)]
    assert np.allclose(np.diff(rises), [1.5, 1.4], atol=1e-9)
    assert stop == pytest.approx(1.0 + 1.5 + 1.4 + 1.55)


def test_window_timing_known_answer():
    print("lock window from ideal samplers: late 97 ps, early 83 ps, flags 70 and 55 ps after")
    t, columns = window_waves(bench.window_offsets(), 0.097, 0.083, 0.070, 0.055)
    samples = bench.window_samples(t, columns, 0.9, 1.5625)
    timing = bench.window_timing(samples)
    assert timing["late"] == pytest.approx(0.097, abs=0.0085)
    assert timing["early"] == pytest.approx(0.083, abs=0.0085)
    assert timing["late_delay"] == pytest.approx(0.070 + 0.097 - timing["late"], abs=0.002)
    assert timing["early_delay"] == pytest.approx(0.055 + 0.083 - timing["early"], abs=0.002)


def test_window_timing_keeps_the_edges_apart():
    t, columns = window_waves(bench.window_offsets(), 0.060, 0.140, 0.050, 0.090)
    timing = bench.window_timing(bench.window_samples(t, columns, 0.9, 1.5625))
    assert timing["late"] < 0.08 < 0.12 < timing["early"]
    assert timing["late_delay"] < 0.07 < timing["early_delay"]


def test_window_edge_that_is_not_one_crossing_fails():
    t, columns = window_waves(bench.window_offsets(), 0.097, 0.083, 0.070, 0.055, flip=146)
    samples = bench.window_samples(t, columns, 0.9, 1.5625)
    with pytest.raises(bench.BenchError, match="not one crossing"):
        bench.window_timing(samples)


def test_window_edge_outside_the_sweep_fails():
    t, columns = window_waves(bench.window_offsets(), 0.250, 0.083, 0.070, 0.055)
    with pytest.raises(bench.BenchError, match="late edge lies outside the sweep"):
        bench.window_timing(bench.window_samples(t, columns, 0.9, 1.5625))


def test_window_without_flag_rises_past_the_edge_fails():
    t, columns = window_waves(bench.window_offsets(), 0.097, 0.083, 0.070, 0.055)
    columns["early_w"] = np.where(t > 60.0, 1.8, 0.0)
    with pytest.raises(bench.BenchError, match="early"):
        bench.window_timing(bench.window_samples(t, columns, 0.9, 1.5625))


def test_window_edge_between_samples_far_apart_fails():
    samples = [{"offset": -0.050, "early_w": False}, {"offset": -0.110, "early_w": True},
               {"offset": 0.090, "late_w": False}, {"offset": 0.106, "late_w": True}]
    assert bench.window_edge(samples, "late_w", +1) == pytest.approx(0.098)
    with pytest.raises(bench.BenchError, match="early edge lies between samples 50 and 110 ps"):
        bench.window_edge(samples, "early_w", -1)


def test_window_samples_of_a_line_that_passes_no_edge_fail():
    t, columns = window_waves(bench.window_offsets(), 0.097, 0.083, 0.070, 0.055)
    columns["tap8"] = np.zeros_like(t)
    with pytest.raises(bench.BenchError):
        bench.window_timing(bench.window_samples(t, columns, 0.9, 1.5625))


@pytest.mark.parametrize("band, vctrl", [(3, 0.6), (2, 0.6)])
def test_a_start_with_the_line_longer_than_a_period_locks_at_one_period(tmp_path, band, vctrl):
    # The gated line and the detector armed on the reference must not settle at two periods.
    root = CASES.parent.parent
    rtl = sorted(str(path) for path in (root / "rtl").glob("*.sv") if not path.name.endswith("_cosim.sv"))
    sources = [str(CASES / "logic_parameters.sv"), str(root / "model" / "loop_blocks.sv"),
               str(root / "model" / "loop_model.sv"), str(CASES / "long_line_start_tb.sv"), *rtl]
    build = tmp_path / "long_line.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "long_line_start_tb", *sources],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(build), f"+band={band}", f"+vctrl={vctrl}"], check=True,
                            capture_output=True, text=True, timeout=120).stdout
    start = re.search(r"^start band=\d line_ns=(\S+) period_ns=(\S+)", output, re.MULTILINE)
    end = re.search(r"^end band=\d line_ns=(\S+) locked=(\d) cal_fail=(\d)", output, re.MULTILINE)
    assert start and end, output
    print(f"band {band} from {float(start.group(1)):.3f} ns: line {float(end.group(1)):.3f} ns, "
          f"locked {end.group(2)}, cal_fail {end.group(3)}")
    assert float(start.group(1)) > 1.3 * float(start.group(2))
    assert end.group(3) == "1" or (end.group(2) == "1"
                                   and float(end.group(1)) == pytest.approx(float(start.group(2)), abs=0.05))
