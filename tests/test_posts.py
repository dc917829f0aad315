"""Tests of the sine and start-up post scripts on synthetic thermometer records."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thermo import modulator, write_record

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"


def run(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(SCRIPTS / script), *arguments], env=environment,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}


def test_startup_error_of_a_known_code(tmp_path):
    write_record(tmp_path / "thermo.txt", [5] * 120)
    code, figures = run("startup_post.py", tmp_path, "--after", "1e-6", "--input", "0.5")
    assert code == 0
    assert figures["error_pct"] == pytest.approx(100 * (0.5 - 3 / 7) / 2, abs=1e-3)


def test_startup_counts_from_the_end_of_the_ramp(tmp_path):
    codes = [0] * 40 + [4] * 100
    write_record(tmp_path / "thermo.txt", codes)
    code, figures = run("startup_post.py", tmp_path, "--after", f"{40 * 125e-9}", "--input", "0.1428571")
    assert code == 0
    assert figures["error_pct"] == pytest.approx(0, abs=1e-3)


def test_startup_short_record_fails(tmp_path):
    write_record(tmp_path / "thermo.txt", [5] * 60)
    code, figures = run("startup_post.py", tmp_path, "--after", "1e-6", "--input", "0.5")
    assert code != 0 and "error_pct" not in figures


def test_sine_post_reads_the_ideal_loop(tmp_path):
    n = np.arange(32 + 1024)
    u = 10 ** (-2 / 20) * np.sin(2 * np.pi * 5 * (n - 32) / 1024)
    write_record(tmp_path / "thermo.txt", modulator(u))
    code, figures = run("sine_post.py", tmp_path)
    assert code == 0 and 66 < figures["sndr_db"] < 95


def test_sine_post_missing_record_fails(tmp_path):
    code, figures = run("sine_post.py", tmp_path)
    assert code != 0 and "sndr_db" not in figures
