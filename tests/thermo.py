"""Synthetic thermometer records in the form that the transistor benches write."""

import numpy as np


def write_record(path, codes, vdd=1.8, period=125e-9, points=16, late=10e-9):
    """A wrdata file of CLK and D0..D6. CLK rises at (n + 1/2) periods; code n is valid from
    `late` after the fall before that rise until `late` after the fall that follows it."""
    codes = list(codes)
    step = period / points
    time = np.arange((len(codes) + 1) * points) * step
    phase = (time % period) / period
    clock = np.where(phase < 0.5, 0.0, vdd)
    cycle = np.floor((time - late) / period).astype(int)
    index = np.clip(cycle, 0, len(codes) - 1)
    levels = np.array(codes)[index]
    columns = [clock] + [np.where(levels > k, vdd, 0.0) for k in range(7)]
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.9e} {column[row]:.6e}" for column in columns) + "\n")
    return path


def modulator(u, levels=7):
    """Ideal second-order loop of the plan: x1 += u - v, x2 += x1, w = u + 2 x1 + x2."""
    x1 = x2 = 0.0
    codes = []
    for value in u:
        w = value + 2 * x1 + x2
        k = int(np.clip(np.floor((w * levels + levels) / 2 + 0.5), 0, levels))
        v = (2 * k - levels) / levels
        x2 += x1
        x1 += value - v
        codes.append(k)
    return np.array(codes)
