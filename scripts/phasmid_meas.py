"""Phasmid measurements: thermometer records, SNDR, DC error and power."""

import math
import os
import sys
from pathlib import Path

import numpy as np

LEVELS = 7
FULL_SCALE_V = 2.0


class RecordError(ValueError):
    """A record that is missing, short or garbled."""


# Thermometer records

def read_columns(path, columns):
    """Read an ngspice wrdata file as an array of `columns` numbers a row."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    if not lines:
        raise RecordError(f"{path}: empty record")
    if lines[0] and not _is_number(lines[0][0]):
        lines = lines[1:]
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != columns:
            raise RecordError(f"{path}: line {number} has {len(words)} fields, not {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise RecordError(f"{path}: line {number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: the record holds a value that is not finite")
    return data


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_thermometer(path, vdd):
    """Time, CLK and D0..D6 from a wrdata file of v(clk) v(d0) ... v(d6).

    wrdata writes a time column before each vector, so a row holds 16 numbers."""
    data = read_columns(path, 2 * (LEVELS + 1))
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise")
    if np.any(np.abs(data[:, 0::2] - time[:, None]) > 1e-15 + 1e-9 * np.abs(time[:, None])):
        raise RecordError(f"{path}: the vectors are on different time grids")
    volts = data[:, 1::2]
    if np.any(volts < -0.5) or np.any(volts > vdd + 0.5):
        raise RecordError(f"{path}: a logic level outside the supply")
    return time, volts[:, 0], volts[:, 1:]


def clock_rises(time, clock, vdd):
    """Times at which CLK rises through half the supply."""
    above = clock > vdd / 2
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (vdd / 2 - clock[edges]) / (clock[edges + 1] - clock[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def codes_at_rises(time, clock, bits, vdd, first=0):
    """Output code k (count of D high) at every rising edge of CLK from the `first` on."""
    rises = clock_rises(time, clock, vdd)[first:]
    levels = np.column_stack([np.interp(rises, time, bits[:, k]) for k in range(LEVELS)])
    undecided = np.abs(levels - vdd / 2) < 0.25 * vdd
    if np.any(undecided):
        first = int(np.nonzero(undecided.any(axis=1))[0][0])
        raise RecordError(f"an output is between levels at the CLK rise at {rises[first]:.4e} s")
    return rises, np.sum(levels > vdd / 2, axis=1).astype(int)


def code_to_output(codes):
    """Normalised output y = (2k - 7)/7, +-1 at full scale."""
    return (2.0 * np.asarray(codes) - LEVELS) / LEVELS


def thermometer_output(path, vdd, cycles, skip):
    """y for `cycles` clock cycles after the first `skip` rises of a record; a short one fails."""
    time, clock, bits = read_thermometer(path, vdd)
    _, codes = codes_at_rises(time, clock, bits, vdd, skip)
    if len(codes) < cycles:
        raise RecordError(f"{path}: {skip + len(codes)} clock cycles, {skip + cycles} needed")
    return code_to_output(codes[:cycles])


# Spectrum

def sndr(y, signal_bin, band_bins, width=1):
    """SNDR, SNR and THD in dB of a coherent record y (Hann window).

    The signal occupies signal_bin +- width; DC and its window leakage, bins 0 .. width, are left
    out; the band is bins up to band_bins; harmonics 2..5 that fall in the band count as
    distortion."""
    y = np.asarray(y, dtype=float)
    count = len(y)
    if count < 64 or not np.all(np.isfinite(y)):
        raise RecordError("the record is too short or not finite")
    if not (width < signal_bin - width and signal_bin + width <= band_bins < count // 2):
        raise ValueError("signal bin, band and record length do not fit")
    window = np.hanning(count + 1)[:count]
    power = np.abs(np.fft.rfft((y - np.mean(y)) * window)) ** 2
    inband = np.zeros(len(power), bool)
    inband[width + 1:band_bins + 1] = True

    def around(centre):
        mask = np.zeros(len(power), bool)
        mask[max(centre - width, 0):centre + width + 1] = True
        return mask

    signal = around(signal_bin)
    harmonics = np.zeros(len(power), bool)
    for order in range(2, 6):
        if order * signal_bin + width <= band_bins:
            harmonics |= around(order * signal_bin)
    harmonics &= ~signal
    noise = inband & ~signal & ~harmonics
    others = inband & ~signal
    p_signal = power[signal].sum()
    p_others = power[others].sum()
    p_noise = power[noise].mean() * others.sum()
    p_distortion = power[harmonics & inband].sum()
    if p_signal <= 0 or p_others <= 0:
        raise RecordError("no signal or no noise in the band")
    return {
        "sndr_db": 10 * math.log10(p_signal / p_others),
        "snr_db": 10 * math.log10(p_signal / p_noise),
        "thd_db": 10 * math.log10(p_distortion / p_signal) if p_distortion > 0 else -math.inf,
    }


# DC error

def percent_fs(error_v):
    """Error in %FS: 100 |error| / 2 V, so 20 mV differential reads 1.00 %FS.

    Rounded to 1e-6 %FS, so that a sum of equal codes does not print as 3e-15."""
    return round(100.0 * abs(error_v) / FULL_SCALE_V, 6)


def worst_error_pct(inputs_v, means):
    """Worst %FS error of averaged outputs (y, full scale +-1 = +-1 V) against the inputs."""
    inputs_v, means = np.asarray(inputs_v, float), np.asarray(means, float)
    if inputs_v.shape != means.shape or inputs_v.size == 0:
        raise ValueError("inputs and means differ in number")
    return max(percent_fs(mean * 1.0 - vin) for vin, mean in zip(inputs_v, means))


def run_folder(script):
    """The run folder: $SIGNOFF_DIR under signoff, or the one argument of a run by hand; None,
    with a usage line, otherwise."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    if len(sys.argv) == 2:
        return Path(sys.argv[1]).resolve()
    print(f"usage: {script} FOLDER (or run by signoff, which sets SIGNOFF_DIR)", file=sys.stderr)
    return None


def say(name, value):
    """Print a figure as signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)


def fail(message):
    print(f"error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)
