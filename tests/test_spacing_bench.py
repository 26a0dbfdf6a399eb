# Tap spacing measure tests

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import spacing_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
T = 2e-9
PS = 1e-12
RAMP = 40e-12
STOP = 6.5 * T
BUFFER_PS = 120


def square(first, stop=STOP):
    # Rising crossings at first + n T, high for half a period, 40 ps ramps.
    times, values = [0.0], [0.0]
    rise = first
    while rise - T < stop:
        if rise > -T:
            for edge, before, after in ((rise, 0.0, VDD), (rise + T / 2, VDD, 0.0)):
                times += [edge - RAMP / 2, edge + RAMP / 2]
                values += [before, after]
        rise += T
    times, values = np.array(times), np.array(values)
    keep = np.concatenate([[True], np.diff(times) > 0])
    return times[keep], values[keep]


def line_waves(stages_ps, outputs_ps, reference_ps, start=1.2e-9, buffers_ps=None):
    # tap0 rises at start + n T, each tap a stage later, each phase its
    # buffer and selector later, ph0 taken from tap 8. buf0 is the replica's
    # tap buffer on tap0.
    buffers_ps = buffers_ps if buffers_ps is not None else [BUFFER_PS] * 9
    taps = start + np.concatenate([[0.0], np.cumsum(stages_ps)]) * PS
    waves = {f"tap{k}": square(taps[k]) for k in range(9)}
    for k in range(9):
        waves[f"buf{k}"] = square(taps[k] + buffers_ps[k] * PS)
    for k in range(1, 8):
        waves[f"ph{k}"] = square(taps[k] + outputs_ps[k - 1] * PS)
    waves["ph0"] = square(taps[8] + outputs_ps[7] * PS - T)
    waves["pfd_ref"] = square(start + reference_ps * PS)
    return waves


def write_wr(path, waves):
    grid = np.unique(np.concatenate([[0.0, STOP]] + [times for times, _ in waves.values()]))
    grid = grid[(grid >= 0) & (grid <= STOP)]
    columns = [grid] + [np.interp(grid, times, values) for times, values in waves.values()]
    with open(path, "w") as file:
        file.write(" " + " ".join(["time", *waves]) + "\n")
        for row in np.column_stack(columns):
            file.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def measured(tmp_path, stages_ps, outputs_ps=None, reference_ps=300, buffers_ps=None):
    outputs_ps = outputs_ps if outputs_ps is not None else [300] * 8
    waves = line_waves(stages_ps, outputs_ps, reference_ps, buffers_ps=buffers_ps)
    path = write_wr(tmp_path / "spacing.wr", waves)
    error, intervals, parts = spacing_bench.read_run(path, VDD)
    measured.parts = parts
    return error / PS, np.asarray(intervals) / PS


# known answers

def test_even_line_in_lock(tmp_path):
    print("even line, buffers 300 ps, longer than a stage")
    error, intervals = measured(tmp_path, [250] * 8)
    assert error == pytest.approx(0, abs=0.05)
    assert intervals == pytest.approx([250] * 8, abs=0.05)


def test_slow_line_is_brought_to_lock(tmp_path):
    print("every stage 260 ps: 80 ps late, an eighth of it off each stage")
    error, intervals = measured(tmp_path, [260] * 8, [300] * 7 + [300])
    assert measured.parts["stage_error_ps"] == pytest.approx(0, abs=0.05)
    assert error == pytest.approx(80, abs=0.05)
    assert intervals == pytest.approx([250] * 8, abs=0.05)


def test_fast_line_is_brought_to_lock(tmp_path):
    print("every stage 245 ps: 40 ps early")
    error, intervals = measured(tmp_path, [245] * 8)
    assert error == pytest.approx(-40, abs=0.05)
    assert intervals == pytest.approx([250] * 8, abs=0.05)


def test_late_output_path_lands_on_the_last_interval(tmp_path):
    print("tap 8's path 16 ps slower than the replica")
    error, intervals = measured(tmp_path, [250] * 8, [300] * 7 + [316])
    assert error == pytest.approx(16, abs=0.05)
    assert intervals == pytest.approx([248] * 7 + [264], abs=0.05)
    assert measured.parts["path_spread_ps"] == pytest.approx(16, abs=0.05)
    assert measured.parts["stage_error_ps"] == pytest.approx(0, abs=0.05)
    worst, index = spacing_bench.worst_error(intervals * PS, T)
    assert (worst / PS, index) == (pytest.approx(14, abs=0.05), 8)


def test_slow_replica_lands_on_the_first_interval(tmp_path):
    print("replica 24 ps slower than the phase paths")
    error, intervals = measured(tmp_path, [250] * 8, reference_ps=324)
    assert error == pytest.approx(-24, abs=0.05)
    assert intervals == pytest.approx([229] + [253] * 7, abs=0.05)


def test_uneven_stages(tmp_path):
    print("stage 3 long and stage 5 short, total one period")
    stages = [250, 250, 270, 250, 225, 255, 250, 250]
    error, intervals = measured(tmp_path, stages)
    assert error == pytest.approx(0, abs=0.05)
    assert intervals == pytest.approx(stages, abs=0.05)
    assert measured.parts["stage_error_ps"] == pytest.approx(25, abs=0.05)
    assert measured.parts["path_spread_ps"] == pytest.approx(0, abs=0.05)


# split of the paths

def test_slow_buffer_is_told_from_its_selector(tmp_path):
    print("tap buffer 3 is 18 ps slow and its selector 18 ps fast")
    buffers = [BUFFER_PS] * 9
    buffers[3] += 18
    outputs = [300] * 8
    error, intervals = measured(tmp_path, [250] * 8, outputs, buffers_ps=buffers)
    assert measured.parts["buffer_spread_ps"] == pytest.approx(18, abs=0.05)
    assert measured.parts["selector_spread_ps"] == pytest.approx(18, abs=0.05)
    assert measured.parts["path_spread_ps"] == pytest.approx(0, abs=0.05)
    assert intervals == pytest.approx([250] * 8, abs=0.05)


def test_slow_replica_buffer_and_late_selector(tmp_path):
    print("replica buffer 10 ps slow and its selector 10 ps fast, ph6's selector 25 ps slow")
    buffers = [BUFFER_PS] * 9
    buffers[0] += 10
    outputs = [300] * 8
    outputs[5] += 25
    error, intervals = measured(tmp_path, [250] * 8, outputs, buffers_ps=buffers)
    assert measured.parts["buffer_spread_ps"] == pytest.approx(10, abs=0.05)
    assert measured.parts["selector_spread_ps"] == pytest.approx(25 + 10, abs=0.05)
    assert measured.parts["path_spread_ps"] == pytest.approx(25, abs=0.05)
    assert error == pytest.approx(0, abs=0.05)


def test_buffer_after_its_phase_fails(tmp_path):
    print("buf4 rises after ph4")
    buffers = [BUFFER_PS] * 9
    buffers[4] = 320
    with pytest.raises(MeasureError, match="order"):
        measured(tmp_path, [250] * 8, buffers_ps=buffers)


# worst interval

@pytest.mark.parametrize("first, second, expected", [(20, -25, 5), (-25, 20, 3)])
def test_worst_in_both_orders(first, second, expected):
    print(f"deviations {first} and {second} ps")
    intervals = [250.0] * 8
    intervals[2] += first
    intervals[4] += second
    worst, index = spacing_bench.worst_error(np.array(intervals) * PS, T)
    assert worst / PS == pytest.approx(25)
    assert index == expected


def test_lock_intervals_add_up_to_the_period():
    print("intervals at lock add up to one period")
    positions = np.array([300, 560, 800, 1070, 1320, 1540, 1800, 2060, 2330]) * PS
    error, intervals = spacing_bench.lock_intervals(positions, T)
    assert error / PS == pytest.approx(30)
    assert np.sum(intervals) == pytest.approx(T)


# inputs that must fail

def test_stopped_phase_fails(tmp_path):
    print("ph5 never rises")
    waves = line_waves([250] * 8, [300] * 8, 300)
    waves["ph5"] = (np.array([0.0, STOP]), np.array([0.0, 0.0]))
    path = write_wr(tmp_path / "spacing.wr", waves)
    with pytest.raises(MeasureError, match="ph5"):
        spacing_bench.read_run(path, VDD)


def test_out_of_order_phases_fail(tmp_path):
    print("ph3 ahead of ph2")
    with pytest.raises(MeasureError, match="order"):
        measured(tmp_path, [250] * 8, [300, 300, 40, 300, 300, 300, 300, 300])


def test_missing_column_fails(tmp_path):
    print("a run with no ph3 column")
    shutil.copy(CASES / "spacing_missing_column.wr", tmp_path / "spacing.wr")
    with pytest.raises(MeasureError, match="ph3"):
        spacing_bench.read_run(tmp_path / "spacing.wr", VDD)


def test_garbled_file_fails(tmp_path):
    print("a run with a field that is not a number")
    shutil.copy(CASES / "spacing_garbled.wr", tmp_path / "spacing.wr")
    with pytest.raises(MeasureError, match="not a number"):
        spacing_bench.read_run(tmp_path / "spacing.wr", VDD)


def test_missing_file_fails(tmp_path):
    print("no run file")
    with pytest.raises(MeasureError, match="not found"):
        spacing_bench.read_run(tmp_path / "spacing.wr", VDD)


@pytest.mark.parametrize("positions", [[1.0] * 8, [1.0] * 8 + [np.nan]])
def test_lock_intervals_reject_bad_input(positions):
    print(f"positions {positions}")
    with pytest.raises(MeasureError):
        spacing_bench.lock_intervals(np.array(positions) * PS, T)


def test_stage_error_is_taken_at_lock(tmp_path):
    print("stage 3 of a slow line 20 ps longer than the others")
    stages = [260] * 8
    stages[2] = 280
    error, intervals = measured(tmp_path, stages)
    assert error == pytest.approx(100, abs=0.05)
    assert measured.parts["stage_error_ps"] == pytest.approx(280 * 2000 / 2100 - 250, abs=0.05)
    assert np.sum(intervals) == pytest.approx(2000, abs=0.05)
