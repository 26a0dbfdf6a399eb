# Tap path design deck tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "design"))

import tap_path  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_short_nfet_carries_the_geometry_terms():
    print("nfet 0.5/0.15: 3.356 mV um / 0.274 um times 3.60")
    assert tap_path.sigma_vth("nfet", 0.5, 0.15) == pytest.approx(44.2e-3, rel=0.01)


def test_pfet_is_plain_pelgrom():
    print("pfet 1.26/0.15: 5.856 mV um / 0.435 um")
    assert tap_path.sigma_vth("pfet", 1.26, 0.15) == pytest.approx(13.47e-3, rel=0.01)


def test_four_times_the_area_is_far_better_than_half_for_a_short_nfet():
    print("nfet 1.0/0.3 against 0.5/0.15")
    ratio = tap_path.sigma_vth("nfet", 0.5, 0.15) / tap_path.sigma_vth("nfet", 1.0, 0.3)
    assert ratio == pytest.approx(4.17, rel=0.02)


def test_devices_are_read_from_the_blocks():
    print("tap buffer devices")
    found = tap_path.devices("tap_buffer")
    assert set(found) == {"xn1", "xp1", "xn2", "xp2"}
    assert found["xn1"][0] == "nfet" and found["xp2"][0] == "pfet"


def test_probe_raises_only_the_named_gate():
    print("probe copy of the selector's xnl")
    text = tap_path.probe_subckt("selector", "xnl")
    assert ".subckt selector__xnl line ref sel out vdd vss shift=0" in text
    assert "vshift gate_shifted line dc {shift}" in text
    assert text.count("gate_shifted") == 2


def test_unknown_path_fails():
    print("a probe on path 9, which has no dummy selector")
    with pytest.raises(MeasureError, match="path 9"):
        tap_path.top_level({9: ("selector", "xnl")})
