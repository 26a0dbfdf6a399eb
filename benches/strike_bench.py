#!/usr/bin/env python3
# Strike run started in lock

import sys

import numpy as np

import lock_search
import measure
import strike_post
from measure import MeasureError

PERIOD = 2e-9
FIRST_NS = 170
SPACING_NS = 30
STOP_NS = 295

# struck node of each bench: its stage and the tap that drives it
BENCHES = {"strike_early": {"stage": 3}}


def strike_times(phases, stage):
    # The node between the stage's inverters rises about half a stage after
    # the tap before it falls. Strike a quarter and three quarters into each
    # half period, in both polarities, one strike a window.
    before = phases[stage - 1]
    node_rise = np.mod(before + PERIOD / 2 + PERIOD / 16, PERIOD)
    first = FIRST_NS * 1e-9 + node_rise
    quarter = PERIOD / 8
    return [
        first + quarter,
        first + SPACING_NS * 1e-9 + PERIOD / 2 + quarter,
        first + 2 * SPACING_NS * 1e-9 + 3 * quarter,
        first + 3 * SPACING_NS * 1e-9 + PERIOD / 2 + 3 * quarter,
    ]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise MeasureError(f"give one bench name of {', '.join(BENCHES)}")
    name = sys.argv[1]
    folder, vdd = measure.environment()

    # search the band and the lock vctrl
    band, voltages, errors, search_seconds = lock_search.search(folder, PERIOD, vdd, [0.0])
    lock, phases, polish_seconds = lock_search.polish(folder, band, voltages, errors, PERIOD, vdd)
    strikes = strike_times(phases, BENCHES[name]["stage"])
    measure.progress(f"strike_bench: band {band}, lock at {lock:.4f} V, strikes at "
                     + ", ".join(f"{value * 1e9:.3f}" for value in strikes) + " ns")

    # run the strikes
    template = (lock_search.ROOT / "benches" / f"{name}.sp").read_text()
    times = " ".join(f"strike{k}={value:.6g}" for k, value in enumerate(strikes, start=1))
    deck = lock_search.fill_deck(template, lock, band, {".param strike1=": f".param {times}"})
    _, run_seconds = lock_search.run_ngspice(deck, folder, name)
    (folder / "strikes.txt").write_text("".join(f"{value:.6e}\n" for value in strikes))

    # no strike may start a search
    wave = measure.read_wr(folder / "strike.wr", ["preset", "freeze", "miss"])
    figures = [
        ("search_band", band),
        ("lock_vctrl_v", lock),
        ("preset_max_v", float(np.max(wave["preset"]))),
        ("freeze_max_v", float(np.max(wave["freeze"]))),
        ("ref_miss_max_v", float(np.max(wave["miss"]))),
        ("search_wall_s", search_seconds + polish_seconds),
        ("run_wall_s", run_seconds),
    ]
    measure.report(figures)
    if np.max(wave["preset"]) > vdd / 2:
        raise MeasureError("preset rose during the strike run")
    strike_post.main()


if __name__ == "__main__":
    measure.run("strike_bench", main)
