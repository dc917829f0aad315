"""Tests of the settling measurement on records with known answers."""

import numpy as np
import pytest

import settle_post

PERIOD = 125e-9
PH2 = 55e-9
TAU = 5e-9
STEP = 0.55


def clock_and_step(tau=TAU, step=STEP, ringing=0.0, long_factor=10):
    """Three normal PH2 phases and a long one, and a step that starts with the long one."""
    time = np.arange(0, 4 * PERIOD + long_factor * PH2 + 20e-9, 0.05e-9)
    ph2 = np.zeros_like(time)
    rises = [0.5 * PERIOD + n * PERIOD for n in range(4)]
    for n, rise in enumerate(rises):
        length = long_factor * PH2 if n == 3 else PH2
        ph2[(time >= rise) & (time < rise + length)] = 1.8
    out = np.zeros_like(time)
    after = time >= rises[3]
    t = time[after] - rises[3]
    out[after] = step * (1 - np.exp(-t / tau) * np.cos(ringing * t / tau))
    return time, out, ph2, rises[3]


def write(path, time, out, ph2):
    with open(path, "w") as handle:
        for row in zip(time, out, time, ph2):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_first_order_step(tmp_path):
    time, out, ph2, _ = clock_and_step()
    write(tmp_path / settle_post.RECORD, time, out, ph2)
    figures = settle_post.settling(*settle_post.read_record(tmp_path / settle_post.RECORD))
    assert figures["settle_ns"] == pytest.approx(TAU * np.log(1000) * 1e9, abs=0.1)
    assert figures["tau_ns"] == pytest.approx(TAU * 1e9, rel=0.02)
    assert figures["overshoot_pct"] == 0
    assert figures["slew_vus"] == pytest.approx(0.9 * STEP / TAU * 1e-6, rel=0.02)


def test_time_constant_scales(tmp_path):
    slow = settle_post.settling(*clock_and_step(tau=6e-9)[:3])
    fast = settle_post.settling(*clock_and_step(tau=3e-9)[:3])
    assert slow["settle_ns"] == pytest.approx(2 * fast["settle_ns"], rel=0.02)


def test_negative_step():
    figures = settle_post.settling(*clock_and_step(step=-STEP)[:3])
    assert figures["settle_ns"] == pytest.approx(TAU * np.log(1000) * 1e9, abs=0.1)
    assert figures["slew_vus"] > 0


def test_overshoot_is_seen():
    figures = settle_post.settling(*clock_and_step(tau=3e-9, ringing=2)[:3])
    peak = (np.pi - np.arctan(0.5)) / 2
    assert figures["overshoot_pct"] == pytest.approx(-100 * np.exp(-peak) * np.cos(2 * peak), rel=0.02)


def test_unsettled_phase_fails():
    with pytest.raises(settle_post.BadRecord):
        settle_post.settling(*clock_and_step(tau=20e-9)[:3])


def test_no_long_phase_fails():
    with pytest.raises(settle_post.BadRecord):
        settle_post.settling(*clock_and_step(long_factor=1)[:3])


def test_missing_record_fails(tmp_path):
    with pytest.raises(settle_post.BadRecord):
        settle_post.read_record(tmp_path / "absent.txt")


def test_short_record_fails(tmp_path):
    time, out, ph2, _ = clock_and_step()
    write(tmp_path / "short.txt", time[:50], out[:50], ph2[:50])
    with pytest.raises(settle_post.BadRecord):
        settle_post.read_record(tmp_path / "short.txt")


def test_garbled_record_fails(tmp_path):
    time, out, ph2, _ = clock_and_step()
    write(tmp_path / "garbled.txt", time, out, ph2)
    lines = (tmp_path / "garbled.txt").read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(settle_post.BadRecord):
        settle_post.read_record(tmp_path / "garbled.txt")
