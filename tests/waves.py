# Synthetic waveforms for the measurement tests

import numpy as np

VDD = 1.8
RAMP = 50e-12
T = 2e-9
PS = 1e-12


def clock(stop, delay=0.0, high=0.5, period=T):
    # Start one period in, so the first ramp lies inside the run.
    count = int(np.floor((stop - delay) / period)) + 1
    return [(delay + n * period, delay + n * period + high * period) for n in range(1, count)]


def ramps(pulses):
    # Start low and put a 50 ps ramp around each crossing, so every crossing is exact.
    times, values = [0.0], [0.0]
    for rise, fall in sorted(pulses):
        times += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def level(value):
    return np.array([0.0]), np.array([value])


def steps(start, changes):
    # Hold start, then move to each (time, value) over 1 ps.
    times, values = [0.0], [start]
    for time, value in changes:
        times += [time, time + PS]
        values += [values[-1], value]
    return np.array(times), np.array(values)


def write_wr(path, stop, signals):
    grid = np.unique(np.concatenate([[0.0, stop]] + [times for times, _ in signals.values()]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    columns = [grid] + [np.interp(grid, times, values) for times, values in signals.values()]
    names = ["time", *signals]
    with open(path, "w") as file:
        file.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in np.column_stack(columns):
            file.write(" " + "".join(f"{value:.8e}".ljust(16) for value in row) + "\n")
