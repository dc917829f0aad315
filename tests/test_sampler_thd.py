"""Tests of scripts/sampler_thd.py."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sampler_thd  # noqa: E402

PERIOD = 125e-9
CYCLES = 1


def tone(harmonics=(), count=sampler_thd.SAMPLES, cycles=CYCLES, amplitude=0.891):
    """A coherent record: the fundamental plus (order, dBc) harmonics with unequal phases."""
    index = np.arange(count)
    values = amplitude * np.sin(2 * np.pi * cycles * index / count)
    for order, level_dbc in harmonics:
        values += amplitude * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * order * cycles * index / count + 0.3 * order)
    return values


def write(folder, values, period=PERIOD, start=1.066e-6, name=sampler_thd.RECORD, released=None):
    """Write a record and, unless it is the one under test, a clean released-plate record beside it."""
    lines = [f"{start + k * period:.10e} {value:.10e}" for k, value in enumerate(values)]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    other = sampler_thd.OPEN_RECORD if name == sampler_thd.RECORD else sampler_thd.RECORD
    if not (Path(folder) / other).exists():
        write(folder, tone([(3, -90.0)]) if released is None else released, name=other)
    return path


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts/sampler_thd.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figure(output, name):
    found = [line.split("=")[1] for line in output.splitlines() if line.startswith(f"{name} =")]
    return float(found[-1]) if found else None


@pytest.mark.parametrize("order, level", [(2, -80.0), (3, -74.0), (5, -60.0), (9, -90.0)])
def test_single_harmonic_reads_its_level(order, level):
    thd, fundamental = sampler_thd.thd_dbc(tone([(order, level)]))
    print(f"order {order} at {level} dBc reads {thd:.3f} dBc")
    assert fundamental == CYCLES
    assert abs(thd - level) < 0.5


def test_harmonics_add_in_power():
    thd, _ = sampler_thd.thd_dbc(tone([(2, -80.0), (3, -80.0)]))
    assert abs(thd - (-80.0 + 10 * np.log10(2))) < 0.5


def test_factor_of_two_in_amplitude_shows():
    low, _ = sampler_thd.thd_dbc(tone([(3, -80.0)]))
    high, _ = sampler_thd.thd_dbc(tone([(3, -80.0 + 20 * np.log10(2))]))
    assert abs(high - low - 6.02) < 0.1


def test_tenth_harmonic_is_not_counted():
    thd, _ = sampler_thd.thd_dbc(tone([(10, -60.0), (3, -90.0)]))
    assert abs(thd - (-90.0)) < 0.5


def test_offset_does_not_count():
    thd, _ = sampler_thd.thd_dbc(tone([(3, -85.0)]) + 0.25)
    assert abs(thd - (-85.0)) < 0.5


def test_post_script_prints_the_figure(tmp_path):
    write(tmp_path, tone([(3, -77.0)]), released=tone([(5, -83.0)]))
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert abs(figure(done.stdout, "thd_dbc") - (-77.0)) < 0.5
    assert abs(figure(done.stdout, "thd_open_dbc") - (-83.0)) < 0.5
    assert abs(figure(done.stdout, "amplitude_v") - 0.891) < 1e-3


def test_records_are_not_swapped(tmp_path):
    write(tmp_path, tone([(5, -83.0)]), name=sampler_thd.OPEN_RECORD, released=tone([(3, -77.0)]))
    done = run_post(tmp_path)
    assert abs(figure(done.stdout, "thd_dbc") - (-77.0)) < 0.5
    assert abs(figure(done.stdout, "thd_open_dbc") - (-83.0)) < 0.5


def test_missing_released_record_fails(tmp_path):
    write(tmp_path, tone([(3, -80.0)]))
    (tmp_path / sampler_thd.OPEN_RECORD).unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert figure(done.stdout, "thd_dbc") is None


def test_missing_record_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert figure(done.stdout, "thd_dbc") is None


def test_short_record_fails(tmp_path):
    write(tmp_path, tone([(3, -80.0)])[:75])
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert figure(done.stdout, "thd_dbc") is None


def test_empty_record_fails(tmp_path):
    write(tmp_path, [])
    assert run_post(tmp_path).returncode != 0


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, tone([(3, -80.0)]))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0] + " -nan"
    path.write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert figure(done.stdout, "thd_dbc") is None


def test_text_in_record_fails(tmp_path):
    path = write(tmp_path, tone([(3, -80.0)]))
    lines = path.read_text().splitlines()
    lines[10] = "Error: simulation aborted"
    path.write_text("\n".join(lines) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_uneven_sample_instants_fail(tmp_path):
    write(tmp_path, tone([(3, -80.0)]), period=100e-9)
    assert run_post(tmp_path).returncode != 0


def test_incoherent_record_fails():
    with pytest.raises(sampler_thd.BadRecord):
        sampler_thd.thd_dbc(tone(cycles=1.4))


def test_silent_record_fails():
    with pytest.raises(sampler_thd.BadRecord):
        sampler_thd.thd_dbc(np.zeros(sampler_thd.SAMPLES))
