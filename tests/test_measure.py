# Loop and strike measure tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

from waves import PS, RAMP, T, VDD  # noqa: E402

LEVEL = VDD / 2
NS = 1e-9


from waves import clock, level, ramps, steps, write_wr  # noqa: E402


def rises_of(pulses):
    times, values = ramps(pulses)
    return measure.edges(times, values, LEVEL)


def post(script, folder, vdd=VDD):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# edges and phase error

def test_edges_rising_and_falling():
    times, values = ramps(clock(20 * NS, delay=0.3 * NS))
    rises = measure.edges(times, values, LEVEL)
    falls = measure.edges(times, values, LEVEL, rising=False)
    assert rises == pytest.approx(0.3 * NS + T * np.arange(1, 10), abs=0.01 * PS)
    assert falls == pytest.approx(1.3 * NS + T * np.arange(1, 10), abs=0.01 * PS)


@pytest.mark.parametrize("shift, expected", [(37 * PS, 37.0), (-37 * PS, -37.0)])
def test_phase_error_sign(shift, expected):
    ref = rises_of(clock(40 * NS, delay=1 * NS))
    fb = rises_of(clock(40 * NS, delay=1 * NS + shift))
    errors = measure.phase_errors(ref, fb) / PS
    assert errors == pytest.approx(np.full(len(fb), expected), abs=1.0)


def test_phase_error_pairs_nearest_edge():
    ref = np.array([0.0, 2.0, 4.0]) * NS
    fb = np.array([1.2, 2.9, 4.4]) * NS
    assert measure.phase_errors(ref, fb) / PS == pytest.approx([-800, 900, 400])


# settling

def test_settle_time_known():
    fb = T * np.arange(20)
    errors = np.array([500, -300, 200, 40, 60, 50, -49, 30, 10, 5] + [3] * 10) * PS
    assert measure.settle_time(fb, errors) == pytest.approx(6 * T)


def test_settle_time_never():
    errors = np.array([500, 40, 30, 80]) * PS
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(T * np.arange(4), errors)


# missed pulses, counted by reference slot

def window_count(ph0, lock_before=12 * NS):
    ref_rises = rises_of(clock(60 * NS))
    ph0_times, ph0_values = ramps(ph0)
    merged = np.sort(np.concatenate([ref_rises, measure.edges(ph0_times, ph0_values, LEVEL)]))
    start, stop = measure.boundary(4 * NS, merged, T), measure.boundary(50 * NS, merged, T)
    rises, falls = measure.pulses(ph0_times, ph0_values, LEVEL)
    offset = measure.lock_offset(ref_rises, rises, T, lock_before)
    return measure.missed(ref_rises, rises, falls, T, start, stop, offset)


def test_missed_clean_clock_is_zero():
    assert window_count(clock(60 * NS)) == 0


def test_missed_runt_counts_one():
    pulses = clock(60 * NS)
    pulses[10] = (pulses[10][0], pulses[10][0] + 0.3 * T)
    assert window_count(pulses) == 1


def test_missed_pulse_just_good_counts_zero():
    pulses = clock(60 * NS)
    pulses[10] = (pulses[10][0], pulses[10][0] + 0.41 * T)
    assert window_count(pulses) == 0


def test_missed_lost_pulse_counts_one():
    pulses = clock(60 * NS)
    del pulses[10]
    assert window_count(pulses) == 1


def test_missed_added_glitch_counts_one():
    glitch = (20 * NS + 0.6 * T, 20 * NS + 0.89 * T)
    assert window_count(clock(60 * NS) + [glitch]) == 1


def test_missed_added_good_pulse_counts_one():
    extra = (20 * NS + 0.54 * T, 20 * NS + 0.96 * T)
    assert window_count(clock(60 * NS) + [extra]) == 1


def test_missed_pulse_split_into_two_runts_counts_one():
    pulses = clock(60 * NS)
    rise = pulses[10][0]
    pulses[10:11] = [(rise, rise + 0.2 * T), (rise + 0.3 * T, rise + 0.5 * T)]
    assert window_count(pulses) == 1


def test_missed_lost_pulse_with_extra_good_one_counts_two():
    pulses = clock(60 * NS)
    del pulses[6]
    extra = (30 * NS + 0.54 * T, 30 * NS + 0.96 * T)
    assert window_count(pulses + [extra]) == 2


def test_missed_lost_pulse_with_extra_runt_counts_two():
    pulses = clock(60 * NS)
    del pulses[6]
    runt = (30 * NS + 0.6 * T, 30 * NS + 0.9 * T)
    assert window_count(pulses + [runt]) == 2


@pytest.mark.parametrize("delay", [0.0, 0.3 * T])
@pytest.mark.parametrize("shift", [0.3 * T, -0.3 * T])
def test_missed_phase_step_counts_zero(delay, shift):
    # A late ph0 stepping early again tells a lock offset of the wrong sign,
    # and one stepping later still tells an offset that was left out.
    pulses = [(rise + shift, fall + shift) if rise > 20 * NS else (rise, fall)
              for rise, fall in clock(60 * NS, delay=delay)]
    assert window_count(pulses) == 0


def test_missed_step_past_half_a_period_loses_one_slot():
    pulses = [(rise + 0.6 * T, fall + 0.6 * T) if rise > 20 * NS else (rise, fall)
              for rise, fall in clock(60 * NS)]
    assert window_count(pulses) == 1


@pytest.mark.parametrize("delay", [0.3 * T, 0.5 * T, 0.7 * T])
def test_missed_late_clock_counts_zero(delay):
    pulses = clock(60 * NS, delay=delay)
    assert window_count(pulses) == 0
    del pulses[10]
    assert window_count(pulses) == 1


def test_missed_counts_only_the_window_slots():
    ref_rises = rises_of(clock(60 * NS))
    pulses = clock(60 * NS)
    del pulses[20]
    rises, falls = measure.pulses(*ramps(pulses), LEVEL)
    lost = ref_rises[20]
    assert measure.missed(ref_rises, rises, falls, T, lost - T / 2, lost + T / 2, 0.0) == 1
    assert measure.missed(ref_rises, rises, falls, T, lost + T / 2, lost + 5 * T, 0.0) == 0
    assert measure.missed(ref_rises, rises, falls, T, lost - 5 * T, lost - T / 2, 0.0) == 0


@pytest.mark.parametrize("delay, expected", [(0.3 * T, 0.3 * T), (0.7 * T, -0.3 * T), (-0.2 * T, -0.2 * T)])
def test_lock_offset_known(delay, expected):
    ref_rises = rises_of(clock(60 * NS))
    rises = rises_of(clock(60 * NS, delay=delay))
    assert measure.lock_offset(ref_rises, rises, T, 20 * NS) == pytest.approx(expected, abs=0.1 * PS)


def test_lock_offset_near_half_a_period_wraps():
    ref_rises = rises_of(clock(60 * NS))
    rises = ref_rises + T / 2 + np.where(np.arange(len(ref_rises)) % 2, 5 * PS, -5 * PS)
    offset = measure.lock_offset(ref_rises, rises, T, 20 * NS)
    assert offset % T == pytest.approx(T / 2, abs=0.1 * PS)


def test_lock_offset_out_of_lock_fails():
    ref_rises = rises_of(clock(60 * NS))
    rises = ref_rises + 0.1 * T * np.arange(len(ref_rises))
    with pytest.raises(MeasureError, match="not locked"):
        measure.lock_offset(ref_rises, rises, T, 20 * NS)


def test_lock_offset_without_pulses_fails():
    ref_rises = rises_of(clock(60 * NS))
    with pytest.raises(MeasureError, match="fewer than two ph0 pulses"):
        measure.lock_offset(ref_rises, ref_rises[ref_rises > 10 * NS], T, 12.5 * NS)


def good_inputs():
    ref_rises = rises_of(clock(60 * NS))
    rises, falls = measure.pulses(*ramps(clock(60 * NS)), LEVEL)
    return dict(ref_rises=ref_rises, rises=rises, falls=falls, period=T, start=4 * NS, stop=50 * NS, offset=0.0)


@pytest.mark.parametrize("change, message", [
    (lambda args: args.update(ref_rises=np.array([])), "needs ref edges"),
    (lambda args: args.update(rises=np.array([]), falls=np.array([])), "needs ref edges and ph0 pulses"),
    (lambda args: args.update(falls=args["falls"][:-1]), "pair up"),
    (lambda args: args.update(ref_rises=args["ref_rises"][::-1]), "in order"),
    (lambda args: args.update(falls=args["rises"] - PS), "every fall after its rise"),
    (lambda args: args["rises"].__setitem__(3, np.nan), "finite"),
    (lambda args: args.update(offset=np.nan), "finite offset"),
    (lambda args: args.update(period=0.0), "positive period"),
    (lambda args: args.update(start=50 * NS, stop=4 * NS), "ends after it starts"),
    (lambda args: args.update(start=70 * NS, stop=80 * NS), "no ref edge expects"),
])
def test_missed_garbled_input_fails(change, message):
    args = good_inputs()
    assert measure.missed(**args) == 0
    change(args)
    with pytest.raises(MeasureError, match=message):
        measure.missed(**args)


def test_duty_cycles_leave_out_missed_pulses():
    pulses = clock(60 * NS)
    pulses[8] = (pulses[8][0], pulses[8][0] + 0.45 * T)
    pulses[12] = (pulses[12][0], pulses[12][0] + 0.3 * T)
    del pulses[16]
    times, values = ramps(pulses)
    rises, falls = measure.pulses(times, values, LEVEL)
    duty = measure.duty_cycles(rises, falls, T, 0.0, 50 * NS)
    assert duty.min() == pytest.approx(0.45, abs=0.001)
    assert duty.max() == pytest.approx(0.5, abs=0.001)

    # expect 24 cycles less the removed pulse, the runt and the double-length cycle
    assert len(duty) == 21


# loop script

def loop_run(folder, stop, errors_ps, skews_ps=None, spacing=T / 8, gap=()):
    # fb leaves out the periods that gap lists
    skews_ps = skews_ps or [0.0] * 8
    ref = clock(stop)
    fb = [(rise + error * PS, fall + error * PS)
          for k, ((rise, fall), error) in enumerate(zip(ref, errors_ps(len(ref)))) if k not in gap]
    signals = {"ref": ramps(ref), "fb": ramps(fb)}
    for k in range(8):
        offset = (k * spacing) % T + skews_ps[k] * PS
        signals[f"ph{k}"] = ramps(clock(stop, delay=offset))
    signals["ivdd"] = steps(1e-3, [(stop - 50 * NS, 3e-3)])
    write_wr(folder / "loop.wr", stop, signals)


def settling_errors(count):
    return [500 - 50 * n if n < 9 else 60 if n == 9 else 37 for n in range(count)]


def test_loop_figures(tmp_path):
    loop_run(tmp_path, 340 * NS, settling_errors, skews_ps=[0, 0, 0, 20, 0, 0, 0, 0])
    result, figures = post("loop_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(22.037, abs=0.001)
    assert figures["phase_error_ps"] == pytest.approx(37, abs=1)
    assert figures["initial_phase_error_ps"] == pytest.approx(500, abs=1)
    assert figures["analog_power_mw"] == pytest.approx(3.6, abs=0.01)
    assert 0 < figures["logic_power_mw"] < 1
    assert figures["power_mw"] == pytest.approx(3.6 + figures["logic_power_mw"], abs=0.01)
    expected = [250, 250, 270, 230, 250, 250, 250, 250]
    assert [figures[f"interval_{k}_ps"] for k in range(1, 9)] == pytest.approx(expected, abs=0.5)
    assert figures["interval_error_ps"] == pytest.approx(20, abs=0.5)


def test_loop_early_feedback_reads_negative_initial_error(tmp_path):
    loop_run(tmp_path, 340 * NS, lambda count: [-error for error in settling_errors(count)])
    result, figures = post("loop_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["initial_phase_error_ps"] == pytest.approx(-500, abs=1)
    assert figures["phase_error_ps"] == pytest.approx(37, abs=1)


def test_loop_initial_error_skips_a_lone_edge_before_start(tmp_path):
    def errors_ps(count):
        # a lone edge, twenty periods with no fb edge, then the settling train
        return [1496] + [0] * 20 + settling_errors(count - 21)
    loop_run(tmp_path, 340 * NS, errors_ps, gap=range(1, 21))
    result, figures = post("loop_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["initial_phase_error_ps"] == pytest.approx(500, abs=1)


def test_loop_too_short_after_settling_fails(tmp_path):
    loop_run(tmp_path, 200 * NS, settling_errors)
    result, figures = post("loop_post.py", tmp_path)
    assert result.returncode != 0
    assert "200 ns are needed" in result.stderr
    assert figures == {}


def test_loop_never_settling_fails(tmp_path):
    loop_run(tmp_path, 340 * NS, lambda count: [500] * count)
    result, figures = post("loop_post.py", tmp_path)
    assert result.returncode != 0
    assert "never settles" in result.stderr
    assert figures == {}


def test_loop_harmonic_lock_fails(tmp_path):
    loop_run(tmp_path, 340 * NS, settling_errors, spacing=T / 4)
    result, figures = post("loop_post.py", tmp_path)
    assert result.returncode != 0
    assert "span 2.00 periods" in result.stderr
    assert figures == {}


# inputs that must fail

@pytest.mark.parametrize("script", ["loop_post.py", "strike_post.py"])
def test_missing_file_fails(tmp_path, script):
    result, figures = post(script, tmp_path)
    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("case, target, message", [
    ("loop_missing_column.wr", "loop.wr", "no column named fb"),
    ("loop_garbled.wr", "loop.wr", "line 3: a field is not a number"),
    ("loop_short_row.wr", "loop.wr", "line 3: 11 fields where the header has 12"),
    ("strike_not_finite.wr", "strike.wr", "line 3: a field is not a finite number"),
])
def test_bad_waveform_fails(tmp_path, case, target, message):
    shutil.copy(CASES / case, tmp_path / target)
    (tmp_path / "strikes.txt").write_text("1e-12\n")
    result, figures = post("loop_post.py" if target == "loop.wr" else "strike_post.py", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


def test_garbled_strike_times_fail(tmp_path):
    shutil.copy(CASES / "strike_small.wr", tmp_path / "strike.wr")
    shutil.copy(CASES / "strikes_garbled.txt", tmp_path / "strikes.txt")
    result, figures = post("strike_post.py", tmp_path)
    assert result.returncode != 0
    assert "strikes.txt line 2: not a number" in result.stderr
    assert figures == {}


def test_missing_supply_fails(tmp_path):
    loop_run(tmp_path, 340 * NS, settling_errors)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_VDD is not set" in result.stderr


def test_missing_corner_fails(tmp_path):
    loop_run(tmp_path, 340 * NS, settling_errors)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_CORNER"}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_CORNER is not set" in result.stderr


def test_run_prints_wall_and_cpu_minutes(capsys):
    def busy():
        total = 0
        for value in range(2_000_000):
            total += value
        print("figure = 1")

    measure.run("busy", busy)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["bench_wall_min"]) > 0
    assert 0 < float(lines["bench_cpu_min"]) < 1
    assert lines["figure"] == "1"


def test_run_failure_exits_without_times(capsys):
    def failing():
        raise measure.MeasureError("no waveform")

    with pytest.raises(SystemExit):
        measure.run("failing", failing)
    assert "bench_wall_min" not in capsys.readouterr().out
