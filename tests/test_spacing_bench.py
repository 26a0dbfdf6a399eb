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


def square(first, stop=STOP, since=-T):
    # Rising crossings at first + n T from since on, high for half a period,
    # 40 ps ramps.
    times, values = [0.0], [0.0]
    rise = first
    while rise - T < stop:
        if rise > since:
            for edge, before, after in ((rise, 0.0, VDD), (rise + T / 2, VDD, 0.0)):
                times += [edge - RAMP / 2, edge + RAMP / 2]
                values += [before, after]
        rise += T
    times, values = np.array(times), np.array(values)
    keep = np.concatenate([[True], np.diff(times) > 0])
    return times[keep], values[keep]


def line_waves(stages_ps, outputs_ps, reference_ps, start=1.2e-9, buffers_ps=None, opened=-T, stop=STOP):
    # tap0 rises at start + n T, each tap a stage later, each phase its
    # buffer and selector later, ph0 taken from tap 8. buf0 is the replica's
    # tap buffer on tap0. Edges that reach tap0 before opened are held out.
    buffers_ps = buffers_ps if buffers_ps is not None else [BUFFER_PS] * 9
    delays = np.concatenate([[0.0], np.cumsum(stages_ps)]) * PS

    def after(delay):
        return square(start + delay, stop, opened + delay)

    waves = {f"tap{k}": after(delays[k]) for k in range(9)}
    for k in range(9):
        waves[f"buf{k}"] = after(delays[k] + buffers_ps[k] * PS)
    for k in range(1, 8):
        waves[f"ph{k}"] = after(delays[k] + outputs_ps[k - 1] * PS)
    waves["ph0"] = after(delays[8] + outputs_ps[7] * PS)
    waves["pfd_ref"] = after(reference_ps * PS)
    return waves


def write_wr(path, waves, stop=STOP):
    grid = np.unique(np.concatenate([[0.0, stop]] + [times for times, _ in waves.values()]))
    grid = grid[(grid >= 0) & (grid <= stop)]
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


# line gate and the read window

def gate_passes(sampled, retimed, count=8):
    # The reference falls first. On each fall the gate's second flop takes
    # the first one's output and the first takes start, held high, from the
    # state the operating point left. Return the rises that enter the line.
    passed = []
    for k in range(count):
        retimed, sampled = sampled, True
        if retimed:
            passed.append(spacing_bench.FIRST_FALL + PERIOD_HALF + k * T)
    return passed


PERIOD_HALF = T / 2


@pytest.mark.parametrize("sampled, retimed", [(False, False), (True, False), (False, True), (True, True)])
def test_read_edge_follows_a_sure_edge(sampled, retimed):
    print(f"gate flops left at {int(sampled)}{int(retimed)} by the operating point")
    assert spacing_bench.GATE_FLOPS == 2
    passed = np.array(gate_passes(sampled, retimed))
    entering = passed[passed >= spacing_bench.READ_FROM - 1e-12]
    assert len(entering) and entering[0] == pytest.approx(spacing_bench.READ_FROM)
    assert np.min(np.abs(passed - (entering[0] - T))) < 1e-15
    assert spacing_bench.STOP > spacing_bench.READ_FROM + T + 1e-9


@pytest.mark.parametrize("held_out", [0, 1])
def test_late_gate_reads_the_same(tmp_path, held_out):
    print(f"first {held_out} reference edges held out by the gate, the deck's stop")
    tap0 = spacing_bench.FIRST_FALL + PERIOD_HALF + 350 * PS
    stages = [250, 250, 270, 250, 225, 255, 250, 250]
    results = []
    for opened in (-T, tap0 + (held_out - 0.5) * T):
        waves = line_waves(stages, [300] * 8, 300, start=tap0, opened=opened, stop=spacing_bench.STOP)
        path = write_wr(tmp_path / f"open{len(results)}.wr", waves, spacing_bench.STOP)
        error, intervals, _ = spacing_bench.read_run(path, VDD)
        results.append((error, np.asarray(intervals)))
    assert results[1][0] / PS == pytest.approx(results[0][0] / PS, abs=0.05)
    assert results[1][1] / PS == pytest.approx(stages, abs=0.05)


# search for the lock point

BANDS = spacing_bench.BANDS["tt"]


def test_first_step_uses_the_band_gain():
    print("band 1 at 0.735 V, 164.7 ps early: down by 57.6 mV")
    band, vctrl = spacing_bench.next_point([(1, 0.735, -164.691 * PS)], BANDS, VDD)
    assert band == 1
    assert vctrl == pytest.approx(0.677416, abs=1e-5)


def test_later_steps_follow_the_secant():
    print("band 1 with 2 ns/V, locking at 0.68 V: 40 ps early at 0.70 V, 40 ps late at 0.66 V")
    history = [(1, 0.70, -40 * PS), (1, 0.66, 40 * PS)]
    band, vctrl = spacing_bench.next_point(history, BANDS, VDD)
    assert band == 1
    assert vctrl == pytest.approx(0.68, abs=1e-6)


@pytest.mark.parametrize("error_ps, expected", [(-400, (2, 0.9)), (1200, (0, 0.62)), (300, (1, 0.735 + 300 / 2860))])
def test_step_past_a_clamp_moves_band(error_ps, expected):
    print(f"band 1, {error_ps} ps off")
    band, vctrl = spacing_bench.next_point([(1, 0.735, error_ps * PS)], BANDS, VDD)
    assert (band, vctrl) == (expected[0], pytest.approx(expected[1]))


def test_band_switch_restarts_the_gain():
    print("first run in band 2 after band 1: nominal gain of band 2")
    history = [(1, 0.735, -300 * PS), (2, 0.9, 100 * PS)]
    band, vctrl = spacing_bench.next_point(history, BANDS, VDD)
    assert band == 2
    assert vctrl == pytest.approx(0.9 + 100 * PS / 2.0e-9)


@pytest.mark.parametrize("history", [[(1, 0.70, -60 * PS), (1, 0.67, -80 * PS)],
                                     [(1, 0.70, -60 * PS), (1, 0.70, -50 * PS)]])
def test_delay_that_does_not_fall_fails(history):
    print(f"runs {history}")
    with pytest.raises(MeasureError):
        spacing_bench.next_point(history, BANDS, VDD)


# tap level

TOP = (ROOT / "blocks" / "llatik.spice").read_text()
TAP_NETS = ([f"tap{k}" for k in range(9)] + ["ref_buf"] + [f"tb{k}" for k in range(1, 9)]
            + [f"ph{k}" for k in range(8)] + ["pfd_ref", "start_retimed", "line_in", "pbias", "nslow", "b0", "b1"])


def connections(text):
    # net -> set of (element, pin index, value or cell)
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found = {}
    for line in lines:
        fields = [field for field in line.split() if "=" not in field]
        if fields[0].startswith("."):
            continue
        for pin, net in enumerate(fields[1:-1]):
            found.setdefault(net, set()).add((fields[0], pin, fields[-1]))
    return found


def test_tap_level_keeps_every_tap_load():
    print("every tap, tap buffer and phase net sees the same elements as in the top level")
    top, level = connections(TOP), connections(spacing_bench.tap_level(TOP))
    for net in TAP_NETS:
        assert level[net] == top[net], net


def test_tap_level_leaves_out_the_loop():
    print("pump, filter, comparator, step detector, activity detector and divider left out, step held")
    text = spacing_bench.tap_level(TOP)
    names = {line.split()[0] for line in text.splitlines() if line.strip()}
    assert not names & set(spacing_bench.LEFT_OUT)
    assert "xline" in names and "xcorr" in names and "xgate" in names
    assert "vheld_step step vss 0" in text
    assert text.startswith("* Llatik top level") and ".subckt llatik_taps ref_in" in text
    assert text.rstrip().endswith(".ends llatik_taps")


def test_top_level_without_a_block_fails():
    print("a top level with no divider")
    text = "\n".join(line for line in TOP.splitlines() if not line.startswith("xdiv "))
    with pytest.raises(MeasureError, match="xdiv"):
        spacing_bench.tap_level(text)


def test_deck_holds_start_and_freeze():
    print("open-loop deck: start and freeze high, band strapped, trtol 1")
    text = spacing_bench.deck("* includes", "llatik_taps", 2, 0.81, VDD)
    assert "vstart start_in 0 1.8" in text and "vfreeze freeze_in 0 1.8" in text
    assert "vband0 band0_in 0 0.0" in text and "vband1 band1_in 0 1.8" in text
    assert "vforce xdut.vctrl 0 0.810000" in text
    assert "trtol=1" in text and ".ic" not in text
    assert "vref ref_source 0 pulse(1.8 0 5e-11 " in text
    assert f"tran 5p {spacing_bench.STOP:.6g}" in text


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
