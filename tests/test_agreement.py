# Agreement bench tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
T = 2e-9
STEP = 150 * PS


def first_order(share, aligned, step, lead=5, after=40, period=T, start=10e-9):
    # Ref rises with the period stepped after the aligned rise, and fb rises
    # of a loop that removes the share of its error every period.
    rises = [start + period * k for k in range(lead + 1)]
    errors = [0.0] * lead + [aligned]
    error = aligned
    for k in range(after):
        rises.append(rises[-1] + period + step)
        error = error * (1 - share) - (step if k == 0 else 0.0)
        errors.append(error)
    rises = np.array(rises)
    return rises, rises + np.array(errors), np.array(errors[lead + 1:])


# stimulus

def test_stepped_pulse_known_answer():
    print("pulse from 37 ns with a 1.94 ns period")
    text = agreement.stepped_pulse(1.8, T, -60 * PS, 37e-9)
    assert text.startswith("[ ") and text.endswith(" ]")
    values = [float(field) for field in text[1:-1].split()]
    assert values == pytest.approx([0, 1.8, 37e-9, 100 * PS, 100 * PS, 870 * PS, 1.94e-9], rel=1e-9)
    longer = [float(field) for field in agreement.stepped_pulse(1.8, T, 60 * PS, 37e-9)[1:-1].split()]
    assert longer[6] == pytest.approx(2.06e-9) and longer[5] == pytest.approx(930 * PS)


# response

def test_step_response_known_answer():
    print("first-order loop, share 0.1, aligned at +10 ps")
    ref, fb, expected = first_order(0.1, 10 * PS, STEP)
    response = agreement.step_response(ref, fb, T, STEP)
    assert response["aligned"] == pytest.approx(10 * PS, abs=1e-15)
    assert response["errors"][0] == pytest.approx(9 * PS - STEP, abs=1e-15)
    assert np.allclose(response["errors"], expected, atol=1e-15)
    assert response["step_time"] == pytest.approx(ref[5])


def test_step_response_sign_follows_the_edges():
    print("swapping ref and fb flips the sign")
    ref, fb, _ = first_order(0.1, 10 * PS, STEP)
    response = agreement.step_response(ref, fb, T, STEP)
    assert response["errors"][0] < -100 * PS
    late = agreement.step_response(ref, ref - (fb - ref), T, STEP)
    assert late["errors"][0] > 100 * PS


def test_step_response_without_a_step_fails():
    rises = 10e-9 + T * np.arange(40)
    with pytest.raises(MeasureError, match="no ref interval"):
        agreement.step_response(rises, rises + 5 * PS, T, STEP)


def test_step_response_with_a_period_that_falls_back_fails():
    ref, fb, _ = first_order(0.1, 0.0, STEP)
    intervals = np.diff(ref)
    intervals[20] = T
    ref = np.concatenate(([ref[0]], ref[0] + np.cumsum(intervals)))
    with pytest.raises(MeasureError, match="falls back"):
        agreement.step_response(ref, fb, T, STEP)


def test_extra_fb_pulse_fails():
    ref, fb, _ = first_order(0.1, 0.0, STEP)
    fb = np.sort(np.append(fb, fb[12] + 30 * PS))
    with pytest.raises(MeasureError, match="two fb rises"):
        agreement.step_response(ref, fb, T, STEP)


def test_missing_fb_pulse_fails():
    ref, fb, _ = first_order(0.1, 0.0, STEP)
    fb = np.delete(fb, 15)
    with pytest.raises(MeasureError):
        agreement.step_response(ref, fb, T, STEP)


# comparison

def test_step_error_known_answer_and_worst_in_both_orders():
    print("worst difference of 30 ps in a 150 ps step is 20%")
    transistor = np.array([-150, -120, -90, -60]) * PS
    model = np.array([-150, -130, -60, -59]) * PS
    assert agreement.step_error_pct(transistor, model, STEP) == (pytest.approx(20.0), 2)
    assert agreement.step_error_pct(model, transistor, STEP) == (pytest.approx(20.0), 2)
    model = np.array([-150, -90, -88, -60]) * PS
    assert agreement.step_error_pct(transistor, model, STEP) == (pytest.approx(20.0), 1)


def test_step_error_uses_the_common_samples_only():
    transistor = np.array([-150, -135]) * PS
    model = np.array([-150, -135, -10]) * PS
    assert agreement.step_error_pct(transistor, model, STEP)[0] == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        agreement.step_error_pct([], model, STEP)


def test_step_error_catches_a_gain_twice_too_high():
    _, _, slow = first_order(0.075, 0.0, STEP)
    _, _, fast = first_order(0.15, 0.0, STEP)
    assert agreement.step_error_pct(slow, fast, STEP)[0] > 20


def test_correction_share_known_answers():
    print("fitted shares of 0.1 and 0.05")
    _, _, errors = first_order(0.1, 0.0, STEP)
    assert agreement.correction_share(errors) == pytest.approx(0.1, rel=1e-6)
    _, _, errors = first_order(0.05, 0.0, STEP)
    assert agreement.correction_share(errors) == pytest.approx(0.05, rel=1e-6)
    assert agreement.correction_share(errors[:3]) is None


def test_settle_periods_known_answer():
    errors = np.array([-150, -100, -20, 14, -16, 10, 5]) * PS
    assert agreement.settle_periods(errors, STEP) == 5
    assert agreement.settle_periods(errors[:5], STEP) is None
    assert agreement.settle_periods(np.zeros(4), STEP) == 0


# model parameters and model output

def test_parameters_known_table():
    parameters = agreement.read_parameters(CASES / "agreement_parameters.sv")
    assert parameters["delay_rise"].shape == (4, 9)
    assert parameters["CAPACITANCE"] == pytest.approx(5e-12)
    assert agreement.rise_delay(parameters, 2, 0.85) == pytest.approx(2e-9)
    assert agreement.rise_delay(parameters, 2, 0.9) == pytest.approx(1.8e-9)
    assert agreement.vctrl_for_rise(parameters, 2, 2e-9) == pytest.approx(0.85, abs=1e-9)
    assert agreement.vctrl_for_rise(parameters, 2, 2.2e-9) == pytest.approx(0.8, abs=1e-9)
    assert agreement.vctrl_for_rise(parameters, 2, 10e-9) is None


def test_band_and_formula_share():
    print("band 2 locks at 0.85 V, share 100 uA * 4 ns/V / 5 pF")
    parameters = agreement.read_parameters(CASES / "agreement_parameters.sv")
    assert agreement.model_band(parameters, T)[0] == 2
    assert agreement.model_band(parameters, 2.4e-9)[0] == 3
    share, gain = agreement.formula_share(parameters, 2, 0.85)
    assert gain == pytest.approx(4e-9)
    assert share == pytest.approx(0.08)


@pytest.mark.parametrize("name", ["agreement_parameters_garbled.sv", "agreement_parameters_short.sv",
                                  "agreement_parameters_absent.sv"])
def test_bad_parameters_fail(name):
    with pytest.raises(MeasureError):
        agreement.read_parameters(CASES / name)


def test_model_output_known_answer():
    print("model output with share 0.1, aligned at +10 ps")
    run = agreement.parse_model((CASES / "agreement_model_run.txt").read_text())
    assert run["summary"]["agreement_lock"]["locked"] == 1
    response = agreement.step_response(run["reference"], run["ph0"], T, STEP)
    assert response["aligned"] == pytest.approx(10 * PS, abs=1e-15)
    assert response["errors"][0] == pytest.approx(9 * PS - STEP, abs=1e-15)
    assert agreement.correction_share(response["errors"]) == pytest.approx(0.1, rel=1e-4)
    assert len(run["locked"]) == 1


@pytest.mark.parametrize("name", ["agreement_model_garbled.txt", "agreement_model_truncated.txt"])
def test_bad_model_output_fails(name):
    with pytest.raises(MeasureError):
        agreement.parse_model((CASES / name).read_text())


def test_unknown_model_line_fails():
    text = (CASES / "agreement_model_run.txt").read_text() + "sample 3000.0\n"
    with pytest.raises(MeasureError):
        agreement.parse_model(text)


def test_shorter_period_reads_late():
    print("a period 150 ps shorter leaves the line 150 ps late")
    ref, fb, expected = first_order(0.1, 0.0, -STEP)
    response = agreement.step_response(ref, fb, T, -STEP)
    assert response["errors"][0] == pytest.approx(STEP, abs=1e-15)
    assert np.allclose(response["errors"], expected, atol=1e-15)
    with pytest.raises(MeasureError, match="stepped period"):
        agreement.step_response(ref, fb, T, -1.5 * STEP)


def test_step_faults_name_each_trip():
    quiet = {"hold_rises": 0, "switchovers": 0, "window_flags": 0}
    assert agreement.step_faults(quiet, 0, 0, 1) == []
    faults = agreement.step_faults({"hold_rises": 1, "switchovers": 0, "window_flags": 3}, 0, 2, 1)
    assert faults == ["hold rose 1 times", "early or late rose 3 times", "the model's switched toggled 2 times"]
    assert agreement.step_faults(quiet, 0, 0, 0) == ["the model's locked fell"]


def wave(times, **signals):
    # piecewise-linear digital signals from (time, level) corners
    time = np.linspace(0, times, 2001)
    columns = {"time": time}
    for name, corners in signals.items():
        moments, levels = zip(*corners)
        columns[name] = np.interp(time, moments, levels)
    return columns


def test_transistor_checks_known_answer():
    print("one hold pulse, one switchover and one late flag after the step")
    high, low = 1.8, 0.0
    columns = wave(200e-9,
                   start=[(0, low), (100e-9, low), (100.1e-9, high), (200e-9, high)],
                   sel_enable=[(0, low), (130e-9, low), (130.1e-9, high), (200e-9, high)],
                   hold=[(0, low), (150e-9, low), (150.1e-9, high), (151e-9, high), (151.1e-9, low), (200e-9, low)],
                   switched=[(0, low), (150e-9, low), (150.1e-9, high), (200e-9, high)],
                   early=[(0, low), (110e-9, low), (110.1e-9, high), (112e-9, high), (112.1e-9, low), (200e-9, low)],
                   late=[(0, low), (160e-9, low), (160.1e-9, high), (162e-9, high), (162.1e-9, low), (200e-9, low)])
    checks = agreement.transistor_checks(columns, {"step_time": 140e-9}, high)
    assert checks == {"start_ns": pytest.approx(100.05, abs=0.1), "hold_rises": 1, "switchovers": 1,
                      "window_flags": 1}
    with pytest.raises(MeasureError, match="sel_enable is low"):
        agreement.transistor_checks(columns, {"step_time": 120e-9}, high)
    columns["start"] = np.zeros_like(columns["start"])
    with pytest.raises(MeasureError, match="start never rose"):
        agreement.transistor_checks(columns, {"step_time": 140e-9}, high)


def test_start_error_reads_the_first_edge_after_start():
    print("fb 60 ps early from the first rise after start at 6 ns")
    time = np.linspace(0, 20e-9, 20001)
    rises = 1e-9 + T * np.arange(10)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for rise in rises:
        ref[(time >= rise) & (time < rise + T / 2)] = 1.8
        early = rise - (60 * PS if rise > 6e-9 else 150 * PS)
        fb[(time >= early) & (time < early + T / 2)] = 1.8
    wave = {"time": time, "ref": ref, "fb": fb}
    assert agreement.start_error(wave, 6.0, 1.8) == pytest.approx(-60 * PS, abs=2 * PS)
    assert agreement.start_error(wave, 0.0, 1.8) == pytest.approx(-150 * PS, abs=2 * PS)
    with pytest.raises(MeasureError, match="no fb rise after start"):
        agreement.start_error(wave, 30.0, 1.8)


# Printed parameters and the start from lock

def test_printed_parameter_lines_are_model_lines():
    text = ("parameter MIN_PULSE = 0.348597\ndesign STEER_WIDTH = 0.5\n"
            + (CASES / "agreement_model_run.txt").read_text())
    run = agreement.parse_model(text)
    assert run["summary"]["agreement_lock"]["locked"] == 1


def test_printed_parameters_that_differ_fail_as_a_measure_error(tmp_path):
    path = tmp_path / "model_parameters.sv"
    path.write_text("package model_parameters;\n    localparam real MIN_PULSE = 0.348597;\nendpackage\n")
    assert agreement.check_printed(path, "parameter MIN_PULSE = 0.348597\n") == 1
    with pytest.raises(MeasureError, match="MIN_PULSE"):
        agreement.check_printed(path, "parameter MIN_PULSE = 0\n")
    with pytest.raises(MeasureError, match="MIN_PULSE"):
        agreement.check_printed(path, "")


def test_lock_bound_holds_both_signs():
    agreement.check_lock(9 * PS)
    agreement.check_lock(-9 * PS)
    for aligned in (11 * PS, -11 * PS, float("nan")):
        with pytest.raises(MeasureError, match="from lock before the step"):
            agreement.check_lock(aligned)


def line_alone(lock, gain=1e-9):
    # error of the line alone falling 1 ns/V through the lock point
    def evaluate(folder, name, points, period, vdd):
        return [(lock - value) * gain for _, value in points], 1.0, None
    return evaluate


def test_line_lock_known_answer(monkeypatch):
    print("line alone with its lock 40 mV above the model's estimate")
    monkeypatch.setattr(agreement.lock_search, "evaluate_line", line_alone(0.89))
    assert agreement.line_lock(None, 2, 0.85, 1.8) == pytest.approx(0.89, abs=1e-9)
    monkeypatch.setattr(agreement.lock_search, "evaluate_line", line_alone(0.81))
    assert agreement.line_lock(None, 2, 0.85, 1.8) == pytest.approx(0.81, abs=1e-9)


def test_line_lock_outside_the_points_fails(monkeypatch):
    monkeypatch.setattr(agreement.lock_search, "evaluate_line", line_alone(1.0))
    with pytest.raises(MeasureError, match="no lock point"):
        agreement.line_lock(None, 2, 0.85, 1.8)


def test_line_lock_with_no_edge_at_the_crossing_fails(monkeypatch):
    def evaluate(folder, name, points, period, vdd):
        return [np.inf for _ in points], 1.0, None
    monkeypatch.setattr(agreement.lock_search, "evaluate_line", evaluate)
    with pytest.raises(MeasureError):
        agreement.line_lock(None, 2, 0.85, 1.8)


def test_settled_error_reads_the_rises_before_the_alignment():
    rises = np.arange(12) * T
    feedback = rises + np.where(np.arange(12) < 9, 3 * PS, -40 * PS)
    assert agreement.settled_error(rises, feedback, rises[10], T) == pytest.approx(3 * PS, abs=1e-15)
    assert agreement.settled_error(rises, rises - 5 * PS, rises[10], T) == pytest.approx(-5 * PS, abs=1e-15)
    with pytest.raises(MeasureError, match="settled error"):
        agreement.settled_error(rises, feedback, rises[3], T)


# edges before start
def test_after_drops_edges_before_start():
    rises = np.array([0.1e-9, 5.0e-9, 7.0e-9])
    assert list(agreement.after(rises, 2.0e-9)) == [5.0e-9, 7.0e-9]
    assert list(agreement.after(rises, 8.0e-9)) == []


def test_first_rise_of_start_and_missing_start():
    time = np.linspace(0.0, 10e-9, 101)
    start = np.where(time >= 4e-9, 1.8, 0.0)
    assert agreement.first_rise(time, start, 0.9) == pytest.approx(4e-9, abs=0.11e-9)
    with pytest.raises(MeasureError):
        agreement.first_rise(time, np.zeros_like(time), 0.9)



# lock window and held lock

def test_window_known_answer():
    print("60 ps plus 10 ps fits a 76 ps late window, 80 ps does not")
    parameters = {"WINDOW_LATE": 0.076, "WINDOW_EARLY": 0.0784}
    assert agreement.check_window(parameters, -60 * PS, 10 * PS) == pytest.approx(76 * PS)
    with pytest.raises(MeasureError, match="76.0 ps lock window"):
        agreement.check_window(parameters, -80 * PS, 10 * PS)


def test_window_follows_the_sign_of_the_step():
    parameters = {"WINDOW_LATE": 0.060, "WINDOW_EARLY": 0.100}
    assert agreement.check_window(parameters, 80 * PS, 10 * PS) == pytest.approx(100 * PS)
    with pytest.raises(MeasureError, match="WINDOW_LATE"):
        agreement.check_window(parameters, -80 * PS, 10 * PS)


def test_window_missing_or_garbled_fails():
    with pytest.raises(MeasureError, match="no WINDOW_LATE"):
        agreement.check_window({"WINDOW_EARLY": 0.1}, -60 * PS, 10 * PS)
    for value in (0.0, -0.08, float("nan")):
        with pytest.raises(MeasureError, match="not a window"):
            agreement.check_window({"WINDOW_LATE": value}, -60 * PS, 10 * PS)


def test_held_lock_counts_the_last_periods():
    print("four periods inside 6 ps, after a 20 ps error")
    errors = np.array([20, 9, 5, -4, 3, 5.5]) * PS
    assert agreement.held_lock(errors, 6 * PS, 4)
    assert not agreement.held_lock(errors, 6 * PS, 5)
    assert not agreement.held_lock(-errors[:-1] * 2, 6 * PS, 4)
    assert agreement.held_lock(-errors, 6 * PS, 4)
    assert not agreement.held_lock(np.append(errors, -6.5 * PS), 6 * PS, 4)


def test_held_lock_with_too_few_or_bad_errors():
    assert not agreement.held_lock([], 6 * PS, 4)
    assert not agreement.held_lock(np.array([1, 1, 1]) * PS, 6 * PS, 4)
    assert not agreement.held_lock(np.array([1, 1, float("nan"), 1]) * PS, 6 * PS, 4)


def test_errors_since_known_answer():
    print("fb 3 ps late after enable at 20 ns, 150 ps early before")
    ref = 1e-9 + T * np.arange(20)
    fb = ref + np.where(ref > 20e-9, 3 * PS, -150 * PS)
    errors = agreement.errors_since(ref, fb, 20e-9)
    assert len(errors) == np.count_nonzero(fb > 20e-9)
    assert np.allclose(errors, 3 * PS, atol=1e-15)
    assert np.allclose(agreement.errors_since(ref, ref - (fb - ref), 20e-9), -3 * PS, atol=1e-15)
    assert len(agreement.errors_since(ref, fb, 50e-9)) == 0
    with pytest.raises(MeasureError, match="two fb rises"):
        agreement.errors_since(ref, np.sort(np.append(fb, fb[-3] + 20 * PS)), 20e-9)
