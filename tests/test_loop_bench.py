# Loop bench run control tests

import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench  # noqa: E402
import loop_session  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
T = 2e-9
VDD = 1.8


def edges_settling(count, first_error, share, lock_from=None):
    # Feedback edges whose error shrinks by share each period
    ref = np.array([1 * NS + k * T for k in range(count)])
    errors = np.array([first_error * share ** k for k in range(count)])
    if lock_from is not None:
        errors[lock_from:] = 0.0
    return ref, ref + errors


# start point

def test_start_prefers_the_early_side():
    levels = [0.66, 0.78, 1.02, 1.14]
    print("start on a band that reaches neither quarter period")
    with pytest.raises(MeasureError):
        loop_bench.start_point(levels, [450 * PS, 367 * PS, -207 * PS, -377 * PS])
    errors = [779 * PS, 367 * PS, -207 * PS, -700 * PS]
    vctrl, target = loop_bench.start_point(levels, errors)
    assert target == -loop_bench.START_ERROR
    assert vctrl == pytest.approx(1.02 + 0.12 * 293 / 493)


def test_start_takes_the_late_side_when_early_is_out_of_reach():
    levels = [0.66, 0.78, 1.02, 1.14]
    errors = [779 * PS, 367 * PS, -207 * PS, -377 * PS]
    vctrl, target = loop_bench.start_point(levels[::-1], errors[::-1])
    assert target == loop_bench.START_ERROR
    assert vctrl == pytest.approx(0.66 + 0.12 * 279 / 412)


# when to stop

def test_unsettled_run_looks_again_one_step_on():
    ref, fb = edges_settling(40, 500 * PS, 0.95)
    now = fb[-1] + 0.5 * NS
    assert loop_session.next_stop(now, ref, fb, 1300 * NS) == pytest.approx(now + loop_session.STEP)


def test_settled_run_goes_on_to_settle_plus_margin():
    ref, fb = edges_settling(100, 500 * PS, 0.8)
    # 500 * 0.8**11 = 43 ps, so edge 11 is the first inside 50 ps
    settle = fb[11]
    now = fb[-1] + 0.5 * NS
    expected = settle + loop_session.MARGIN + loop_session.SPARE
    assert loop_session.next_stop(now, ref, fb, 1300 * NS) == pytest.approx(expected)
    assert loop_session.next_stop(expected + 1 * NS, ref, fb, 1300 * NS) is None


def test_early_and_late_starts_settle_alike():
    ref, late = edges_settling(100, 500 * PS, 0.8)
    _, early = edges_settling(100, -500 * PS, 0.8)
    now = late[-1] + 0.5 * NS
    assert loop_session.next_stop(now, ref, late, 1300 * NS) == pytest.approx(
        loop_session.next_stop(now, ref, early, 1300 * NS), abs=0.1 * NS)


def test_late_excursion_moves_the_stop():
    ref, fb = edges_settling(200, 500 * PS, 0.8)
    fb[150] += 80 * PS
    now = fb[-1] + 0.5 * NS
    expected = fb[151] + loop_session.MARGIN + loop_session.SPARE
    assert loop_session.next_stop(now, ref, fb, 1300 * NS) == pytest.approx(expected)


def test_stop_is_capped_at_the_longest_run():
    ref, fb = edges_settling(40, 500 * PS, 0.99)
    assert loop_session.next_stop(100 * NS, ref, fb, 120 * NS) == pytest.approx(120 * NS)
    assert loop_session.next_stop(120 * NS, ref, fb, 120 * NS) is None


def test_no_edges_looks_again():
    empty = np.array([])
    assert loop_session.next_stop(50 * NS, empty, empty, 1300 * NS) == pytest.approx(
        50 * NS + loop_session.STEP)


def looks_until_stop(first, ref, fb, longest=1300 * NS):
    # Follow the session's looks on edges known only up to each look.
    now = first
    looks = [now]
    while True:
        known = fb <= now
        stop = loop_session.next_stop(now, ref[known], fb[known], longest)
        if stop is None:
            return now, looks
        now = stop
        looks.append(now)


def test_every_run_ends_at_settle_plus_margin_and_spare():
    # settling from 23 to 921 ns, early and late starts
    for first_error, share in [(500 * PS, 0.8), (-500 * PS, 0.95), (500 * PS, 0.984), (-500 * PS, 0.995)]:
        ref, fb = edges_settling(700, first_error, share)
        settle = fb[np.flatnonzero(np.abs(fb - ref) >= 50 * PS)[-1] + 1]
        first = loop_bench.first_look(400) * NS
        end, looks = looks_until_stop(first, ref, fb)
        print(f"settled at {settle / NS:.1f} ns, looked at "
              + ", ".join(f"{moment / NS:.0f}" for moment in looks) + " ns")
        assert first <= loop_bench.LATEST_LOOK_NS * NS
        assert end == pytest.approx(settle + loop_session.MARGIN + loop_session.SPARE, abs=1e-3 * NS)


def test_first_look_past_settle_plus_margin_overruns():
    # the rule holds only while the first look comes before the stop
    ref, fb = edges_settling(700, 500 * PS, 0.8)
    end, _ = looks_until_stop(500 * NS, ref, fb)
    assert end == pytest.approx(500 * NS)
    assert end > fb[11] + loop_session.MARGIN + loop_session.SPARE


# a paused and resumed run on a small deck

def pulse_source(edges, width=T / 2, rise=50 * PS):
    points = ["0 0"]
    for moment in edges:
        points += [f"{moment - rise / 2:.6g} 0", f"{moment + rise / 2:.6g} {VDD}",
                   f"{moment + width - rise / 2:.6g} {VDD}", f"{moment + width + rise / 2:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def toy_deck(fb_edges, ref_edges, extra=""):
    return f"""toy loop
.subckt holder a vss
r1 a pfd_ref 1
c1 pfd_ref vss 1f
.ends
vref ref 0 {pulse_source(ref_edges)}
vfb ph0 0 {pulse_source(fb_edges)}
xdut ref 0 holder
{extra}
.options method=trap
.tran 1p 390n 0 10p
.end
"""


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_session_stops_at_settle_plus_margin(tmp_path):
    ref, fb = edges_settling(190, 600 * PS, 0.9, lock_from=60)
    # 600 * 0.9**24 = 48 ps
    settle = fb[24]
    session = loop_session.Session(toy_deck(fb, ref), tmp_path, "toy")
    end = session.run_until_settled(VDD, 40 * NS, 390 * NS)
    wall, cpu = session.close("wrdata toy.wr v(ph0)")
    print(f"toy run ended at {end / NS:.2f} ns after {wall:.1f} s")
    assert end == pytest.approx(settle + loop_session.MARGIN + loop_session.SPARE, abs=0.05 * NS)
    assert (tmp_path / "toy.wr").is_file()
    assert cpu >= 0


@needs_ngspice
def test_session_fails_on_an_ngspice_error(tmp_path):
    ref, fb = edges_settling(190, 600 * PS, 0.9)
    session = loop_session.Session(toy_deck(fb, ref, "xbroken a b no_such_subckt"), tmp_path, "broken")
    with pytest.raises(MeasureError):
        session.run_until_settled(VDD, 40 * NS, 390 * NS)
        session.close()


# saved vectors

def test_loop_deck_saves_every_vector_the_bench_reads():
    text = (ROOT / "benches" / "loop.sp").read_text()
    saved = set()
    for line in text.splitlines():
        if line.startswith(".save "):
            saved.update(line.split()[1:])
    read = {f"v({name})" for name in loop_session.PROBES}
    for command in loop_bench.WRITE:
        if command.startswith("let "):
            read.update(re.findall(r"[vi]\([^)]*\)", command))
    read.update(f"v({name})" for name in loop_bench.WAVES if name.startswith("ph"))
    print(f"loop deck saves {len(saved)} vectors, the bench reads {len(read)}")
    assert read <= saved
    assert "i(vdd)" in saved and "v(ph7)" in saved
    assert len(saved) == len(read)
