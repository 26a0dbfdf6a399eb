# Detector and pump offset measure tests

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import offset_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
T = offset_bench.PERIOD
PS = 1e-12
UV = 1e-6
RAMP = 20e-12
STOP = offset_bench.FIRST_REF + (offset_bench.CYCLES + 1) * T
MINIMUM = 150 * PS

# 22 uV of vctrl a cycle for each ps of offset, as the pump gives at tt
GAIN = 22 * UV / PS


def pulse_wave(rises, widths):
    times, values = [0.0], [0.0]
    for rise, width in zip(rises, widths):
        if width is None:
            continue
        for edge, before, after in ((rise, 0.0, VDD), (rise + width, VDD, 0.0)):
            times += [edge - RAMP / 2, edge + RAMP / 2]
            values += [before, after]
    return np.array(times), np.array(values)


def run_wave(step, up_widths=None, down_widths=None):
    # vctrl moves by step once a cycle, just after the ref edge; up and dn
    # carry one pulse a cycle.
    edges = offset_bench.FIRST_REF + np.arange(0, offset_bench.CYCLES + 1) * T
    up_widths = up_widths if up_widths is not None else [MINIMUM] * len(edges)
    down_widths = down_widths if down_widths is not None else [MINIMUM] * len(edges)
    up_wave = pulse_wave(edges, up_widths)
    down_wave = pulse_wave(edges, down_widths)
    grid = np.unique(np.concatenate([np.linspace(0, STOP, 2001), up_wave[0], down_wave[0]]))
    cycles = np.searchsorted(edges + 0.2e-9, grid)
    vctrl = VDD / 2 + step * cycles
    up = np.interp(grid, *up_wave)
    down = np.interp(grid, *down_wave)
    return {"time": grid, "vctrl": vctrl, "up": up, "dn": down}


def write_wr(path, wave):
    with open(path, "w") as file:
        file.write(" time v(vctrl) v(up) v(dn)\n")
        for row in np.column_stack([wave["time"], wave["vctrl"], wave["up"], wave["dn"]]):
            file.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def write_runs(folder, zero):
    for index, offset in enumerate(offset_bench.OFFSETS):
        write_wr(folder / f"offset{index}.wr", run_wave(GAIN * (offset - zero)))


# known answers

@pytest.mark.parametrize("zero", [7 * PS, -7 * PS])
def test_zero_offset_known(zero):
    print(f"steps cross zero at {zero / PS:+.0f} ps")
    offsets = np.array(offset_bench.OFFSETS)
    found, slope, residual = offset_bench.zero_offset(offsets, GAIN * (offsets - zero))
    assert found / PS == pytest.approx(zero / PS, abs=1e-6)
    assert slope == pytest.approx(GAIN)
    assert residual == pytest.approx(0, abs=1e-9)


def test_step_per_cycle_known():
    print("vctrl rises 300 uV a cycle")
    wave = run_wave(300 * UV)
    step = offset_bench.step_per_cycle(wave, offset_bench.idle_times())
    assert step / UV == pytest.approx(300, rel=1e-6)


def test_falling_vctrl_reads_negative():
    print("vctrl falls 120 uV a cycle")
    wave = run_wave(-120 * UV)
    step = offset_bench.step_per_cycle(wave, offset_bench.idle_times())
    assert step / UV == pytest.approx(-120, rel=1e-6)


@pytest.mark.parametrize("zero", [4 * PS, -11 * PS])
def test_offset_from_runs(tmp_path, zero):
    print(f"four runs crossing zero at {zero / PS:+.0f} ps")
    write_runs(tmp_path, zero)
    steps = offset_bench.read_steps(tmp_path, VDD)
    found, slope, _ = offset_bench.zero_offset(offset_bench.OFFSETS, steps)
    assert found / PS == pytest.approx(zero / PS, abs=0.01)
    assert slope == pytest.approx(GAIN, rel=1e-4)


# inputs that must fail

def test_dead_zone_leaves_the_line():
    print("no charge for offsets within 15 ps")
    offsets = np.array(offset_bench.OFFSETS)
    steps = GAIN * np.sign(offsets) * np.maximum(np.abs(offsets) - 15 * PS, 0)
    _, _, residual = offset_bench.zero_offset(offsets, steps)
    assert residual > offset_bench.LINEARITY


def test_wrong_sign_fails():
    print("vctrl falls with a later feedback edge")
    offsets = np.array(offset_bench.OFFSETS)
    with pytest.raises(MeasureError, match="does not rise"):
        offset_bench.zero_offset(offsets, -GAIN * offsets)


@pytest.mark.parametrize("steps", [[1.0, np.nan, 2.0, 3.0], [1.0]])
def test_bad_steps_fail(steps):
    print(f"steps {steps}")
    with pytest.raises(MeasureError):
        offset_bench.zero_offset(offset_bench.OFFSETS[:len(steps)], np.array(steps) * UV)


def test_missing_pulse_fails():
    print("one dn pulse missing")
    widths = [MINIMUM] * (offset_bench.CYCLES + 1)
    widths[offset_bench.FIT_FIRST + 2] = None
    wave = run_wave(0.0, down_widths=widths)
    times = offset_bench.idle_times()
    with pytest.raises(MeasureError, match="dn gave"):
        offset_bench.check_pairing(wave, VDD / 2, times[0], times[-1])


def test_wrong_pairing_fails():
    print("dn pulses nearly a period long, paired with the next ref edge")
    widths = [T - 0.3e-9] * (offset_bench.CYCLES + 1)
    wave = run_wave(0.0, down_widths=widths)
    times = offset_bench.idle_times()
    with pytest.raises(MeasureError, match="not paired"):
        offset_bench.check_pairing(wave, VDD / 2, times[0], times[-1])


def test_short_run_fails():
    print("run ends before the last vctrl sample")
    wave = run_wave(0.0)
    keep = wave["time"] < STOP - 2 * T
    cut = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(MeasureError, match="does not cover"):
        offset_bench.step_per_cycle(cut, offset_bench.idle_times())


def test_missing_run_fails(tmp_path):
    print("third run file missing")
    write_runs(tmp_path, 0.0)
    (tmp_path / "offset2.wr").unlink()
    with pytest.raises(MeasureError, match="not found"):
        offset_bench.read_steps(tmp_path, VDD)


def test_garbled_run_fails(tmp_path):
    print("a run with a field that is not a number")
    write_runs(tmp_path, 0.0)
    shutil.copy(CASES / "offset_garbled.wr", tmp_path / "offset1.wr")
    with pytest.raises(MeasureError, match="not a number"):
        offset_bench.read_steps(tmp_path, VDD)


def test_missing_column_fails(tmp_path):
    print("a run with no dn column")
    write_runs(tmp_path, 0.0)
    shutil.copy(CASES / "offset_missing_column.wr", tmp_path / "offset0.wr")
    with pytest.raises(MeasureError, match="dn"):
        offset_bench.read_steps(tmp_path, VDD)


def test_zero_from_a_pair():
    print("two points either side of -21 ps")
    pair = np.array([-29 * PS, -13 * PS])
    found, slope, residual = offset_bench.zero_offset(pair, GAIN * (pair + 21 * PS))
    assert found / PS == pytest.approx(-21)
    assert residual == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("zero, fails", [(-66 * PS, True), (-64 * PS, False), (66 * PS, True), (64 * PS, False)])
def test_reach(zero, fails):
    print(f"zero at {zero / PS:+.0f} ps against offsets from -45 to 45 ps")
    if fails:
        with pytest.raises(MeasureError, match="too far"):
            offset_bench.within_reach(zero, offset_bench.OFFSETS)
    else:
        offset_bench.within_reach(zero, offset_bench.OFFSETS)


@pytest.mark.parametrize("steps", [[1.0, 2.0], [-2.0, -1.0], [1.0, -1.0]])
def test_pair_must_bracket(steps):
    print(f"fine steps {steps}")
    with pytest.raises(MeasureError, match="bracket"):
        offset_bench.brackets(np.array(steps) * UV)
