"""THD of the sampler record that tb/sampler.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

RECORD = "sampler_record.txt"
OPEN_RECORD = "sampler_open.txt"
SAMPLES = 80
CLOCK_PERIOD = 125e-9
HARMONICS = range(2, 10)


class BadRecord(Exception):
    pass


def read_record(path):
    """Sample instants and values; any missing, short or garbled record raises BadRecord."""
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadRecord(f"{path}:{number}: not a number: {line.strip()[:60]!r}") from None
        if len(values) != 2:
            raise BadRecord(f"{path}:{number}: expected time and value, got {len(values)} columns")
        rows.append(values)
    if len(rows) != SAMPLES:
        raise BadRecord(f"{path} holds {len(rows)} samples, not {SAMPLES}")
    times, values = np.array(rows).T
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(times)):
        raise BadRecord(f"{path} holds a value that is not finite")
    if not np.allclose(np.diff(times), CLOCK_PERIOD, rtol=1e-6, atol=1e-12):
        raise BadRecord(f"{path}: samples are not one clock period apart")
    return times, values


def thd_dbc(values):
    """Harmonics 2 to 9 over the fundamental, rectangular window on a coherent record."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    fundamental = int(np.argmax(spectrum[1:])) + 1
    if spectrum[fundamental] <= 0:
        raise BadRecord("the record holds no tone")

    # refuse a record that is not coherent: its tone leaks into the neighbouring bins
    beside = [index for index in (fundamental - 1, fundamental + 1) if 1 <= index <= count // 2]
    neighbours = sum(spectrum[index] for index in beside)
    if neighbours > 1e-6 * spectrum[fundamental]:
        raise BadRecord(f"the tone in bin {fundamental} is not coherent with the record")

    harmonic_power = 0.0
    for order in HARMONICS:
        bin_ = (order * fundamental) % count
        bin_ = min(bin_, count - bin_)
        harmonic_power += spectrum[bin_]
    return 10 * np.log10(max(harmonic_power, 1e-300) / spectrum[fundamental]), fundamental


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("sampler_thd: SIGNOFF_DIR is not set")
    try:
        _, values = read_record(Path(folder) / RECORD)
        thd, fundamental = thd_dbc(values)
        _, released = read_record(Path(folder) / OPEN_RECORD)
        thd_open, _ = thd_dbc(released)
    except BadRecord as error:
        sys.exit(f"sampler_thd: {error}")
    amplitude = 2 * np.abs(np.fft.rfft(values)[fundamental]) / len(values)
    print(f"sampler_thd: tone in bin {fundamental}, {amplitude:.4f} V peak differential", file=sys.stderr)
    print(f"amplitude_v = {amplitude:.6g}")
    print(f"thd_dbc = {thd:.2f}")
    print(f"thd_open_dbc = {thd_open:.2f}")


if __name__ == "__main__":
    main()
