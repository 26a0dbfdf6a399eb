#!/usr/bin/env python3
"""Scaffold lock report"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402


def main():
    path, name = Path(sys.argv[1]), sys.argv[2]
    wave = measure.read_wr(path, ["ref", "fb"])
    time = wave["time"]
    ref_rises = measure.edges(time, wave["ref"], 0.9)
    fb_rises = measure.edges(time, wave["fb"], 0.9)
    errors = measure.phase_errors(ref_rises, fb_rises)
    settle = measure.settle_time(fb_rises, errors)
    last = errors[fb_rises > time[-1] - 40e-9]
    locked = time[-1] - settle > 40e-9
    print(f"{name:12s} locked={'yes' if locked else 'no '} settle_ns={settle * 1e9:7.1f} "
          f"last_error_ps={1e12 * last.mean():7.1f}")


if __name__ == "__main__":
    main()
