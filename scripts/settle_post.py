"""Settling of the first integrator from the record that tb/settle_fast.sp or settle_slow.sp writes.

The record holds two vectors, each after its own time column: the differential output of the
integrator and its PH2. The step phase is the longest PH2, ten times a normal one. The output is
judged over the length of the PH2 before it, against the value it reaches at the end of the long
phase: up to then a long PH2 is a normal one."""

import os
import sys
from pathlib import Path

import numpy as np

RECORD = "settle_record.txt"
BAND = 1e-3
MIN_ROWS = 200


class BadRecord(Exception):
    pass


def read_record(path):
    """Time, output and PH2; a missing, short or garbled record raises BadRecord."""
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1:
                continue
            raise BadRecord(f"{path}:{number}: not a number: {line.strip()[:60]!r}") from None
        if len(values) != 4:
            raise BadRecord(f"{path}:{number}: expected 4 columns, got {len(values)}")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise BadRecord(f"{path} holds {len(rows)} rows, fewer than {MIN_ROWS}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BadRecord(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.abs(data[:, 2::2] - time[:, None]) > 1e-15 + 1e-9 * np.abs(time[:, None])):
        raise BadRecord(f"{path}: the vectors are on different time grids")
    if np.any(np.diff(time) <= 0):
        raise BadRecord(f"{path}: time does not rise")
    return time, data[:, 1], data[:, 3]


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level in one direction."""
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def high_phases(time, clock):
    """(rise, fall) of every complete high phase of a clock."""
    level = 0.5 * np.max(clock)
    rises = crossings(time, clock, level, True)
    falls = crossings(time, clock, level, False)
    phases = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            phases.append((rise, later[0]))
    return phases


def last_exit(time, error, band, start, stop):
    """Last time in [start, stop] at which |error| leaves or stays outside the band, or start."""
    inside = (time >= start) & (time <= stop)
    t, e = time[inside], np.abs(error[inside])
    outside = np.nonzero(e > band)[0]
    if len(outside) == 0:
        return start
    k = outside[-1]
    if k == len(t) - 1:
        return None
    return t[k] + (e[k] - band) / (e[k] - e[k + 1]) * (t[k + 1] - t[k])


def settling(time, out, ph2):
    """settle_ns, tau_ns, overshoot_pct and slew_vus of the step phase."""
    phases = high_phases(time, ph2)
    if len(phases) < 2:
        raise BadRecord("PH2 has fewer than two complete high phases")
    lengths = [fall - rise for rise, fall in phases]
    longest = int(np.argmax(lengths))
    if longest == 0:
        raise BadRecord("no normal PH2 before the long one")
    rise, fall_long = phases[longest]
    normal = lengths[longest - 1]
    if lengths[longest] < 5 * normal:
        raise BadRecord("the step phase is not several times longer than a normal PH2")
    fall = rise + normal
    start = np.interp(rise, time, out)
    final = np.interp(fall_long - 0.02 * (fall_long - rise), time, out)
    step = final - start
    if abs(step) < 1e-3:
        raise BadRecord(f"no step at the output ({step:.3g} V)")
    error = out - final

    settled = last_exit(time, error, BAND * abs(step), rise, fall)
    if settled is None:
        raise BadRecord("the output is still outside the 0.1 % band when PH2 ends")
    ten = last_exit(time, error, 0.1 * abs(step), rise, fall)
    one = last_exit(time, error, 0.01 * abs(step), rise, fall)
    tau = (one - ten) / np.log(10)

    window = (time >= rise) & (time <= fall)
    overshoot = max(0.0, np.max(np.sign(step) * error[window])) / abs(step)

    # Slew from the first pass through 10 % of the step: before it the output carries the kick
    # of the plates switching, opposite to the step.
    progress = np.sign(step) * (out - start) / abs(step)
    passed = np.nonzero(window & (progress >= 0.1))[0]
    if len(passed) == 0:
        raise BadRecord("the output never reaches 10 % of the step")
    slewing = np.arange(passed[0], np.nonzero(window)[0][-1] + 1)
    slope = np.sign(step) * np.diff(out[slewing]) / np.diff(time[slewing])
    return {
        "settle_ns": (settled - rise) * 1e9,
        "tau_ns": tau * 1e9,
        "overshoot_pct": 100 * overshoot,
        "slew_vus": np.max(slope) * 1e-6,
        "step_v": step,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = settling(*read_record(folder / RECORD))
    except BadRecord as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
