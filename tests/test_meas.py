"""Tests of the SNDR routine and the DC error measure."""

import math

import numpy as np
import pytest

import phasmid_meas as meas
from thermo import modulator, write_record


def tone(count, signal_bin, amplitude, sigma, seed=7):
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / count + 0.3) + rng.normal(0, sigma, count)


def expected_sndr(count, signal_bin, band_bins, amplitude, sigma, width=1):
    others = band_bins - width - (2 * width + 1)
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * others / (count / 2)))


def test_known_sndr_within_half_db():
    count, signal_bin, band = 16384, 83, 256
    for sigma in (1e-3, 1e-4):
        got = meas.sndr(tone(count, signal_bin, 0.7, sigma), signal_bin, band)["sndr_db"]
        print(f"sigma {sigma}: {got:.2f} dB against {expected_sndr(count, signal_bin, band, 0.7, sigma):.2f} dB")
        assert got == pytest.approx(expected_sndr(count, signal_bin, band, 0.7, sigma), abs=0.5)


def test_half_amplitude_reads_6db_lower():
    count, signal_bin, band = 16384, 83, 256
    full = meas.sndr(tone(count, signal_bin, 0.7, 1e-3), signal_bin, band)["sndr_db"]
    half = meas.sndr(tone(count, signal_bin, 0.35, 1e-3), signal_bin, band)["sndr_db"]
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_harmonic_counts_as_distortion():
    count, signal_bin, band = 16384, 83, 256
    n = np.arange(count)
    y = tone(count, signal_bin, 0.7, 1e-5) + 0.7e-3 * np.sin(2 * np.pi * 2 * signal_bin * n / count)
    result = meas.sndr(y, signal_bin, band)
    assert result["thd_db"] == pytest.approx(-60, abs=0.3)
    assert result["sndr_db"] == pytest.approx(60, abs=0.5)
    assert result["snr_db"] > 80


def test_short_or_nonfinite_record_fails():
    with pytest.raises(meas.RecordError):
        meas.sndr(np.zeros(32), 5, 16)
    y = tone(1024, 5, 0.7, 1e-3)
    y[100] = np.nan
    with pytest.raises(meas.RecordError):
        meas.sndr(y, 5, 16)


def test_ideal_loop_through_a_thermometer_record(tmp_path):
    count, signal_bin = 1024, 5
    n = np.arange(32 + count)
    u = 10 ** (-2 / 20) * np.sin(2 * np.pi * signal_bin * (n - 32) / count)
    record = write_record(tmp_path / "thermo.txt", modulator(u))
    y = meas.thermometer_output(record, 1.8, count, 32)
    codes = modulator(u)[32:]
    assert np.array_equal(y, (2 * codes - 7) / 7)
    result = meas.sndr(y, signal_bin, count // 64)
    print(f"ideal loop: SNDR {result['sndr_db']:.1f} dB")
    assert 66 < result["sndr_db"] < 95


def test_codes_are_read_at_the_rising_edge(tmp_path):
    codes = [0, 1, 2, 3, 4, 5, 6, 7, 3, 3]
    record = write_record(tmp_path / "thermo.txt", codes, late=10e-9)
    time, clock, bits = meas.read_thermometer(record, 1.8)
    rises, read = meas.codes_at_rises(time, clock, bits, 1.8)
    assert list(read[:len(codes)]) == codes
    assert rises[:3] == pytest.approx(np.array([0.5, 1.5, 2.5]) * 125e-9, abs=8e-9)
    falls = meas.clock_rises(time, 1.8 - clock, 1.8)
    assert falls[:2] == pytest.approx(np.array([1.0, 2.0]) * 125e-9, abs=8e-9)


def test_truncated_record_fails(tmp_path):
    record = write_record(tmp_path / "thermo.txt", [3] * 40)
    with pytest.raises(meas.RecordError):
        meas.thermometer_output(record, 1.8, 1024, 32)
    lines = open(record).read().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:-1]) + "\n" + lines[-1][:20] + "\n")
    with pytest.raises(meas.RecordError):
        meas.read_thermometer(tmp_path / "cut.txt", 1.8)


@pytest.mark.parametrize("damage", ["word", "nan", "columns", "empty", "level"])
def test_garbled_record_fails(tmp_path, damage):
    record = write_record(tmp_path / "thermo.txt", [3] * 40)
    lines = open(record).read().splitlines()
    words = lines[50].split()
    if damage == "word":
        words[3] = "x1.2"
    elif damage == "nan":
        words[3] = "nan"
    elif damage == "columns":
        words = words[:-2]
    elif damage == "level":
        words[5] = "7.5"
    lines[50] = " ".join(words)
    (tmp_path / "bad.txt").write_text("" if damage == "empty" else "\n".join(lines) + "\n")
    with pytest.raises(meas.RecordError):
        meas.read_thermometer(tmp_path / "bad.txt", 1.8)


def test_missing_record_fails(tmp_path):
    with pytest.raises(meas.RecordError):
        meas.read_thermometer(tmp_path / "absent.txt", 1.8)


def test_undecided_output_fails(tmp_path):
    record = write_record(tmp_path / "thermo.txt", [3] * 40)
    time, clock, bits = meas.read_thermometer(record, 1.8)
    bits[:, 2] = 0.9
    with pytest.raises(meas.RecordError):
        meas.codes_at_rises(time, clock, bits, 1.8)


def test_20mv_reads_one_percent():
    assert meas.percent_fs(0.020) == pytest.approx(1.00, abs=1e-9)
    assert meas.percent_fs(-0.020) == pytest.approx(1.00, abs=1e-9)


def test_worst_error_in_both_orders():
    inputs = [0.41, -0.37]
    means = [0.41 + 0.004, -0.37 - 0.010]
    assert meas.worst_error_pct(inputs, means) == pytest.approx(0.5)
    assert meas.worst_error_pct(inputs[::-1], means[::-1]) == pytest.approx(0.5)
    assert meas.worst_error_pct([0.1, 0.2], [0.1 + 0.03, 0.2 - 0.002]) == pytest.approx(1.5)
    assert meas.worst_error_pct([0.2, 0.1], [0.2 - 0.002, 0.1 + 0.03]) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        meas.worst_error_pct([0.1], [0.1, 0.2])
